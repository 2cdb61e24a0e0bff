Design review findings
======================

The plan was reviewed before design work by reviewers who worked concrete cases through it
by reading and arithmetic. A second review of the plan added two cases (C1 and C2). We keep
each finding here with its failing case, how serious it is, what we did, and the run or test
that covers it. Figures quoted below are schematic figures and name their bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_hot and ff_hot the preamp gain falls to about 0.7 of its cold value, and the
       divider alpha = Cp/(Cp + Cin) was left out, so a 10 mV latch refers to 4.5 mV at the
       slice input and the 5 mV offset row fails for about a third of seeds.
     - Serious
     - Latch sized for 6 mV sigma or less. Our first cut measured alpha near 0.5 with a
       100 fF Cp because the Miller part of Cgd is larger than planned, so Cp and Cn are
       150 fF. A alpha is still below the budget of 3 (``doc/failures/input_divider.md``).
     - ``offset_sigma`` at ss_cold and ss_hot; ``a_alpha`` printed by ``slice_offset`` and
       ``slice_decision``
   * - R2
     - The first eclk capture holds the SR latches' power-up state, so a non-zero first
       word followed by code 0 makes a code reversal at every corner.
     - Serious
     - Encoder registers reset asynchronously and released by a two-flop synchroniser on
       eclk. The ramp holds rst_n low for 2.75 periods and counts codes from the fourth clk
       edge after release.
     - ``code_reversals`` at every corner; reset and release cases of ``encoder_check``
   * - R3
     - With 100 ohm segments the p2 kick leaves the tap next to vin 2 to 8 mV off when lclk
       fires.
     - Serious
     - 25 ohm segments and a 2 ohm reference source. Our first runs show that the taps
       recover at the pace of the reference switches, not of the ladder
       (``doc/failures/ladder_recovery.md``). Cn sits on the same tap through an identical switch, so the tap
       error is common mode to the slice.
     - ``ladder_kick`` (own rows ``ladder_tap_error`` and ``ladder_sample_error``, both
       unmet, ``doc/attempts/ladder_tap_error.md``), ``dnl_typical``
   * - R4
     - The latch input is valid only from lclk rising to the next p1 rising, 1.4 ns at tt
       and about 1.1 ns at ss_cold, not 1.9 ns.
     - Serious
     - Latch budgeted at 0.8 ns at the slowest corner. The model is to take each corner's
       window.
     - ``decision_time``, own rows ``latch_decision_budget`` and ``ramp_latch_window``,
       ``codes_present_350``
   * - R5
     - The auto-zero loop's poles come from one coupled network, so a small feedback switch
       buys no margin and at 20 kohm leaves about 8 % of the reset kick at the sampling
       instant.
     - Serious
     - Feedback switch of 3 kohm or less at the ss_cold common mode (1.8 kohm at 0.72 V by
       ``design/switch_sweep.py``). The loop is broken with Tian's double injection at the
       drain side of the switch, so Cin stays in the loop.
     - ``preamp_phase_margin`` at every corner; ``preamp_loop`` also prints the part of the
       latch's reset kick left at the sampling instant (``kick_left_mv``)
   * - W1
     - Clock power of 0.6 mW allows only 1.67 pF switched at 250 MHz.
     - Minor
     - Budget raised to 1.0 mW. With the wider bottom-plate switches the generator and its
       phase lines take 2.0 mW at tt (``clkgen_timing``), and the macro 5.69 mW in all. On
       the generator's real load they take 1.80 mW at tt, and ``adc_power`` reads 6.48 mW.
     - ``power``; ``clkgen_timing`` prints ``clkgen_power_mw``
   * - W2
     - Track bandwidth is about 0.7 GHz, not higher, because the top plate is held through
       about 1 kohm.
     - Minor
     - Carried by the model, which is not built yet.
     - ``model_agreement`` (pending)
   * - W3
     - kT/C comes from both Cp and Cn, about 0.34 mV at the slice input.
     - Minor
     - The model is to take both capacitors and alpha from the netlist.
     - Model (pending)
   * - W4
     - t = 111111001100000 survives the majority and counts 8, where the consistent codes
       are 6 and 10.
     - Minor
     - Claim corrected. The reference model of the bench is exactly ones(majority(t)).
     - ``encoder_check`` applies this vector in both bit orders
   * - W5
     - With 7.5 samples a code, an ideal quantizer reads up to 0.07 LSB of DNL.
     - Minor
     - The pytest case that must return zero uses 8 samples a code. The ramp resolves DNL
       to one count, about 0.13 LSB.
     - ``tests/test_linearity.py``
   * - C1
     - An offset search with alterparam and reset may draw new mismatch at every step. A
       6 mV slice then reads about 4 mV and passes the 5 mV row.
     - Did not hold here
     - A copy of ``slice_offset`` that steps the input with alterparam and reset, run at
       ss_hot with six mismatch samples (schematic), gave the same offset in each sample as
       the search with ``alter`` and no repeat failure, because the sign-off run keeps its
       seed across reset. The bench still moves only the input source with ``alter`` and no
       reset, and it applies the last two inputs of the search again and counts decisions
       that differ.
     - Own row ``offset_search_repeat`` at ss_cold and ss_hot, 30 samples
   * - C2
     - No run shows recovery from a large input change at the slow corners. A slice that
       keeps 5 % of the previous difference shifts its threshold by 0.7 LSB on a
       near-Nyquist input, and adc_ramp cannot see it.
     - Serious, held
     - ``slice_recovery`` finds the thresholds of the second, seventh and fourteenth taps
       after three samples at the far end of the range, against the same slices held
       still, at every corner with the generator's timing. The shift is 0.5 mV at tt,
       8.75 mV at ss_hot and 32 mV or more at ss_cold (schematic). Three attempts are in
       ``doc/attempts/recovery_shift.md``. The row is unmet and listed, and the model's
       memory term waits for the model.
     - Own row ``recovery_shift`` (pending)

Review of the first cut
-----------------------

The first cut was read again as a designer would, and the revised plan by a reviewer who
had no part in it. These findings follow, with the same columns. Figures are from the
schematic unless they say extracted, and name their bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - After three samples at the far end of the range, a mid-range slice at ss_cold still
       carries about 20 mV on its bottom plate at the sampling instant; its threshold moves
       by 55 mV against 3.1 mV.
     - Serious, held
     - Every bottom-plate gate has both bodies on its driven side, its nmos in an isolated
       p-well. ``slice_recovery`` reads 13.9 mV at ss_cold and 3.9 mV at ss_hot
       (``doc/attempts/recovery_shift.md``, attempts 4 and 5). What is left is set by the
       common-mode decay of the top plates, and the next candidate needs a review first.
     - Own row ``recovery_shift`` (pending)
   * - F2
     - The plan's estimate of the p1 mode left out the loop's division of R_L and R_fb and
       the bottom-plate capacitance, and ranked wider input gates first.
     - Serious
     - The corrected form gives each attempt's prediction. Doubled input gates made the
       slice worse at ss_cold, so the gates stay at 8 um and 16 um
       (``doc/failures/wide_input_gates.md``).
     - ``doc/attempts/recovery_shift.md``; ``decision_time`` and its A alpha at ss_cold
   * - F3
     - A 75 fF Cp cannot keep alpha, and the offset sum would reach about 4.9 mV.
     - Serious
     - Cp and Cn stay at 151 fF, two 7.1 um cap_cmim units each, drawn as a common-centroid
       quad.
     - ``offset_sigma`` at ss_cold and ss_hot with the extracted slice
   * - F4
     - A longer p1 and a late restore in p2 share about 0.3 ns at ss_cold.
     - Serious
     - The restore gates were tried (attempt 4) and removed, since they bought 5 mV of 19
       at best. No dead time was moved, because the common-mode decay of about 1.7 ns
       would give back only a sixth of the remainder for 0.3 ns.
     - ``ramp_latch_window`` at every corner; ``recovery_shift``
   * - F5
     - Tap decoupling cannot bring the taps back within 1 mV, and the error that reaches the
       codes is the tap's error at the next sampling instant, which Cn stores.
     - Serious, held
     - ``ladder_kick`` also prints the worst tap error as p1e falls, an own row at 1 mV.
       Three attempts on each row are recorded (``doc/attempts/ladder_tap_error.md`` and
       ``doc/attempts/ladder_sample_error.md``). A precharge ran too late to lead p2, and
       the error at the sampling instant came mostly from p1b rising just before the top
       plates froze. p1b is now made from the p1 request, which brought that error from
       15 to 21 mV to 3 to 4 mV. Both rows carry ``out_of_reach`` and stay listed with
       their best figures.
     - Own rows ``ladder_tap_error`` and ``ladder_sample_error`` (pending)
   * - F6
     - The recovery bench searched only +/-32 mV, stepped short of full scale and paired
       one tap's voltage with another tap's resistance.
     - Serious
     - ``slice_recovery`` searches +/-0.25 V in eleven halvings and steps ref1, ref8 and
       ref15 from the far end of the range through each tap's own Thevenin resistance. A
       search that ends at its limit prints that limit.
     - ``slice_recovery`` at every corner
   * - F7
     - Moving dead time to p1 could let one gate's pmos meet the other's nmos at ff_cold
       and short vin to a tap.
     - Serious
     - The non-overlap is now measured on every device pair that can join vin to a tap
       through xp, at the gates' thresholds (0.25 V past the far end of the signal): 173 ps
       at ff_cold. No dead time was moved.
     - Own row ``clock_nonoverlap`` at every corner
   * - F8
     - A restore gated per slice would move the sampling edge, and a NAND of the latch
       outputs reads decided too early.
     - Serious
     - The sampling edge stays on the global p1e lines. The restore that was tried used XOR
       of the buffered outputs and was removed (F4).
     - ``clkgen_timing``; ``decision_time``
   * - F9
     - The sign-off LVS cannot match an isolbox, and Magic splits the isolated p-well off a
       far body tie.
     - Serious
     - The isolboxes sit in ``lofaz_slice_wells``, one level above the slice, in the top
       netlist and in every slice bench. Each isolated p-well's body tie is 0.35 um from
       its nmos, and the sign-off LVS matches the slice with each well as its nmos body.
     - ``lvs`` in ``signoff/lofaz_slice.toml``; extracted runs of every slice bench
   * - M1
     - Two scripts named the kit by its install path.
     - Minor
     - Every script takes the kit from ``$PDK_ROOT`` and stops with a clear error when it is
       unset or wrong.
     - ``tests/test_kit_paths.py``; build steps of ``.ci/run``
   * - M2
     - The plan's budgets were out of date: the clock takes 2.0 mW, vin sees about 4 pF, and
       the track bandwidth is set by the p1 mode.
     - Minor
     - The plan's tables were updated. The ramp reads 5.71 mW at tt on the schematic slice
       (``adc_ramp``), within the 6 mW budget.
     - ``power``
   * - M3
     - The ramp takes 18 to 19 CPU minutes a run against 10.
     - Minor, held
     - Three attempts on the solver's options (``doc/attempts/ramp_cpu_time.md``). The best
       that kept every code took 917 s and has run at tt only, so it is not in the bench.
       The encoder is now co-simulated (G5), and a ramp takes 14 to 17 core minutes in CI.
     - ``ci_cpu_time`` (pending)
   * - M4
     - The open input gate's junctions on xp face the vin wells in p2 while Cn's face the
       tap.
     - Minor
     - A never-closed replica of the input gate, wells on vin, sits on xn. It raised A
       alpha read by ``slice_decision`` at ss_cold from 1.41 to 1.55.
     - ``decision_time``
   * - M5
     - Doubled input gates add about 45 % to the p1 and p1b loads.
     - Minor
     - The gates were not doubled (F2), so the first cut's drivers and p1e lead stand.
     - ``sampling_edge_lead_min`` and ``_max``
   * - M6
     - ``scripts/verilog_to_spice.py`` parsed Verilog in 533 lines where Yosys can write the
       cell netlist itself.
     - Minor
     - Yosys writes it (``scripts/gates_to_spice.tcl``) from blackbox stubs in the kit's
       SPICE port order, with the kit cells nested in the encoder's own scope.
     - ``tests/test_kit_paths.py``; ``encoder_check`` on the gate netlist

Review of the second cut
------------------------

These findings come from the review of the second cut (Design review of the architecture,
Review of the second cut). The ones that this cut's work answers are below, with the same
columns.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At the crossing with ss MOS, 1.08 V, -40 C and bcs passives the ref8 slice shifted 7.3
       and -6.1 mV after a far-end sample, most of it xp lagging vin through the input gate,
       which conducts weakly in mid-range; the held sine's gain at 121 MHz was 0.90 at
       ss_cold.
     - Serious, held
     - The nmos of the 15 input gates takes one bootstrapped line (``lofaz_bootstrap``): a
       1.8 pF cap_cmim charged to avdd in p2 and put between vin and the line in p1, its
       bottom plate on vin through an nmos in an isolated p-well whose gate is the line, its
       pull-down a stack of three on avdd, p1e's complement and the p1e request's complement
       ``p1r_n`` from the generator. ``bootstrap_line`` (schematic, 4be51bd) reads the input
       gate at 0.090 kohm at ff_cold and 0.179 kohm at ss_cold, and 0.214 kohm at the
       crossing above, where 1.5 pF read 0.269 kohm; the largest held oxide voltage is
       1.3223 V at ff_cold. In ``slice_recovery`` (extracted slice, 4be51bd) the ref8 shifts
       fell to 1.95 mV at ss_cold and 0.98 mV at ss_hot, with an xp part under 0.4 mV; the
       low end of the range now sets the row, at 5.37 and 5.86 mV, since the line opens the
       gate about 0.4 ns into p1 at ss_cold. Attempts 6 to 9 and the 1.8 pF capacitor's side
       effect are in ``doc/attempts/recovery_shift.md``; the row stays unmet and listed. The model's held
       sine at ss_cold reads a gain of 0.93 at 0.6 V, 0.91 to 0.96 over the range (``model``,
       extracted slice, CI run of aba53cc). In that run ``input_gate_resistance`` read 0.090
       to 0.179 kohm and ``bootstrap_oxide`` 1.3223 V, and the fault was caught at 1.77 V.
     - Own rows ``recovery_shift`` (pending), ``input_gate_resistance`` at every corner and
       ``bootstrap_oxide`` at ff_cold; ``model_agreement_ss_cold``; planted fault
       ``pulldown_single``
   * - G2
     - A restore to one shared copy of the auto-zero level would carry 0.57 pC from the 15
       decided slices onto its line, about 45 mV on every slice at once at the sampling
       instant, which ``slice_recovery`` cannot see.
     - Serious, not built
     - Not built. The split of the recovery shift shows the top plates' part at the low end
       coming from the late line, not from the auto-zero level's decay, so the restore would
       not answer what is left (``doc/attempts/recovery_shift.md``, attempt 8, and its side effect of the 1.8 pF capacitor).
     - None; the row it would gain stays in ``signoff/pending``
   * - G3
     - A resistive share of the tail cannot give the loop the common-mode gain of 1.64 that
       the row needs without more current than the whole tail.
     - Serious, dropped
     - Dropped; the mirror that the specification names stays.
     - None
   * - G7
     - The model read 23.67 to 23.79 dB at ss_cold, while the transistors lost about 3 dB
       against an ideal quantizer there, because the model's lag and memory were linear and
       taken at one frequency, and agreement was checked at tt only.
     - Serious
     - The model reads the held sine's gain and lag as quadratic functions of the input
       level from the charge that all fifteen slices store while they sample a 121 MHz sine,
       and its memory term from the 32 slices on their own input lines (``doc/model.md``,
       Held sine and Memory). The agreement bench runs at ss_cold as well as tt. In the
       CI run of aba53cc (extracted slice, 1.8 pF boost capacitor) its gap reads 0.08 dB at
       ss_cold (24.23 dB on transistors, 24.15 dB in the model) and 0.65 dB at tt; with the
       1.5 pF capacitor it read 0.44 dB at ss_cold (``signoff sim`` on c68642d).
     - Own row ``model_agreement_ss_cold``; locked row ``model_agreement`` at tt
   * - G4
     - Without the bottom-plate gates' dummies p2 rose 55 ps earlier at ff_cold, which takes
       the p1b-to-p2 gap to about 80 ps with wire loads, yet ``clkgen_timing`` loaded the
       generator with fixed capacitors and would have gone on passing. With 3 fF on each of
       the generator's internal nets the p1e lead read 158.8 ps at ss_cold against 150 ps.
     - Serious
     - The dummies stay. ``clkgen_timing`` drives the clocked gates of 15 slices (switch
       instances with the slice's sizes, bodies and dummies, channels at 0.6 V), 15 latches
       on lclk, the encoder's clock pins and the top netlist's line loads, and the
       generator's internal nets carry 3 fF each. The p1e predriver is an inv_2 and the p1b
       predriver an inv_4 and an inv_2 in parallel. The lead reads 59.7 ps (ff_cold) to
       132.2 ps (ss_cold) and the non-overlap 133.0 ps at ff_cold (``signoff sim``,
       schematic, ``doc/attempts/clkgen_lead.md``, ``doc/failures/clkgen_wire_loads.md``).
     - Own rows ``clock_nonoverlap``, ``sampling_edge_lead_min`` and
       ``sampling_edge_lead_max`` at every corner; planted fault ``p1_request_undersized``
   * - G5
     - Co-simulating the encoder saves less than the schematic probe showed, and the CI run
       comes to about 300 CPU minutes, over the 200 that two cores could finish in CI's
       120 minutes.
     - Serious, held
     - The encoder's gate netlist runs in Icarus inside ngspice in every whole-circuit run
       but ``adc_power``. A ramp took 59 % of the time of the transistor encoder with the
       same 128 codes (``doc/attempts/ramp_cpu_time.md``, attempt 5). The offset and
       recovery searches start from a bracket around the threshold, with the same figures.
       The CI run still exceeds its CPU budget (``signoff/pending``, ``ci_cpu_time``).
     - The core minutes of every bench that ``.ci/run`` prints
   * - G6
     - Once the encoder is co-simulated its dvdd current leaves the ramp's power sum.
     - Serious
     - The locked ``power`` row reads ``adc_power``, the whole circuit at tt with the
       encoder on transistors over 16 periods of a near-Nyquist full-scale sine. The ramp no
       longer prints a total power.
     - ``power``
   * - N1
     - The 60 offset samples ran first and the ramps and the model after them, so eight
       cores did not finish together.
     - Minor, held
     - signoff starts the runs in the order of the rows, the locked rows first, and plants
       the faults after every row has run, so only the own rows' order can be changed from
       the project's files: the agreement at ss_cold now leads them. The long runs were
       shortened too.
     - The run times that ``.ci/run`` prints
   * - N2
     - Any XSPICE device forces trtol to 1, and a co-simulator that fails to start only
       warns and drives nothing.
     - Minor
     - The co-simulating decks set ``xtrtol=7`` before ``run``. The ramp's reader and the
       agreement's sine fail on the start warnings, on a code bit that never moves and on a
       code bit at mid-rail at a read.
     - ``tests/test_cosim.py``; ``adc_ramp`` and ``agreement`` at every run
   * - N3
     - The boosted line reaches about 2 V at ff_cold, above the 1.65 V at which the kit
       characterises its lv devices.
     - Minor
     - The line's pull-down is a stack of three, its upper device's gate on avdd and its
       middle node lifted from avdd as p1 starts, and the switch to vin sits in an isolated
       p-well on the bottom plate. ``bootstrap_line`` reads every device's gate-source,
       gate-drain and gate-body voltage over a run at ff_cold: the largest held for 200 ps is
       1.3224 V (the top-plate pmos, gate at avdd while the line sits at vss), printed to
       10 mV as 1.32 V, and the largest peak 1.435 V (schematic, fe9d1b5).
     - Own row ``bootstrap_oxide``; planted fault ``pulldown_single`` (the pull-down without
       its upper device, caught at 1.71 V in ``signoff sim`` at ff_cold on a patched copy)
   * - N4
     - At ss_cold and ss_hot a sample after a step between the middles of codes 0, 8 and 15
       can read one code off in the whole circuit.
     - Serious, open
     - None; stated in the datasheet.
     - No bench

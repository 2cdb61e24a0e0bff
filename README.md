# Lofaz

Lofaz is a 4-bit, 250 MS/s flash ADC hard macro on IHP SG13G2, the coarse quantizer of a
pipelined ADC. It takes a single-ended input from 0.35 to 0.85 V and delivers a 4-bit code
two clock periods after the sampling instant. Fifteen comparator slices compare the input
with the taps of a 16-segment rppd ladder. Each slice stores its preamp offset on two
cap_cmim capacitors, Cp and Cn, and the same capacitors sample the input, so the slices
together form the sample-and-hold. A SystemVerilog encoder with three-input majority bubble
correction turns the thermometer code into binary.

```
          vrefp                                   clk      rst_n
            |                                      |         |
        +---+----+        +--------------------+   |         |
        | ladder |--ref_k-|  slice k (x15)      |  +---------+
        | 16 x R |        |  Cp, Cn, switches,  |  | clkgen  |-- p1 p1e p2 lclk --> slices
        +---+----+  vin --|  preamp, latch, SR  |  +---------+-- eclk --+
            |             +---------+----------+                       |
          vrefn                     | t_k                         +----------+
   ibias --[bias]-- nbias --> tails +---------------------------->| encoder  |--> code[3:0]
                                                                  +----------+
```

The comparator slice is drawn, and every bench that holds a slice simulates its extracted
netlist (capacitance only). The ladder, bias, clock generator, encoder and the input gates'
bootstrap are still schematic with estimated wire loads. The nmos of the fifteen input gates
takes its gate from one bootstrapped line, `bst`, so the input gate conducts evenly over the
input range; its pmos stays on p1b. At ss_cold the line reaches vin plus 0.5 V 0.42 ns after
p1e rises and about vin plus 0.8 V by the sampling instant (a hand run of `slice_recovery`'s
last transient on a 0.38 V input, extracted slice, 64c71fe). The bottom-plate gates of each
slice have both bodies on their driven side, the nmos in an isolated p-well, so they stay
strong in mid-range at the slow cold corner. The wells' isolboxes sit one level above the
slice, in `cir/lofaz_slice_wells.spice`.

Whole-circuit runs co-simulate the encoder. Its synthesised gate netlist runs in Icarus
inside ngspice (`cir/lofaz_encoder_cosim.spice`), with bridges at half of dvdd and the
capture flops' pin capacitances on the thermometer lines and eclk, so that the ramp and the
agreement's sine evaluate only the analog circuit on transistors. `adc_power` keeps the
encoder as its cells' transistors, so the power row holds its dvdd current.

![Slice layout](doc/lofaz_slice_layout.png)

The slice is 97.9 um by 25.5 um, so fifteen slices stack in a column of 383 um beside the
ladder (`doc/layout.md`).

## Results

The figures below come from the whole sign-off run that `.ci/run` made on a clean clone of
commit b7fd275 on 2026-12-27, with an empty HOME, on 8 cores, with nothing else running. It
took 115 minutes (6900 s) and exited 0: `signoff/lofaz.toml` ended SIGNOFF OPEN, with every
failed row listed in `signoff/pending`, and `signoff/lofaz_slice.toml` ended SIGNOFF PASS. All
four planted faults of the macro and the slice's layout fault were caught. The commits after
b7fd275 change only documents and one code comment.

In this run the nmos of the fifteen input gates is driven by the bootstrap in every bench
that holds a slice and in the macro, the model reads the held sine's gain and lag as
functions of the input level from 24 samples of a sine, and the agreement runs at ss_cold as
well as tt.

The Source column says what was simulated: "extracted" is the drawn slice extracted by
Magic (capacitance only) with the other blocks on the schematic, "schematic" has no slice in
it, "model" is the error-and-noise model with parameters from its own block runs on the
extracted slice, and "logic" is Icarus or the routed encoder. signoff words every figure of
the models configuration "on the schematic", but each run's netlist holds the extracted
slice.

| Row | Limit | Value | Corner | Source |
|---|---|---|---|---|
| Residual offset sigma (`offset_sigma`), 30 mismatch samples | at most 5 mV | 1.68 mV; 1.85 mV | ss_cold; ss_hot | extracted |
| Latch decision time, 7.8 mV at the slice input (`decision_time`) | at most 1.6 ns | 0.898 ns (worst) | ss_cold | extracted |
| Auto-zero loop phase margin (`preamp_phase_margin`) | at least 60 deg | 96.7 deg (worst) | ff_cold | schematic |
| Max \|DNL\| on the 128-sample ramp (`dnl_typical`) | at most 0.5 LSB | 0.075 LSB | tt | extracted |
| Codes present on the ramp (`codes_present`) | 16 | 16 | every corner | extracted |
| Falling code steps on the ramp (`code_reversals`) | 0 | 0 | every corner | extracted |
| Power (`power`, read from `adc_power`) | at most 8 mW | 6.82 mW | tt | extracted |
| Codes present at 350 MS/s (`codes_present_350`, stretch) | 16 | 16 | tt | extracted |
| Encoder bench failures (`encoder_bench`) | 0 | 0 of 32,788 vectors | Icarus, RTL and gates | logic |
| Unknown encoder outputs after reset (`encoder_reset`) | 0 | 0 | Icarus, RTL and gates | logic |
| Model yield, 10,000 trials, max \|DNL\| and \|INL\| within 0.75 LSB (`model_yield`), 2 samples | at least 95 % | 100 % in all four runs | ss_cold; ss_hot | model |
| Model SNDR near Nyquist (`model_sndr_nyquist`, stretch), 2 samples | at least 23.5 dB | 23.96 dB (worst, ss_hot sample 1) to 25.42 dB, met in all ten runs | every corner | model |
| Model against transistors, 64-sample sine (`model_agreement`) | at most 1.5 dB | 0.65 dB (transistors 24.77 dB, model 25.42 dB) | tt | model; extracted |
| Encoder setup slack, routed (`encoder_setup_slack`) | at least 0 ns | 0.381 ns (slow) | slow and fast, 5 % derate | logic, routed |
| Encoder hold slack, routed (`encoder_hold_slack`) | at least 0 ns | 0.118 ns (fast) | slow and fast, 5 % derate | logic, routed |
| Detailed-route violations of the encoder (`encoder_route`) | 0 | 0 | | logic, routed |

The drawn slice alone (`signoff/lofaz_slice.toml`):

| Check or row | Limit | Value |
|---|---|---|
| DRC, the kit's KLayout deck | 0 errors | 0 |
| LVS, Magic and netgen | match | match, each isolated p-well as its nmos body |
| `decision_time`, extracted, through the bootstrap | at most 1.6 ns | 0.51, 0.90, 0.83, 0.35, 0.38 ns at tt, ss_cold, ss_hot, ff_cold, ff_hot |
| LU.b, own script (`latchup_tie_reach`) | 0 areas | 0 |
| Wide-metal spacing, own script (`wide_metal_spacing`) | 0 places | 0 |
| Planted layout fault (`tie_row_short`) | caught | caught by `latchup_tie_reach` |

The project's own rows on the macro:

| Row | Limit | Value | Corner | Source |
|---|---|---|---|---|
| Threshold shift after a full-scale step (`recovery_shift`) | at most 3.1 mV | 0.49, 5.86, 5.86, 0.24, 0.24 mV | tt, ss_cold, ss_hot, ff_cold, ff_hot (unmet at ss_cold and ss_hot) | extracted |
| Tap error 0.5 ns after p2 (`ladder_tap_error`) | at most 1 mV | 17.8 to 33.5 mV | every corner (unmet, out of reach) | extracted |
| Tap error at the sampling instant (`ladder_sample_error`) | at most 1 mV | 5.31 to 7.51 mV | every corner (unmet, out of reach) | extracted |
| Repeated inputs of the offset search that decide differently (`offset_search_repeat`) | 0 | 0 in 60 samples | ss_cold, ss_hot | extracted |
| Latch alone, 23 mV through 3.5 kohm at the preamp's common mode (`latch_decision_budget`) | at most 0.8 ns | 0.783 ns | ss_cold | schematic |
| Non-overlap of the input and reference gates and the bootstrapped line, every device pair, generator on its real load (`clock_nonoverlap`) | at least 100 ps | 124.0 ps | ff_cold | schematic |
| p1e falling ahead of p1 (`sampling_edge_lead_min`, `_max`) | 50 to 150 ps | 57.9 to 132.0 ps | ff_cold to ss_cold | schematic |
| Input gate resistance at the sampling instant, 0.35 to 0.85 V (`input_gate_resistance`) | at most 0.25 kohm | 0.090 to 0.176 kohm | ff_cold to ss_cold | schematic |
| Largest oxide voltage of the bootstrap and a slice's bottom-plate gates held for 200 ps (`bootstrap_oxide`) | at most 1.32 V | 1.32 V (1.3223 V before rounding to 10 mV; peak 1.431 V) | ff_cold | schematic |
| Latch window in the whole circuit (`ramp_latch_window`) | at least 0.8 ns | 0.942 ns | ss_hot | extracted |
| Setup of a thermometer bit at its capture flop (`capture_setup`) | at least 0.21 ns | 0.882 ns | ss_hot | extracted, encoder in Icarus |
| Hold of a thermometer bit at its capture flop (`capture_hold`) | at least -0.03 ns | 1.083 ns | ff_cold | extracted, encoder in Icarus |
| Model against transistors at the slow cold corner (`model_agreement_ss_cold`) | at most 1.5 dB | 0.20 dB (transistors 24.23 dB, model 24.04 dB) | ss_cold | model; extracted |
| Model yield at typical (`model_yield_typical`), 2 samples | at least 95 % | 100 % in both runs | tt | model |
| Planted clock fault (`p1_request_undersized`) | caught | caught by `sampling_edge_lead_max`: 167.6 ps | ss_cold | schematic |
| Planted encoder fault (`padding_swapped`) | caught | caught by `encoder_bench`: 32,772 failures | | logic |
| Planted bootstrap fault (`pulldown_single`) | caught | caught by `bootstrap_oxide`: 1.77 V | ff_cold | schematic |
| Planted ladder fault (`ladder_segment_long`) | caught | caught by `model_yield_typical`: 0 % in both runs | tt | model |

The oxide row reads its figure to 10 mV. The 2.3 mV above the supply comes from the
top-plate pmos, whose gate sits at avdd while the line, held by its pull-down in p2, sits up
to 10 mV below vss. The capture rows take the flop's setup and hold from the kit's slow and
fast Liberty at the ramp's slews. Its hold is negative there, so `capture_hold` is met by
any bit that changes after the edge, and a change just ahead of it counts against setup.

Other figures of the same run: INL of 0.07 to 0.23 LSB and DNL of at most 0.15 LSB on the
ramp at every corner at 250 MS/s (0.15 and 0.18 LSB at 350 MS/s, where the latch window is
0.75 ns), and A alpha of 1.51 to 2.30 in `slice_decision`. The generator and its phase lines
take 1.44 to 2.40 mW over the corners in `clkgen_timing`. `bootstrap_line` reads the line's
fall starting 73 ps (ff_cold) to 194 ps (ss_cold) after the sampling instant and ending 115
to 311 ps before p2 rises.

### Power by supply

`adc_power` runs the whole circuit at tt, 1.2 V and 27 C with the encoder on transistors,
over 16 clock periods of a 31/64 fs full-scale sine counted from the fifth clk edge after
reset, and takes V times I of every bench source (same run):

| Supply | What it feeds | Power |
|---|---|---|
| avdd | fifteen slices (preamps, latches), the bias block and its 20 uA, and the input gates' bootstrap | 3.80 mW |
| dvdd | clock generator, phase lines, the bootstrap's clocks and the encoder | 2.39 mW |
| vrefp, vrefn | ladder | 0.63 mW |
| all | | 6.82 mW |

Against the CI run of 4040170 (6.48 mW, before the bootstrap) avdd rose by 0.27 mW and dvdd
by 0.07 mW; the bootstrap's own share is not split out by the bench. The ramps give no
total, since the encoder in Icarus draws no dvdd current there.

### Run time

`.ci/run` prints the core minutes of every bench, read from the run folders that signoff
leaves: each simulation runs on one thread, from its command line to the last file it
wrote. In the run above:

| Bench | Runs (of them in faults) | Core minutes | Longest run, minutes |
|---|---|---|---|
| model | 12 (2) | 233.1 | 27.6 |
| adc_ramp | 6 (0) | 188.2 | 33.1 |
| slice_offset | 60 (0) | 100.0 | 2.2 |
| slice_recovery | 5 (0) | 79.9 | 18.5 |
| agreement | 2 (0) | 72.8 | 37.6 |
| clkgen_timing | 10 (5) | 27.1 | 3.0 |
| ladder_kick | 5 (0) | 19.9 | 4.4 |
| adc_power | 1 (0) | 12.2 | 12.2 |
| bootstrap_line | 6 (1) | 9.3 | 1.7 |
| slice_decision | 10 (0) | 4.3 | 0.5 |
| encoder_flow | 1 (0) | 1.6 | 1.6 |
| encoder_check | 2 (1) | 0.3 | 0.1 |
| latch_decision | 5 (0) | 0.2 | 0.1 |
| layout_rules | 10 (5) | 0.1 | 0.1 |
| preamp_loop | 5 (0) | 0.1 | 0.0 |

| Part of the run | Core minutes | Budget |
|---|---|---|
| slice_offset | 100.0 | 25 |
| model, with its fault reruns | 233.1 | 50 |
| adc_ramp | 188.2 | 60 |
| adc_power and agreement | 85.0 | 16 |
| slice_recovery | 79.9 | 15 |
| the other benches | 63.0 | 34 (with the layout checks, flow, build and tests) |
| every bench run | 749.3 | 200 (the whole CI run) |

The whole run took 115 minutes (6900 s) on 8 cores and 749 CPU minutes, against 30 minutes
and 200 CPU minutes, and within CI's 120 minutes by 5. The rows took 94 minutes (5637 s) and
the faults 19 (1143 s). The CI run of 8a4eb82, the same circuits with the model's kick deck
sampling 32 sine cycles, took 161 minutes (9667 s) and 788 CPU minutes on this machine, 117
minutes of it in the rows and 42 in the faults, and a landing run of the same design did not
finish within CI's 120 minutes. Three changes came between them (`doc/attempts/model_cpu_time.md`,
attempt 3): the kick deck samples 24 sine cycles, so a model run took 15.3 to 27.6 minutes
against 16.8 to 29.7; the agreement at ss_cold, the longest own run, leads the own rows and
started 58.7 minutes after the first run against 80.2; and the ladder fault is judged on the
typical corner's yield, whose two runs rerun in one round, where the slow corners' four took
two. Of the benches that did not change, the six ramps took 13 % more core time than in the
run of 8a4eb82 (188.2 minutes against 166.7), the offset and recovery searches 2 and 4 % more
and `adc_power` 34 % more, while `clkgen_timing` and `bootstrap_line` took 7 and 10 % less,
so the two runs' speeds differ by bench and compare only roughly. signoff starts the rows' runs in
the order of the rows, the locked rows first and each row's corners in the locked order, as
many at once as there are cores, and plants the faults only after every row has run, giving
each of the four faults a quarter of the cores. `signoff help` does not say this. It was read
in the tool's own source (`cli.py`, `checks/spec.py` and `checks/project.py`) and matched the
run folders' start times. What is over its budget is listed in `signoff/pending`
(`ci_cpu_time`), with the attempts on each bench in `doc/attempts/` (`ramp_cpu_time.md`,
`offset_cpu_time.md`, `recovery_cpu_time.md`, `model_cpu_time.md`,
`short_benches_cpu_time.md`). Device evaluation of the extracted slices, 121 MOS each, takes
over 90 % of every run.

### Open items

The slice's memory of the previous sample is the main open item. The bootstrapped input
gates brought the middle of the range from 13.2 mV to 1.95 mV at ss_cold, and the low end now
sets the row at 5.86 mV at ss_cold and at ss_hot against 3.1 mV: the line opens the
input gate about 0.4 ns into p1 at ss_cold, and the bottom plate of a low input floats
meanwhile (`doc/attempts/recovery_shift.md`, attempts 6 to 9 and the 1.8 pF capacitor's side effect). Both tap rows carry three
attempts each and are held as out of reach (`doc/attempts/ladder_tap_error.md`,
`doc/attempts/ladder_sample_error.md`); the sample error rose by about 3 mV with the
bootstrap, which has not been taken apart yet. The same late opening shows in the whole
circuit: in the agreement's sine at ss_cold vin is kicked up by as much as 60 mV about 0.6 ns
into p1 and is still 13.9 mV above its source at a sampling instant near the trough, an error
that the model carries through its kick term (`doc/attempts/recovery_shift.md`, end). After a
step between the middles of codes 0, 8 and 15 the whole circuit can read one code off at
ss_cold and ss_hot (seen through 50 ohm, and through 5 ohm at ss_cold on falls from 15 to 8),
which the slice row, with one slice on its own input line, does not show. The CI run is over
its time and CPU budget, and within CI's 120 minutes by 5 on this machine (`signoff/pending`).

The error-and-noise model (`doc/model.md`) takes its parameters from block runs that the
`model` bench makes at each corner and mismatch sample: 32 slices in four decks of eight,
each slice with its own input line, for offset, gain to the latch, memory of a full-scale
previous sample and decision time, eight ladder instances, the ladder with its fifteen
slices and the bootstrap for the kick at the sampling instant and the held sine's gain and
lag as functions of the input level, and the preamp's `.noise`, whose comparator noise is an
estimate. Its yield is 100 % in all four runs at ss_cold and ss_hot and 99.97 to 100 % at
every other corner. Its near-Nyquist SNDR reads 23.96 to 25.42 dB over the ten runs. At
ss_cold the slices keep 0.55 to 0.59 % of a previous sample's distance from the tap, against
3.3 to 3.4 % before the bootstrap, and the held sine's gain is 0.93 at 0.6 V and 0.91 to
0.96 over the range.

The datasheet (`doc/datasheet.md`) carries the same run's figures and the plots.

`make crossings` ran each block's shortest bench once, outside CI, at eight corners that
cross the specification's ranges, with the drawn slice extracted (`doc/runs/crossings.md`;
the run started at 09:38 UTC from the design of aba53cc, and its header names 069c2f4, the
commit at its end, which changes only the model, tests and documents; the script now reads
the commit at the start). Every bench ran at all eight crossings, and every row held but
the two tap rows, which missed at each (20.1 to 29.3 mV after p2, 4.38 to 8.39 mV at the
sampling instant). The recovery shift read 0.24 to 1.71 mV, the worst with ss MOS and bcs
passives at 1.08 V and -40 C; the input gate 0.096 to 0.214 kohm, the worst at that same
crossing; the largest held oxide voltage 1.3233 V with ss MOS at 1.32 V and 85 C, printed as
1.32 V (the oxide row is judged at ff_cold only); the non-overlap 131.8 ps and the lead 61.9
to 131.8 ps.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | analog in | input, 0.35 to 0.85 V |
| vrefp, vrefn | analog in | ladder ends, 0.85 V and 0.35 V, decoupled outside the macro |
| ibias | analog in | 20 uA sunk into the bias diode |
| clk | in | sample clock, 250 MHz, 50 % duty, dvdd levels |
| rst_n | in | encoder reset, active low, released through a two-flop synchroniser on eclk |
| code[3:0] | out | output code, registered on eclk |
| avdd, dvdd | supply | 1.08 to 1.32 V |
| vss | ground | the one ground |

rst_n must be held low for at least two clk periods after clk starts and released a
quarter period away from a falling clk edge. The first capture after clk starts holds the
power-up state of the latches, so the first code to use is the one at the fifth rising clk
edge after rst_n rises. The synchroniser holds the registers for two eclk edges and the
pipeline takes two more. Each code belongs to the sample taken 2.5 periods before it is
read.

## Blocks

| File | Block |
|---|---|
| `cir/lofaz_ladder.spice` | 16 rppd segments of 25 ohm |
| `cir/lofaz_bias.spice` | nmos diode and the nbias line of the 15 tails |
| `cir/lofaz_switch.spice` | transmission gate with half-size dummies; its nmos gate is a port of its own |
| `cir/lofaz_bootstrap.spice` | the input gates' bootstrap: a 1.8 pF cap_cmim charged to avdd in p2 and put between vin and the line `bst` in p1, with its switches and a stacked pull-down |
| `cir/lofaz_preamp.spice` | resistively loaded nmos pair, 150 uA tail |
| `cir/lofaz_latch.spice` | StrongARM latch and SR latch |
| `cir/lofaz_slice.spice` | Cp, Cn, switches, replica gate, preamp and latch; drawn by `layout/lofaz_slice.py` |
| `cir/lofaz_slice_wells.spice` | isolboxes of the slice's two isolated p-wells, one level above the slice |
| `cir/lofaz_clkgen.spice` | two-phase non-overlap generator from sg13g2_stdcell cells; it also gives the bootstrap p1r_n, the complement of its p1e request |
| `bench/input_line.spice` | bench fixture: one bootstrap with its line's wire and the other fourteen input gates' nmos, for benches that hold fewer slices than the macro |
| `rtl/lofaz_encoder.sv` | encoder, synthesised by `rtl/lofaz_encoder.tcl` and written on transistors by `scripts/gates_to_spice.tcl` |
| `cir/lofaz_encoder_cosim.spice`, `cir/lofaz_encoder_cosim.v` | the encoder's gate netlist in Icarus inside ngspice, with its bridges and pin loads; compiled by `make encoder` |
| `cir/lofaz_adc.spice` | top netlists `lofaz_adc` (encoder on transistors) and `lofaz_adc_cosim` (encoder co-simulated), typed out by `scripts/top_netlist.py` |
| `model/` | error-and-noise model and its block runs (`doc/model.md`), and the agreement bench |
| `flow/` | the encoder's OpenROAD flow script, settings and constraints (`doc/encoder_flow.md`) |

Sizes come from the tables of `design/gmid_sweep.py`, `design/strongarm_sweep.py` and
`design/switch_sweep.py`. Design failures met on the way are in `doc/failures/`, and the
review findings in `doc/design_review.rst`.

## Running

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Yosys with read_slang,
Icarus Verilog, KLayout, OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`,
Python 3 with numpy, gdstk and matplotlib, and `signoff`, the sign-off command of this
workplace. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | the whole-circuit ramp at tt, with its figures |
| `make test` | pytest and the encoder testbench (the test command) |
| `make layout` | the slice's GDS in `build/layout/` (never committed) |
| `make picture` | redraws `doc/lofaz_slice_layout.png` from the GDS |
| `make rules` | the own LU.b and wide-metal spacing script on the slice |
| `make signoff` | `signoff run signoff/lofaz.toml` |
| `make corners` | the ramp at every corner, outside CI |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI, into `doc/runs/crossings.md` |
| `make flow` | the encoder through the stock OpenROAD flow, outside signoff, into `build/encoder_flow/` |
| `make plots RUN=...` | the datasheet's plots from the records of a whole sign-off run |
| `.ci/run` | CI: build, test command, sign-off of every configuration, and the core minutes of every bench (`scripts/cpu_report.py`) |

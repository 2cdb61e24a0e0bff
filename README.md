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
commit 4040170 on 2026-12-26, with an empty HOME, on 8 cores with nothing else running. It
took 52 minutes (3147 s) and exited 0. `signoff/lofaz.toml` ended SIGNOFF OPEN, with every failure listed
in `signoff/pending` and all three planted faults of that configuration caught, and
`signoff/lofaz_slice.toml` ended SIGNOFF PASS. The commits after 4040170 change the
README, the datasheet, the plots, `doc/design_review.rst`, a failure note and
`signoff/pending`, and move the model's retry of a failed deck into one helper in
`model/spice.py` (its tests pass; no whole CI run was made of it).

In this run the encoder is co-simulated in the ramps and in the agreement's sine, the power
row is read from `adc_power`, and the clock generator carries estimated wire loads on its
internal nets, with the p1e lead trimmed again on its real load
(`doc/failures/clkgen_wire_loads.md`).

The Source column says what was simulated: "extracted" is the drawn slice extracted by
Magic (capacitance only) with the other blocks on the schematic, "schematic" has no slice in
it, "model" is the error-and-noise model with parameters from its own block runs on the
extracted slice, and "logic" is Icarus or the routed encoder. signoff words every figure of
the models configuration "on the schematic", but each run's netlist holds the extracted
slice.

| Row | Limit | Value | Corner | Source |
|---|---|---|---|---|
| Residual offset sigma (`offset_sigma`), 30 mismatch samples | at most 5 mV | 2.00 mV; 2.15 mV | ss_cold; ss_hot | extracted |
| Latch decision time, 7.8 mV at the slice input (`decision_time`) | at most 1.6 ns | 0.876 ns (worst) | ss_cold | extracted |
| Auto-zero loop phase margin (`preamp_phase_margin`) | at least 60 deg | 96.7 deg (worst) | ff_cold | schematic |
| Max \|DNL\| on the 128-sample ramp (`dnl_typical`) | at most 0.5 LSB | 0.067 LSB | tt | extracted |
| Codes present on the ramp (`codes_present`) | 16 | 16 | every corner | extracted |
| Falling code steps on the ramp (`code_reversals`) | 0 | 0 | every corner | extracted |
| Power (`power`, read from `adc_power`) | at most 8 mW | 6.48 mW | tt | extracted |
| Codes present at 350 MS/s (`codes_present_350`, stretch) | 16 | 16 | tt | extracted |
| Encoder bench failures (`encoder_bench`) | 0 | 0 of 32,788 vectors | Icarus, RTL and gates | logic |
| Unknown encoder outputs after reset (`encoder_reset`) | 0 | 0 | Icarus, RTL and gates | logic |
| Model yield, 10,000 trials, max \|DNL\| and \|INL\| within 0.75 LSB (`model_yield`), 2 samples | at least 95 % | 100 %; 100 % | ss_cold; ss_hot | model |
| Model SNDR near Nyquist (`model_sndr_nyquist`, stretch), 2 samples | at least 23.5 dB | 23.24 dB (worst, ss_cold sample 2), 23.47 dB at ss_cold sample 1 and 23.30 dB at ff_hot sample 1 (missed), 24.34 to 25.24 dB in the other seven runs | every corner | model |
| Model against transistors, 64-sample sine (`model_agreement`) | at most 1.5 dB | 0.82 dB (transistors 24.57 dB, model 25.39 dB) | tt | model; extracted |
| Encoder setup slack, routed (`encoder_setup_slack`) | at least 0 ns | 0.381 ns (slow) | slow and fast, 5 % derate | logic, routed |
| Encoder hold slack, routed (`encoder_hold_slack`) | at least 0 ns | 0.118 ns (fast) | slow and fast, 5 % derate | logic, routed |
| Detailed-route violations of the encoder (`encoder_route`) | 0 | 0 | | logic, routed |

The drawn slice alone (`signoff/lofaz_slice.toml`):

| Check or row | Limit | Value |
|---|---|---|
| DRC, the kit's KLayout deck | 0 errors | 0 |
| LVS, Magic and netgen | match | match, 13 ports, each isolated p-well as its nmos body |
| `decision_time`, extracted | at most 1.6 ns | 0.49, 0.88, 0.85, 0.31, 0.36 ns at tt, ss_cold, ss_hot, ff_cold, ff_hot |
| LU.b, own script (`latchup_tie_reach`) | 0 areas | 0 |
| Wide-metal spacing, own script (`wide_metal_spacing`) | 0 places | 0 |
| Planted layout fault (`tie_row_short`) | caught | caught by `latchup_tie_reach` |

The project's own rows on the macro:

| Row | Limit | Value | Corner | Source |
|---|---|---|---|---|
| Threshold shift after a full-scale step (`recovery_shift`) | at most 3.1 mV | 0.49, 13.2, 4.15, 0.24, 0.24 mV | tt, ss_cold, ss_hot, ff_cold, ff_hot (unmet) | extracted |
| Tap error 0.5 ns after p2 (`ladder_tap_error`) | at most 1 mV | 19.0 to 36.7 mV | every corner (unmet, out of reach) | extracted |
| Tap error at the sampling instant (`ladder_sample_error`) | at most 1 mV | 2.36 to 4.43 mV | every corner (unmet, out of reach) | extracted |
| Repeated inputs of the offset search that decide differently (`offset_search_repeat`) | 0 | 0 in 60 samples | ss_cold, ss_hot | extracted |
| Latch alone, 23 mV through 3.5 kohm at the preamp's common mode (`latch_decision_budget`) | at most 0.8 ns | 0.783 ns | ss_cold | schematic |
| Non-overlap of the input and reference gates, every device pair, generator on its real load (`clock_nonoverlap`) | at least 100 ps | 133.0 ps | ff_cold | schematic |
| p1e falling ahead of p1 (`sampling_edge_lead_min`, `_max`) | 50 to 150 ps | 59.7 to 132.2 ps | ff_cold to ss_cold | schematic |
| Latch window in the whole circuit (`ramp_latch_window`) | at least 0.8 ns | 0.965 ns | ss_hot | extracted |
| Setup of a thermometer bit at its capture flop (`capture_setup`) | at least 0.21 ns | 1.05 ns | ss_hot | extracted, encoder in Icarus |
| Hold of a thermometer bit at its capture flop (`capture_hold`) | at least -0.03 ns | 1.06 ns | ff_cold | extracted, encoder in Icarus |
| Planted clock fault (`p1_request_undersized`) | caught | caught by `sampling_edge_lead_max`: 181.4 ps | ss_cold | schematic |
| Planted encoder fault (`padding_swapped`) | caught | caught by `encoder_bench`: 32,772 failures | | logic |
| Planted ladder fault (`ladder_segment_long`) | caught | caught by `model_yield`: 0 % in all four runs | ss_cold, ss_hot | model |

The capture rows take the flop's setup and hold from the kit's slow and fast Liberty at the
ramp's slews. Its hold is negative there, so `capture_hold` is met by any bit that changes
after the edge, and a change just ahead of it counts against setup.

Other figures of the same run: INL of 0.07 to 0.17 LSB and DNL of at most 0.10 LSB on the
ramp at every corner at 250 MS/s (0.11 and 0.09 LSB at 350 MS/s, where the latch window is
0.76 ns), and A alpha of 1.25 to 2.24 in `slice_decision` (1.25 at ss_cold, where each small
input follows a large one of the other sign and the slice keeps part of the previous
sample). The generator and its phase lines take 1.39 to 2.31 mW over the corners in
`clkgen_timing`.

### Power by supply

`adc_power` runs the whole circuit at tt, 1.2 V and 27 C with the encoder on transistors,
over 16 clock periods of a 31/64 fs full-scale sine counted from the fifth clk edge after
reset, and takes V times I of every bench source (same run):

| Supply | What it feeds | Power |
|---|---|---|
| avdd | fifteen slices (preamps, latches), the bias block and its 20 uA | 3.53 mW |
| dvdd | clock generator, phase lines and encoder | 2.32 mW |
| vrefp, vrefn | ladder | 0.63 mW |
| all | | 6.48 mW |

The ramps no longer give a total, since the encoder in Icarus draws no dvdd current there.

### Run time

`.ci/run` prints the core minutes of every bench, read from the run folders that signoff
leaves: each simulation runs on one thread, from its command line to the last file it
wrote. In the run above:

| Bench | Runs (of them in faults) | Core minutes | Longest run, minutes |
|---|---|---|---|
| adc_ramp | 6 (0) | 92.8 | 16.9 |
| model | 14 (4) | 91.5 | 10.2 |
| slice_offset | 60 (0) | 47.3 | 1.0 |
| slice_recovery | 5 (0) | 24.4 | 5.4 |
| agreement | 1 (0) | 15.4 | 15.4 |
| clkgen_timing | 10 (5) | 13.7 | 1.6 |
| ladder_kick | 5 (0) | 9.2 | 2.1 |
| adc_power | 1 (0) | 5.7 | 5.7 |
| slice_decision | 10 (0) | 2.3 | 0.3 |
| encoder_flow | 1 (0) | 1.0 | 1.0 |
| latch_decision | 5 (0) | 0.2 | 0.0 |
| encoder_check | 2 (1) | 0.2 | 0.1 |
| layout_rules | 10 (5) | 0.1 | 0.0 |
| preamp_loop | 5 (0) | 0.1 | 0.0 |

| Part of the run | Core minutes | Budget |
|---|---|---|
| slice_offset | 47.3 | 25 |
| model, with its fault reruns | 91.5 | 50 |
| adc_ramp | 92.8 | 60 |
| adc_power and agreement | 21.1 | 16 |
| slice_recovery | 24.4 | 15 |
| the other benches | 26.8 | 34 (with the layout checks, flow, build and tests) |
| every bench run | 303.9 | 200 (the whole CI run) |

The whole run took 52 minutes (3147 s) on 8 cores and 304 CPU minutes, against 30 minutes and 200 CPU
minutes. signoff starts the rows' runs in the order of the rows, the locked rows first and
each row's corners in the locked order, as many at once as there are cores, and plants the
faults only after every row has run, rerunning each fault's row two runs at a time.
`signoff help` does not say this. It was read in the tool's own source (`cli.py`,
`checks/spec.py` and `checks/project.py`) and matches the run folders' start times above:
the 60 offset samples start first, the ramps about 6 minutes in, and the ladder fault's four
model runs at the end. The project's files cannot change that order, so the long runs were
shortened instead. What is still over its budget is listed in `signoff/pending`
(`ci_cpu_time`), with the attempts on each bench in `doc/attempts/` (`ramp_cpu_time.md`,
`offset_cpu_time.md`, `recovery_cpu_time.md`, `model_cpu_time.md`,
`short_benches_cpu_time.md`). Device evaluation of the extracted slices, 121 MOS each, takes
over 90 % of every run.

### Open items

The slice's memory of the previous sample is the main open item. Putting both bodies of
every bottom-plate gate on its driven side brought the shift at ss_cold from 55 mV to
11.2 mV, and the new p1b and the clock generator's wire loads took it to 13.2 mV. What is
left comes from the input gate in mid-range and the common mode of the top plates
(`doc/attempts/recovery_shift.md`). Both tap rows carry three attempts each and are held as
out of reach (`doc/attempts/ladder_tap_error.md`, `doc/attempts/ladder_sample_error.md`).

The error-and-noise model (`doc/model.md`) takes its parameters from block runs that the
`model` bench makes at each corner and mismatch sample: 32 slices in four decks of eight
for offset, gain to the latch, memory of a full-scale previous sample and decision time,
eight ladder instances, the ladder with its fifteen slices for the kick at the sampling
instant and the held sine's gain and lag, and the preamp's `.noise`, whose comparator
noise is an estimate. Its yield is 100 % in both mismatch samples at ss_cold and ss_hot,
and 98.59 to 100 % at every other corner. Its near-Nyquist SNDR reads 23.24 to 25.24 dB over
the ten runs, under the stretch row's 23.5 dB in both samples at ss_cold and in one at
ff_hot. At ss_cold the slices keep 3.3 to 3.4 % of a previous sample's distance from the
tap, and a decision needs more than 0.24 to 0.44 mV to finish within the latch window.

The datasheet (`doc/datasheet.md`) carries the same run's figures and the plots.

`make crossings` ran each block's shortest bench once, outside CI, at eight corners that
cross the specification's ranges, with the drawn slice extracted (`doc/runs/crossings.md`,
commit 943cf7f, the clock generator of the CI run above). Every bench ran at all eight
crossings, `slice_decision` reading 0.618 ns at fs 1.08 V -40 C. The recovery shift read
7.81 mV with ss MOS and bcs passives at 1.08 V -40 C, and both tap rows missed at every
crossing (22.4 to 33.1 mV after p2, 1.23 to 5.51 mV at the sampling instant). Every other
row held, `clkgen_timing` among them with a lead of 64.5 to 132.3 ps.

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
| `cir/lofaz_bootstrap.spice` | the input gates' bootstrap: a 1.5 pF cap_cmim charged to avdd in p2 and put between vin and the line `bst` in p1, with its switches and a stacked pull-down |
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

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

The circuit is a first cut on schematic: every block is on transistors and the whole
circuit converts a ramp at tt. Nothing is drawn yet.

## Results

Every figure below is from the schematic with estimated wire loads, simulated in ngspice 45
by the whole sign-off run (`signoff run signoff/lofaz.toml`) that `.ci/run` made on a clean
clone of commit bad18b4 on 2026-12-25. That run took 22 minutes on 8 cores (147 CPU
minutes) and ended SIGNOFF OPEN, with every failure listed in `signoff/pending`. None comes from an
extracted layout, and the error-and-noise model is not built yet.

| Row | Limit | Value | Corner |
|---|---|---|---|
| Residual offset sigma (`offset_sigma`), 30 mismatch samples | at most 5 mV | 2.13 mV; 2.12 mV | ss_cold; ss_hot |
| Latch decision time, 7.8 mV at the slice input (`decision_time`) | at most 1.6 ns | 0.735 ns (worst) | ss_cold |
| Auto-zero loop phase margin (`preamp_phase_margin`) | at least 60 deg | 97.3 deg (worst) | ss_cold |
| Max \|DNL\| on the 128-sample ramp (`dnl_typical`) | at most 0.5 LSB | 0.067 LSB | tt |
| Codes present on the ramp (`codes_present`) | 16 | 16 | every corner |
| Falling code steps on the ramp (`code_reversals`) | 0 | 0 | every corner |
| Power (`power`) | at most 8 mW | 5.69 mW | tt |
| Codes present at 350 MS/s (`codes_present_350`, stretch) | 16 | 16 | tt |
| Encoder bench failures (`encoder_bench`) | 0 | 0 of 32,788 vectors | Icarus, RTL and gates |
| Unknown encoder outputs after reset (`encoder_reset`) | 0 | 0 | Icarus, RTL and gates |
| Model yield, model SNDR, agreement, encoder slack and routing | | not built yet | |

The project's own rows:

| Row | Limit | Value | Corner |
|---|---|---|---|
| Repeated inputs of the offset search that decide differently | 0 | 0 in 60 samples | ss_cold, ss_hot |
| Threshold shift after a full-scale step (`slice_recovery`) | at most 3.1 mV | 0.25 to 0.5 mV; 8.75 mV; 32 mV or more | tt and ff; ss_hot; ss_cold (unmet) |
| Tap error 0.5 ns after p2 (`ladder_kick`) | at most 1 mV | 17.5 to 28.5 mV | every corner (unmet) |
| Latch alone, 23 mV through 3.5 kohm at the preamp's common mode | at most 0.8 ns | 0.783 ns | ss_cold |
| p1 and p2 non-overlap | at least 100 ps | 187 ps | ff_cold |
| p1e falling ahead of p1 | 50 to 150 ps | 52.9 to 122 ps | ff_cold to ss_cold |
| Latch window in the whole circuit | at least 0.8 ns | 1.05 ns | ss_hot |

Other figures of the same run: INL of 0.09 to 0.18 LSB over the corners on the ramp, DNL of
at most 0.10 LSB at every corner, A alpha of 2.2 to 2.5 in `slice_offset` at the slow
corners (the plan asked for 3), and 2.0 mW of the 5.69 mW in the clock generator and its
phase lines at tt. In `slice_decision` at ss_cold, where each small input follows a large
one of the other sign, A alpha reads only 1.19 because the slice keeps part of the previous
sample (see `doc/attempts/recovery_shift.md`).

A ramp run at tt took 1076 s of ngspice analysis time in that run, with eight runs sharing
the machine, which is above the 10 CPU minutes asked. The encoder's 1262 transistors cost
about 60 % of every run. Three attempts on the solver's options are recorded in
`doc/attempts/ramp_cpu_time.md`. The best that kept every code took 916.9 s, and it is not
in the bench yet because it has run at tt only.

`make crossings` runs each block's shortest bench once at eight corners that cross the
specification's ranges (supply against process and temperature, and the passives against
the MOS), outside CI, and writes `doc/runs/crossings.md`. Its first run (schematic, before
the drawn slice joined the benches) found no operating point for `slice_recovery` at
ss 1.32 V -40 C and fs 1.08 V -40 C, nor for `ladder_kick` at fs 1.08 V -40 C. The tap
error missed its 1 mV at every crossing, as at the locked corners, and the recovery shift
read 31.75 mV with ss MOS and bcs passives at 1.08 V -40 C. Every other row held.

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
| `cir/lofaz_switch.spice` | transmission gate with half-size dummies |
| `cir/lofaz_preamp.spice` | resistively loaded nmos pair, 150 uA tail |
| `cir/lofaz_latch.spice` | StrongARM latch and SR latch |
| `cir/lofaz_slice.spice` | Cp, Cn, switches, preamp and latch |
| `cir/lofaz_clkgen.spice` | two-phase non-overlap generator from sg13g2_stdcell cells |
| `rtl/lofaz_encoder.sv` | encoder, synthesised by `rtl/lofaz_encoder.tcl` and written on transistors by `scripts/gates_to_spice.tcl` |
| `cir/lofaz_adc.spice` | top netlist, typed out by `scripts/top_netlist.py` |

Sizes come from the tables of `design/gmid_sweep.py`, `design/strongarm_sweep.py` and
`design/switch_sweep.py`. Design failures met on the way are in `doc/failures/`, and the
review findings in `doc/design_review.rst`.

## Running

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Yosys with read_slang,
Icarus Verilog, Python 3 and `signoff`, the sign-off command of this workplace. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | the whole-circuit ramp at tt, with its figures |
| `make test` | pytest and the encoder testbench (the test command) |
| `make signoff` | `signoff run signoff/lofaz.toml` |
| `make corners` | the ramp at every corner, outside CI |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI, into `doc/runs/crossings.md` |
| `.ci/run` | CI: build, test command, sign-off of every configuration |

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
through `signoff`. RESULTS_TABLE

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

rst_n must be held low for at least two clk periods after clk starts. The first code to
use is the fourth after rst_n rises, because the first capture after clk starts holds the
power-up state of the latches.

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
| `rtl/lofaz_encoder.sv` | encoder, synthesised by `rtl/lofaz_encoder.ys` |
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
| `.ci/run` | CI: build, test command, sign-off of every configuration |

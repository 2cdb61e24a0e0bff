# Lofaz datasheet

Lofaz is a 4-bit, 250 MS/s flash ADC hard macro on IHP SG13G2, built as the coarse
quantizer of a pipelined ADC. It samples a single-ended input between 0.35 V and 0.85 V
on the offset-storage capacitors of fifteen comparator slices, compares it with the taps of
a 16-segment rppd ladder, and delivers a binary code two and a half clock periods after the
sampling instant. The nmos of the fifteen input gates takes its gate from one bootstrapped
line, so the input gates conduct evenly over the input range. The comparator slice is drawn
and extracted; the ladder, bias, clock generator, bootstrap and encoder are schematic with
estimated wire loads.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | analog in | input, 0.35 to 0.85 V, driven through at most 50 ohm |
| vrefp, vrefn | analog in | ladder ends, 0.85 V and 0.35 V, decoupled outside the macro (50 pF in the benches) |
| ibias | analog in | 20 uA sunk into the bias diode |
| clk | in | sample clock, 250 MHz, 50 % duty, dvdd levels |
| rst_n | in | encoder reset, active low, released through a two-flop synchroniser on eclk |
| code[3:0] | out | output code, registered on eclk (clk inverted) |
| avdd, dvdd | supply | 1.08 to 1.32 V |
| vss | ground | the one ground of the macro |

## Timing

Every time is from clk's crossing of half of dvdd to the phase's, read from the records of
the whole sign-off run that `.ci/run` made on a clean clone of 8a4eb82 (the present design).
The first two rows come from `adc_ramp`, the whole circuit with the extracted slices, the
encoder in Icarus and clk driven through 50 ohm from a pulse with 50 ps edges, as the mean
over 130 falling clk edges after reset. The sampling instant moves by less than 3 ps from
edge to edge, and lclk by less than 20 ps. The other rows come from `clkgen_timing` and
`bootstrap_line`, the generator and the bootstrap on schematic slice loads with clk from a
kit sg13g2_buf_4 driven by a pulse with 50 ps edges.

| Event | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Sampling instant (p1e falling) after clk falls | 0.283 ns | 0.428 ns | 0.433 ns | 0.193 ns | 0.207 ns | `adc_ramp` |
| Latch clock lclk rising after clk falls | 1.27 ns | 1.90 ns | 1.98 ns | 0.85 ns | 0.95 ns | `adc_ramp` |
| p1e falling ahead of p1 falling | 85.5 ps | 132.0 ps | 131.7 ps | 57.9 ps | 61.6 ps | `clkgen_timing` |
| p1b rising after p1e falling | 123 ps | 188 ps | 192 ps | 83 ps | 90 ps | `clkgen_timing` |
| Bootstrapped line starting to fall after p1e falls | 114 ps | 194 ps | 182 ps | 73 ps | 73 ps | `bootstrap_line` |
| Bootstrapped line below 0.6 V ahead of p2 reaching 0.6 V | 188 ps | 306 ps | 311 ps | 115 ps | 122 ps | `bootstrap_line` |

p1b rises after the sampling instant, so the input gates open after it. The code changes on
each falling clk edge (eclk rising) and is read at the rising clk edge 2.5 periods after its
sampling instant. The bootstrapped line's rows are the earliest fall and the shortest gap
over six input levels from 0.35 to 0.85 V.

rst_n must be held low for at least two clk periods after clk starts and released a quarter
period away from a falling clk edge. The first code to use is the one read at the fifth
rising clk edge after rst_n rises: the synchroniser holds the registers for two eclk edges
and the pipeline takes two more, and the first capture holds the latches' power-up state.

## Results

Every figure below comes from the whole sign-off run that `.ci/run` made on a clean clone of
commit b7fd275, with an empty HOME, on 8 cores (115 minutes). That run exited 0: every row held
or is listed in `signoff/pending`, and every planted fault was caught. "Extracted" is the drawn
slice extracted by Magic (capacitance only) with the other blocks on the schematic; "model"
is the error-and-noise model with parameters from block runs on the extracted slice at the
same corner; "logic" is Icarus or the routed encoder. The ramps and the agreement's sine run
the encoder's gate netlist in Icarus inside ngspice; the power figure keeps it on
transistors.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| Residual offset sigma, 30 mismatch samples | at most 5 mV | 1.68 mV; 1.85 mV | ss_cold; ss_hot | extracted |
| Latch decision time, 7.8 mV at the slice input | at most 1.6 ns | 0.898 ns (worst) | ss_cold | extracted |
| Auto-zero loop phase margin | at least 60 deg | 96.7 deg (worst) | ff_cold | schematic |
| Max \|DNL\|, 128-sample ramp | at most 0.5 LSB | 0.075 LSB | tt | extracted |
| Max \|DNL\| and \|INL\|, ramp | | at most 0.15 and 0.23 LSB | every corner | extracted |
| Codes present, falling code steps | 16, 0 | 16, 0 | every corner | extracted |
| Power, 250 MS/s, near-Nyquist full-scale sine | at most 8 mW | 6.82 mW | tt | extracted |
| Codes present at 350 MS/s (stretch) | 16 | 16 | tt | extracted |
| Setup and hold of the thermometer bits at the capture flops | at least 0.21 and -0.03 ns | 0.882 ns (ss_hot), 1.083 ns (ff_cold) | every corner | extracted |
| Input gate resistance at the sampling instant, 0.35 to 0.85 V | at most 0.25 kohm | 0.090 (ff_cold) to 0.176 kohm (ss_cold) | every corner | schematic |
| Largest oxide voltage of the bootstrap, held 200 ps | at most 1.32 V | 1.32 V (1.3223 V unrounded) | ff_cold | schematic |
| Slice threshold shift after a full-scale step | at most 3.1 mV | 0.24 to 0.49 mV; 5.86 mV at both (unmet) | tt, ff; ss_cold and ss_hot | extracted |
| Model yield, 10,000 trials, max \|DNL\| and \|INL\| within 0.75 LSB | at least 95 % | 100 % in both samples | ss_cold, ss_hot, tt | model |
| Model SNDR, 4096-sample sine at 2047/4096 fs (stretch) | at least 23.5 dB | 23.96 dB worst (ss_hot), 23.96 to 25.42 dB over the ten runs | every corner, 2 samples | model |
| Model against transistors, 64-sample sine at 31/64 fs | at most 1.5 dB | 0.65 dB (24.77 dB on transistors, 25.42 dB in the model); 0.20 dB (24.23 and 24.04 dB) | tt; ss_cold | model; extracted |
| Encoder bench failures, unknown outputs after reset | 0, 0 | 0 of 32,788 vectors, 0 | RTL and gates | logic |
| Encoder setup and hold slack, routed | at least 0 ns | 0.381 ns, 0.118 ns | slow and fast, 5 % derate | logic |
| Encoder detailed-route violations | 0 | 0 | | logic |

Figures not met are listed with their reasons in `signoff/pending`: the slice's threshold
shift after a full-scale step at ss_cold and ss_hot (5.86 mV at both against 3.1 mV, on the
low end of the range), the tap errors after the p2 kick (17.8 to 33.5 mV against 1 mV,
common mode at the preamp) and at the sampling instant (5.3 to 7.5 mV against 1 mV), both
held as out of reach after three attempts each, and the CI time.

In the whole circuit at ss_cold and ss_hot, a sample that follows a step between the middles
of codes 0, 8 and 15 can read one code off. Runs of `lofaz_adc` outside the benches, with the
extracted slices and the encoder on transistors, showed this with vin driven through 50 ohm,
and through 5 ohm on the falls from code 15 to code 8 at ss_cold. The threshold-shift row
does not show it, because `slice_recovery` holds one slice on its own input line.

## Power by supply

Average power over 16 clock periods of a 31/64 fs full-scale sine at 250 MS/s, counted from
the fifth clk edge after reset, from each bench source, with the encoder on transistors
(`adc_power`, same run, extracted slice):

| Supply | What it feeds | tt |
|---|---|---|
| avdd | fifteen slices (preamps, latches), the bias block and the input gates' bootstrap | 3.80 mW |
| dvdd | clock generator, phase lines, the bootstrap's clocks and encoder | 2.39 mW |
| vrefp, vrefn | ladder | 0.63 mW |
| all | | 6.82 mW |

The power bench runs at tt only. Before the bootstrap (CI run of 4040170) it read 6.48 mW,
avdd 3.53 mW and dvdd 2.32 mW. The clock generator and its phase lines alone take 1.44 mW
(ss_cold) to 2.40 mW (ff_hot) in `clkgen_timing`.

## Model

The error-and-noise model (`doc/model.md`) takes every parameter from block runs at its own
corner and mismatch sample: 32 slices for offset, gain, memory and decision time, eight
ladder instances, the ladder with its fifteen slices for the kick at the sampling instant
and the held sine's gain and lag, and the preamp's `.noise`. It then draws 10,000 macros
for the DNL and INL yield and converts a 4096-sample sine at 2047/4096 of the sample rate.

| Parameter (model bench, same run) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Offset sigma over 32 slices | 2.29 mV, 2.61 mV | 1.77 mV, 2.01 mV | 1.59 mV, 1.78 mV | 2.44 mV, 2.82 mV | 3.21 mV, 3.74 mV |
| Memory, shift per volt of previous input | +0.24 %, +0.24 % | -0.59 %, -0.55 % | -0.27 %, -0.27 % | +0.09 %, +0.09 % | +0.09 %, +0.09 % |
| Ladder segment sigma | 0.61 %, 0.62 % | 0.61 %, 0.63 % | 0.64 %, 0.66 % | 0.57 %, 0.58 % | 0.60 %, 0.61 % |
| Kick at the sampling instant, range over taps | -3.1 to 2.7 mV; -3.8 to 3.5 mV | -5.6 to 6.4 mV; -5.9 to 6.8 mV | -4.8 to 5.9 mV; -5.1 to 6.4 mV | -3.0 to 0.5 mV; -3.7 to 1.6 mV | -3.4 to 0.8 mV; -4.5 to 1.8 mV |
| Held sine's gain at 121 MHz and 0.6 V | 0.954, 0.953 | 0.927, 0.926 | 0.917, 0.917 | 0.968, 0.967 | 0.964, 0.963 |
| Held sine's gain from 0.36 to 0.84 V | 0.947 to 0.954 | 0.912 to 0.956 | 0.907 to 0.943 | 0.959 to 0.968 | 0.955 to 0.964 |
| Noise a decision (kT/C and preamp, estimate) | 674 uV, 680 uV | 534 uV, 538 uV | 714 uV, 720 uV | 613 uV, 618 uV | 824 uV, 832 uV |
| Decision time constant | 27 ps, 25 ps | 86 ps, 88 ps | 60 ps, 65 ps | 15 ps, 14 ps | 30 ps, 16 ps |
| Overdrive still undecided when the latch window closes | below 1 fV | 308 uV, 365 uV | 260 uV, 401 uV | below 1 fV | below 1 fV |
| Yield, 10,000 trials | 100.00 %, 100.00 % | 100.00 %, 100.00 % | 100.00 %, 100.00 % | 100.00 %, 100.00 % | 100.00 %, 99.97 % |
| Near-Nyquist SNDR | 25.00 dB, 24.27 dB | 24.07 dB, 23.98 dB | 23.96 dB, 24.12 dB | 25.42 dB, 24.74 dB | 24.79 dB, 24.09 dB |

Two values in a cell are the two mismatch samples. The offset sigma here spans slices on
every tap, so it holds the offset's change along the range as well as the mismatch; the
`offset_sigma` row above measures one slice at mid-range.

The comparator noise is an estimate from `.noise`: ngspice's devices are silent in
transient and it has no periodic noise analysis. The latch's own noise is not in it.

## Plots

![DNL and INL of the ramp at tt](plots/ramp_linearity.png)

![Model DNL and INL over 10,000 trials at ss_cold](plots/model_yield_ss_cold.png)

![Spectrum of the 64-sample sine, transistors and model](plots/sine_spectrum.png)

![Slice layout](lofaz_slice_layout.png)

The plots are made by `make plots RUN=...` (`scripts/plots.py`) from the records of the CI
run named above; the layout picture by `make picture`.

## Not run, and estimates

- The encoder flow's finishing steps (metal fill, GDS, KLayout DRC) and its `make lvs`, which
  fails as installed, are not run. Its timing uses the platform's one nominal extraction
  corner for both Liberty corners.
- Only the comparator slice is drawn. The ladder, bias block, clock generator, encoder and the
  macro's wiring are schematic, with estimated wire loads, and no macro layout exists.
- The comparator noise is an estimate from `.noise`, without the latch's own noise.
- In the ramps and the agreement's sine the encoder is its gate netlist in Icarus, with the
  capture flops' pin capacitances as loads, so its capture is timed in the analog run against
  the flop's setup and hold from the kit's Liberty. Power comes from `adc_power` at tt only,
  where the encoder is on transistors.
- The model's yield takes the DNL and INL of a slow ramp from the thresholds alone; its sine
  takes the held sine's gain and lag from 121 MHz, as quadratic functions of the input level.
- The input gates' bootstrap is schematic with estimated wire loads (90 fF of line, 15 fF on
  p1r_n, 3 fF on each internal logic net); its share of
  the power is not split out.
- Benches that hold more bootstraps than the macro's one feed the extra ones from ideal copies
  of the generator's p1e and p1r_n (six in `slice_recovery`, seven in each of the model's
  slice decks), and the model's decks hold each line at avdd through an ideal switch until
  0.35 ns, for the operating point only.
- Longer sweeps run outside CI are named with their records: `make crossings`
  (`doc/runs/crossings.md`) and `make corners`.

# Lofaz datasheet

Lofaz is a 4-bit, 250 MS/s flash ADC hard macro on IHP SG13G2, built as the coarse
quantizer of a pipelined ADC. It samples a single-ended input between 0.35 V and 0.85 V
on the offset-storage capacitors of fifteen comparator slices, compares it with the taps of
a 16-segment rppd ladder, and delivers a binary code two and a half clock periods after the
sampling instant. The comparator slice is drawn and extracted; the ladder, bias, clock
generator and encoder are schematic with estimated wire loads.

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

| Event | Time |
|---|---|
| Sampling instant (p1e falling) | 0.22 ns after clk falls (tt) |
| p1e falling ahead of p1 falling | 63.0 ps (ff_cold) to 145 ps (ss_cold) |
| p1b rising after p1e falling | 164 ps (tt), so the input gates open after the sampling instant |
| Latch clock lclk rising | 1.19 ns (tt), 1.76 ns (ss_cold), 0.79 ns (ff_cold) after clk falls |
| Code out | changes on each falling clk edge (eclk rising); read at the rising clk edge 2.5 periods after its sampling instant |

rst_n must be held low for at least two clk periods after clk starts and released a quarter
period away from a falling clk edge. The first code to use is the one read at the fifth
rising clk edge after rst_n rises: the synchroniser holds the registers for two eclk edges
and the pipeline takes two more, and the first capture holds the latches' power-up state.

## Results

Every figure below comes from the whole sign-off run that `.ci/run` made on a clean clone of
commit 621d133, with an empty HOME, on 8 cores (65 minutes, exit 0). "Extracted" is the
drawn slice extracted by Magic (capacitance only) with the other blocks on the schematic;
"model" is the error-and-noise model with parameters from block runs on the extracted slice
at the same corner; "logic" is Icarus or the routed encoder.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| Residual offset sigma, 30 mismatch samples | at most 5 mV | 1.70 mV; 1.71 mV | ss_cold; ss_hot | extracted |
| Latch decision time, 7.8 mV at the slice input | at most 1.6 ns | 0.871 ns (worst) | ss_cold | extracted |
| Auto-zero loop phase margin | at least 60 deg | 96.7 deg (worst) | ff_cold | schematic |
| Max \|DNL\|, 128-sample ramp | at most 0.5 LSB | 0.075 LSB | tt | extracted |
| Max \|DNL\| and \|INL\|, ramp | | at most 0.10 and 0.19 LSB | every corner | extracted |
| Codes present, falling code steps | 16, 0 | 16, 0 | every corner | extracted |
| Power | at most 8 mW | 5.78 mW (4.69 to 7.00 mW over the corners) | tt | extracted |
| Codes present at 350 MS/s (stretch) | 16 | 16 | tt | extracted |
| Model yield, 10,000 trials, max \|DNL\| and \|INL\| within 0.75 LSB | at least 95 % | 100 % in both samples | ss_cold, ss_hot | model |
| Model SNDR, 4096-sample sine at 2047/4096 fs (stretch) | at least 23.5 dB | 23.60 dB worst (ff_hot), 23.67 to 25.27 dB in the other nine runs | every corner, 2 samples | model |
| Model against transistors, 64-sample sine at 31/64 fs | at most 1.5 dB | 0.77 dB: 24.79 dB on transistors, 25.56 dB in the model | tt | model; extracted |
| Encoder bench failures, unknown outputs after reset | 0, 0 | 0 of 32,788 vectors, 0 | RTL and gates | logic |
| Encoder setup and hold slack, routed | at least 0 ns | 0.381 ns, 0.118 ns | slow and fast, 5 % derate | logic |
| Encoder detailed-route violations | 0 | 0 | | logic |

Figures not met are listed with their reasons in `signoff/pending`: the slice's threshold
shift after a full-scale step at ss_cold and ss_hot (12.2 and 3.9 mV against 3.1 mV), the
tap errors after the p2 kick (20 to 37 mV against 1 mV, common mode at the preamp) and at the
sampling instant (2.9 to 4.0 mV against 1 mV), both held as out of reach after three attempts
each, and the CI time.

## Power by supply

Average power over the 128 samples of the ramp at 250 MS/s, from each bench source
(`adc_ramp`, same run, extracted slice):

| Supply | What it feeds | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| avdd | fifteen slices (preamps, latches) and the bias block | 3.22 mW | 2.58 mW | 3.88 mW |
| dvdd | clock generator and encoder | 1.94 mW | 1.53 mW | 2.45 mW |
| vrefp, vrefn | ladder | 0.63 mW | 0.58 mW | 0.68 mW |
| all | | 5.78 mW | 4.69 mW | 7.00 mW |

At 350 MS/s (tt) the total is 6.80 mW.

## Model

The error-and-noise model (`doc/model.md`) takes every parameter from block runs at its own
corner and mismatch sample: 32 slices for offset, gain, memory and decision time, eight
ladder instances, the ladder with its fifteen slices for the kick at the sampling instant
and the held sine's gain and lag, and the preamp's `.noise`. It then draws 10,000 macros
for the DNL and INL yield and converts a 4096-sample sine at 2047/4096 of the sample rate.

| Parameter (model bench, same run) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Offset sigma over 32 slices | 2.37, 2.60 mV | 1.67, 1.90 mV | 2.01, 2.30 mV | 2.71, 2.96 mV | 3.81, 4.11 mV |
| Memory, shift per volt of previous input | +0.02 % | -3.2 % | -1.0 % | +0.03 % | +0.03 % |
| Ladder segment sigma | 0.61, 0.62 % | 0.61, 0.63 % | 0.64, 0.66 % | 0.57, 0.58 % | 0.60, 0.61 % |
| Kick at the sampling instant, range over taps | -1.7 to 4.8 mV | -6.3 to 6.5 mV | -4.7 to 5.8 mV | -0.7 to 4.2 mV | -0.7 to 4.7 mV |
| Held sine's gain at 121 MHz | 0.967 | 0.90, 0.91 | 0.903, 0.905 | 0.989 | 0.972 |
| Noise a decision (kT/C and preamp, estimate) | 674, 680 uV | 534, 538 uV | 714, 720 uV | 613, 618 uV | 824, 832 uV |
| Decision time constant | 20 to 24 ps | 105 to 111 ps | 74 ps | 14 to 15 ps | 15 to 17 ps |
| Overdrive still undecided when the latch window closes | below 1 fV | 0.43 to 0.48 mV | 0.32 to 0.33 mV | below 1 fV | below 1 fV |
| Yield, 10,000 trials | 100 % | 100 % | 100 % | 100 % | 99.84 to 99.97 % |
| Near-Nyquist SNDR | 24.53 to 24.69 dB | 23.67 to 23.79 dB | 24.53 to 24.60 dB | 24.88 to 25.27 dB | 23.60 to 24.50 dB |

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
- The model's yield takes the DNL and INL of a slow ramp from the thresholds alone; its sine
  takes the held sine's gain and lag from 121 MHz.
- Longer sweeps run outside CI are named with their records: `make crossings`
  (`doc/runs/crossings.md`) and `make corners`.

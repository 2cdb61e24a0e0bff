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
| Sampling instant (p1e falling) | 0.26 ns after clk falls (tt) |
| p1e ahead of p1 falling | 50 to 150 ps |
| Latch clock lclk rising | 1.18 ns (tt), 1.77 ns (ss_cold), 0.78 ns (ff_cold) after clk falls |
| Code valid | from the rising clk edge 2.5 periods after the sampling instant, for one period |

rst_n must be held low for at least two clk periods after clk starts and released a quarter
period away from a falling clk edge. The first code to use is the one read at the fifth
rising clk edge after rst_n rises: the synchroniser holds the registers for two eclk edges
and the pipeline takes two more, and the first capture holds the latches' power-up state.

## Results

RESULTS_TABLE

## Power by supply

POWER_TABLE

## Model

The error-and-noise model (`doc/model.md`) takes every parameter from block runs at its own
corner and mismatch sample: 32 slices for offset, gain, memory and decision time, eight
ladder instances, the ladder with its fifteen slices for the kick at the sampling instant
and the held sine's gain and lag, and the preamp's `.noise`. It then draws 10,000 macros
for the DNL and INL yield and converts a 4096-sample sine at 2047/4096 of the sample rate.

MODEL_TABLE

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

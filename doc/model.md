# Error-and-noise model

The model is the macro written as numpy equations (`model/adc.py`), with every parameter
taken from block runs that the `model` bench makes at its own corner and mismatch sample
(`model/slices.py`, `model/blocks.py`, `model/params.py`). It judges what transistor runs
are too short for: the DNL and INL yield over 10,000 macros and the SNDR of a long
near-Nyquist sine. The `agreement` bench compares it with the whole circuit on transistors.

## Equations

Slice k (tap k, k = 1 to 15) decides high on sample n when

    x[n] > T_k + e_k + k_k(x[n]) + o_k + m (x[n-1] - T_k) + sigma_n w

| Term | Meaning | Block run |
|---|---|---|
| T_k | ideal tap, 0.35 V + k LSB, LSB = 31.25 mV | |
| e_k | static ladder error; in trials also each segment's own error, 1 + s_R w | eight ladder instances, operating point |
| k_k(x) | tap error less input error at the sampling instant, from the kick of the fifteen slices; straight through two input levels | ladder, fifteen slices, 50 ohm source |
| o_k | slice offset; in trials drawn from the mean and sigma of 32 slices | 32 slices in four decks of eight, offset search |
| m | memory: threshold shift per volt of (previous input - tap) | the same 32 slices, after a far-end sample |
| sigma_n | kT/C of Cp and Cn referred through alpha, and the preamp's noise, in quadrature | preamp `.noise`, Cp, Cn, alpha |
| w | unit normal, seeded | |

x[n] is the source's sine as the slices hold it: its gain and phase lag at the sampling
instant are read from one slice's top plates while the fifteen slices track a 121 MHz sine.

A decision whose overdrive is smaller than V_m = exp((t0 - T_w)/tau) has not been made
when the latch window T_w closes, and the slice keeps its previous output (the SR latch).
t0 and tau come from 32 timed decisions, 1 to 24 mV of overdrive, fitted to
t = t0 - tau ln(V_od), and T_w is the shortest lclk-to-p1 time of the same run.

The encoder is the RTL's: three-input majority with a 1 below t1 and a 0 above t15, then the
count of ones.

The yield draws a fresh ladder and fifteen fresh offsets for each of the 10,000 trials. The
sine is converted twice, once with the measured offsets of the slices on taps 1 to 15 and
once with those of the next fifteen, on the ladder's mean error, and the worse SNDR is
printed. The agreement bench converts its sine once, with the first set.

## Slice run

Each deck holds eight slices on one clock generator and one bias block, with the phase lines
loaded by seven more slices' gates. Slice k sits on tap (k mod 15) + 1 through that tap's
Thevenin resistance, with its own input through 50 ohm.
The control block stops the transient once a cycle and moves every input with `alter`, so
each slice keeps one mismatch draw throughout:

- a successive-approximation search of seven steps over +/-16 mV (0.25 mV), one step a
  cycle, each input moved at the start of p1 once the slice has decided;
- the preamp output (dp - dn, 20 ps before lclk) of the seven decided cycles against their
  inputs gives the gain to the latch and the output's zero;
- one sample at the far end of the range, held for two cycles so that it is fully tracked,
  the input moved back in p2 right after it, and the output of the next sample read against
  that line: the memory;
- a run-in of 30 mV the other way, then an overdrive of 1 to 24 mV (a different one for
  every slice), whose decision is timed from lclk to the output crossing half the supply.

## Estimates

- ngspice's devices are silent in transient and it has no periodic noise analysis, so the
  comparator noise is an estimate. The preamp's output noise is integrated from 1 kHz to
  100 GHz in `.noise` at its auto-zero operating point with the loop open, divided by the
  gain at 1 kHz and by alpha, and doubled in power because the noise held at auto-zero and
  the noise at the comparison are not correlated. The latch's own noise is not included.
- The bench checks that the rppd loads make thermal noise: one load's noise density in
  `.noise` must be within 20 % of sqrt(4kTR), or the bench fails. `.noise` runs without KLU.
- kT/C is kT/(alpha C) for each of Cp and Cn, with alpha = Cp / (Cp + Cin + wiring), where
  Cin is the preamp's input capacitance at 100 MHz and the wiring is read from the extracted
  slice.
- The memory term is one number a corner, the mean over 32 slices, and reaches one sample
  back.
- The kick is read at two steady inputs (0.45 V and 0.75 V) and taken as a straight line in
  the input between them and beyond.
- The held sine's gain and lag are read at 121 MHz and used unchanged for the model's own
  near-Nyquist sine at 125 MHz.
- Static DNL and INL come from the 15 thresholds with the input at each tap: noise,
  memory and metastability move no threshold's mean on a slow ramp.

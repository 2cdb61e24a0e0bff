# Error-and-noise model

The model is the macro written as numpy equations (`model/adc.py`), with every parameter
taken from block runs that the `model` bench makes at its own corner and mismatch sample
(`model/slices.py`, `model/blocks.py`, `model/params.py`). It judges what transistor runs
are too short for: the DNL and INL yield over 10,000 macros and the SNDR of a long
near-Nyquist sine. The `agreement` bench compares it with the whole circuit on transistors,
at tt and at ss_cold, on a 64-sample coherent sine at 31/64 fs: in the CI run of b7fd275 the
gap is 0.65 dB at tt (24.77 dB on transistors, 25.42 dB in the model) and 0.20 dB at ss_cold
(24.23 and 24.04 dB), against 1.5 dB; both runs use the corner's models without mismatch.

## Equations

Slice k (tap k, k = 1 to 15) decides high on sample n when

    x[n] > T_k + e_k + k_k(x[n]) + o_k + m (x[n-1] - T_k) + sigma_n w

| Term | Meaning | Block run |
|---|---|---|
| T_k | ideal tap, 0.35 V + k LSB, LSB = 31.25 mV | |
| e_k | static ladder error; in trials also each segment's own error, 1 + s_R w | eight ladder instances, operating point |
| k_k(x) | tap error less input error at the sampling instant, from the kick of the fifteen slices; straight through two input levels | ladder, fifteen slices and their bootstrap, 50 ohm source |
| o_k | slice offset; in trials drawn from the mean and sigma of 32 slices | 32 slices in four decks of eight, offset search |
| m | memory: threshold shift per volt of (previous input - tap) | the same 32 slices, after a far-end sample |
| sigma_n | kT/C of Cp and Cn referred through alpha, and the preamp's noise, in quadrature | preamp `.noise`, Cp, Cn, alpha |
| w | unit normal, seeded | |

x[n] is the source's sine as the slices hold it. Its gain and phase lag at the sampling
instant are functions of the level that the source has then, read from the charge that all
fifteen slices store while they sample a 121 MHz sine (Held sine, below).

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
Thevenin resistance, with its own input through 2 ohm and its own input line (below).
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

### The input gates' line

The input gate's nmos takes its gate from the bootstrapped line. Each slice of these decks
has its own input, so each gets its own line from the bench fixture `input_line`: the
bootstrap, the line's 90 fF of wire, and the other fourteen input gates' nmos with their far
side open. The macro's generator drives one bootstrap, so the first slice's bootstrap takes
p1e and p1r_n from the generator and the other seven take copies of them that load nothing.
The fixed capacitor on p1 that stands for seven more slices went from 380 to 275 fF, about
15 fF a slice for the input gate's nmos, which left p1.

Each input comes through 2 ohm rather than 50 ohm, so these decks measure the slice's own
memory, and the input's error at the sampling instant, with the macro's 50 ohm source and
its fifteen slices on one input, comes from the kick deck as k_k(x). The choice was made with
the fixture's first cut, which kept the fourteen gates' Cp on the previous input through p2
and, through 50 ohm, made a memory that the macro does not have. Slices 0 to 7 at ss_cold
(mismatch sample 1, schematic slice, that first fixture, runs made for this note) read:

| Input of each slice | Memory |
|---|---|
| 50 ohm, fixture as it was | -6.4 to -8.0 % |
| 50 ohm, the fourteen plates returned to 0.6 V in p2 (a copy of the fixture, for this run) | -0.9 to -2.6 % |
| 2 ohm, fixture as it was | -0.9 to -2.5 % |
| 50 ohm, no bootstrap (the nmos on p1, as before) | -0.2 to -3.0 % |

At tt the same eight slices through 50 ohm read -0.05 to +0.02 %. The fixture now leaves the
other gates' far side open; the slice decks were not run again through 50 ohm with it.

In p1 the line floats at the operating point, so a switch holds every line at avdd for the
operating point and lets go 0.3 ns into the run, and the kick deck starts its transient from
the point that `op` finds for it (Operating point of the model's slice run, section The
input gates' bootstrap).

## Held sine

The kick deck's last 24 cycles sample a 121 MHz sine (31/64 of the clock) of 0.24 V around
0.6 V. The first of them comes 3 ns after the sine starts and sat 2 to 9 mV off the fit through
the others in the CI run of 8a4eb82, so it is read but not fitted. The other 23 hold 23 of the
sine's 64 phases, 50 to 174 and 236 to 349 degrees, so both slopes are seen near the peaks
only. Until the commit after 8a4eb82 the deck sampled 32 cycles, every other phase, and fitted
all of them (`doc/attempts/model_cpu_time.md`, attempt 3). At each sampling instant the deck
reads every slice's plates. Slice k stores

    (xp - xn) - (gp - gn)/alpha + m (x[n-1] - T_k)

of input against its tap, with alpha from the noise run; the last term takes off the memory,
which the model adds on its own. Each slice's charge is turned into volts of source through
its own line between the two steady levels, which leaves out the steady error that k_k(x)
carries. An error that grows with a slice's distance from its tap moves no threshold, so the
held level of each sample is read between the two slices whose taps lie on either side of it.
The held level is then fitted as

    x = 0.6 + c + A (G(u) sin(theta) - L(u) cos(theta)),   u = sin(theta)

with G and L quadratic in u, A = 0.24 V and theta the source's phase at the sampling instant.
The gain at level u is hypot(G, L) and the lag atan2(L, G). Where the transistors show no
dependence on the level, the fit returns flat G and L, and the model's sine has one gain and
one lag as before.

One slice's top plates 20 ps before lclk, which gave the gain and lag before, are bent far
from the slice's tap, where they swing by up to 0.2 V across the preamp's input capacitance.
On a 32-sample record at tt (schematic, sample 1) their second harmonic was 10.5 mV on slice 1
and 0.6 mV on slice 8, while every slice's stored charge showed 0.11 to 0.17 mV. That bend
reaches no decision, which is made at the tap.

From the `model` runs of the CI run of aba53cc (extracted slice, two mismatch samples at each
corner, the bootstrap with its 1.8 pF capacitor):

| Held sine | tt | ss_cold |
|---|---|---|
| Gain at 0.6 V | 0.957, 0.956 | 0.931, 0.931 |
| Gain from 0.36 to 0.84 V | 0.947 to 0.957 | 0.912 to 0.957 |
| Lag at 0.6 V | 22.1, 22.0 degrees | 23.2, 23.2 degrees |
| Lag from 0.36 to 0.84 V | 19.8 to 22.1 degrees | 20.3 to 23.4 degrees |
| Part that depends on the level, rms over the sine | 1.56, 1.54 mV | 2.70, 2.66 mV |
| Fit residual, rms | 0.54, 0.53 mV | 1.33, 1.28 mV |
| Offset c | 0.68, 0.71 mV | 2.09, 2.19 mV |

At tt the held sine keeps one gain and lag to within about 1.5 mV rms (0.05 LSB); at ss_cold
the part that depends on the level is 2.7 mV rms, and the model carries G(u) and L(u) at
every corner. The same table from the bootstrap's first cut (commit e8a994f, 1.5 pF) read a gain of 0.879 to 1.055 over the range and
9.0 to 10.1 mV rms of level dependence at ss_cold. In that first cut's kick deck at ss_cold
(schematic, sample 1) the line came up late in p1: the boost capacitor's bottom plate dipped
to -0.46 V as p1 started, the line reached vin plus 0.70 to 0.78 V only by the sampling
instant, and the bottom plate was still 13 mV (input 0.4 V) to 51 mV (0.8 V) below vin
then, while the slices' bottom plates followed vin closely, so the dependence sat in the top
plates at the sampling instant. The first cut's runs were not repeated on the present block
with the plates saved.

## Memory

The memory term still comes from the far-end sample of the 32 slices, now each on its own
line. In the CI run of aba53cc it reads -0.57 and -0.52 % at ss_cold (spread 0.83 and
0.77 % over the slices), -0.25 and -0.26 % at ss_hot and +0.09 to +0.24 % at the other
corners, against -3.44 and -3.27 % at ss_cold before the bootstrap (CI run of 4040170).
With the bootstrap's first cut, -3.66 and -3.57 % at ss_cold. In the schematic runs of the
table above, through 2 ohm, tap 1 read -2.5 % and tap 8 -0.9 %, where without the bootstrap
they read -0.2 % and -1.5 % and tap 6 -3.0 %.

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
- The held sine's gain and lag are read at 121 MHz and 0.24 V and used unchanged for the
  model's own near-Nyquist sine at 125 MHz. The level is counted in amplitudes of the block
  run's sine, so another amplitude would stretch G(u) and L(u).
- The memory taken off the held charge is the 32 slices' mean, not each slice's own.
- Static DNL and INL come from the 15 thresholds with the input at each tap: noise,
  memory and metastability move no threshold's mean on a slow ramp.

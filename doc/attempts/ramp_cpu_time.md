# Attempts on the ramp's CPU time

The whole-circuit ramp (`adc_ramp`) must stay within 10 CPU minutes a run, so that a CI run
fits its budget. The ramp itself is fixed: 128 samples over about 17 LSB at `{fsample}`,
every block on transistors, and the encoder as its synthesised cell netlist (1262 of the
2289 MOS). Every run here is on the circuit of commit 487d188, before the drawn slice
and its wells joined the ramp. Every figure is ngspice's own analysis time for the run at
tt and 250 MS/s, on the schematic, with other runs sharing the machine's 8 cores. The same
deck read 184.5 s and 209.9 s in two probes with the same timepoints and iterations, so
the time of one run is good to about 15 %, and the solver's counts stand beside it
where they were printed.

## Where the time goes

A copy of the deck was probed, cut to 20 clock periods (81 ns) at tt. Each change below was
added to the deck's own options line (`reltol=1e-3 klu`, with `method=gear` from the
configuration).

| Change | Timepoints (rejected) | Iterations | Analysis time |
|---|---|---|---|
| none | 3369 (745) | 13102 | 184.5 s |
| itl4=40 | 3369 (745) | 13102 | 209.9 s |
| maxord=4 | 3369 (745) | 13102 | 186.5 s |
| step limit 1 ns in place of 100 ps | 3287 (749) | 12969 | 191.1 s |
| abstol=1e-9 vntol=1e-4 | 3382 (757) | 12640 | 193.5 s |
| trtol=20 | 2091 (396) | 9790 | 139.0 s |
| trtol=50 | 1363 (96) | 7163 | 122.4 s |
| method=trap | stopped at 80 ns, timestep too small at vrp | | |
| encoder left out | 3510 (815) | 13504 | 74.3 s |

What the probes showed:
- The step is set by the truncation error of the analog blocks, not by the 100 ps limit. A
  period takes about 130 accepted timepoints, spread over the whole period, because some
  preamp or tap is always settling.
- Newton iterations are not the lever: looser abstol and vntol saved 4 % of the
  iterations, and itl4 and maxord changed nothing.
- Matrix load (device evaluation) is 92 % of the time. Without the encoder the same
  timepoints take 40 % of the time, so the encoder costs about 60 % of every run although
  it sets none of the steps.
- Only trtol cuts timepoints, and it loosens exactly the error that the slices' sampled
  charge depends on.

## Before

The committed deck, one run at tt and 250 MS/s: 1249.9 s (20.8 minutes). Its log has no
solver counts.

| Figure | Value |
|---|---|
| dnl_max_lsb | 0.0667 |
| inl_max_lsb | 0.176 |
| codes_present | 16 |
| code_reversals | 0 |
| power_mw | 5.687 |

## Attempt 1: trtol=50

Predicted from the probe: iterations at about 55 % of the plain deck, so 690 to 810 s, with
the same figures.

Measured: 740.2 s, but the codes broke. DNL read 0.467 LSB, INL 0.525 LSB and there were
6 falling code steps (power 5.716 mW, 16 codes). Samples up to about 13 mV below a
threshold of the plain run came out above it, far beyond the 1 mV that the codes need.
The change was taken back.

## Attempt 2: trtol=20

Predicted: 75 % of the iterations of the plain deck, about 940 s, with the same figures.

Measured: the run stopped at 256 ns with 'timestep too small' at vrp (the ladder's top,
2 ohm and 50 pF) after 432 s, the same failure as `method=trap` in the probe. No figures.
The change was taken back.

## Attempt 3: trtol=12

Predicted: about 88 % of the iterations, about 1100 s, with the same figures, since trtol
shortens the steps only by its cube root.

Measured: 916.9 s (18113 timepoints, 3952 rejected, 73977 iterations) with every one of
the 128 codes equal to the run before. DNL 0.0667 LSB, 16 codes, no falling step and
5.684 mW are unchanged. INL read 0.203 LSB against 0.176 LSB, because the input recorded
at each sampling instant moved by 1.6 to 3.1 mV while the codes did not. That is within
the ramp's resolution of one count (0.13 LSB). The run came out faster than predicted,
which the spread of about 15 % between runs explains only in part, and it still takes
15.3 minutes.

It was not put in the bench. trtol=20 stopped at vrp at tt, and trtol=12 has been run
at tt only, so it must first run at every corner of the ramp before it can go in.

## Attempt 4: trtol=12 at two more corners

Predicted: the codes of the committed deck at ss_cold and ff_hot, and about 20 % less time
than the CI runs of those corners, as at tt.

Measured on the drawn slice (commit 1b21c4c with the option added), both corners at 250 and
350 MS/s side by side with up to ten other runs on the 8 cores: ss_cold 1349.8 s with DNL
0.101 LSB, INL 0.116 LSB, 16 codes and no falling step; ff_hot 1508.3 s with DNL 0.067 LSB,
INL 0.083 LSB, 16 codes and no falling step. The codes held, but under that load the runs
took as long as the plain deck did in CI (1396 to 1676 s), so the saving could not be shown.
The option stays out of the bench.

## Where this leaves the row

The best run that keeps the figures is attempt 3, at 916.9 s, and the committed deck takes
1076 to 1250 s depending on the load on the machine. The solver's options save time only by
taking fewer steps, and the codes need the steps that remain. The encoder costs about
60 % of every run and sets none of the steps (without it the deck would take about
500 s), so the candidates not tried yet are:
- a smaller synthesised encoder (fewer flip-flops and gates, each cell on transistors as
  now), since it costs in proportion to its transistor count and sets no timestep;
- a ramp run on a quieter machine, which moves the figure by about 15 % only.

The row `ramp_cpu_time` stays in `signoff/pending` with the best figure.

## Since the drawn slice

The extracted slice holds 121 MOS, one for each finger, against 18 device lines with
fingers on the schematic, so every run now evaluates about 3150 MOS and the encoder is about
40 % of them. In a one-slice deck (`slice_offset`, one 13 ns transient at ss_cold) the default solver was compared
with KLU, two copies of each running side by side: 4.7 and 4.8 s without
KLU, 5.4 and 6.6 s with it. An eight-slice deck of the model read 90.5 s without KLU and
79.7 s with it, with the same timepoints and iterations. Device evaluation takes over 90 % of
the time, so the solver is not the lever either.

The CI run of f341aff took 71 minutes (4286 s). One to six runs of `make crossings` shared
the machine for its first 46 minutes, and its six ramps took 1696 to 1998 s each.

The CI run of 621d133, with nothing else running, took 65 minutes (3925 s), and its six ramps
1379 to 1660 s each.

## Attempt 5: the encoder co-simulated in Icarus

The synthesised encoder's gate netlist runs in Icarus inside ngspice (d_cosim), with
bridges at half of dvdd, in place of its 1262 MOS. The analog circuit, the options and the
step limit stay as they are, and `set xtrtol=7` keeps trtol at its default.

Predicted, for one ramp at tt and 250 MS/s with little else on the machine:
- before (the committed deck): about 22,000 timepoints with about 5,000 rejected, 1100 to
  1250 s of analysis time;
- after: the same timepoints within 5 %, since the encoder sets none of the steps and its
  bridges switch only on eclk and the slices' decisions, and about 55 to 60 % of the time,
  600 to 750 s, since the encoder is about 40 % of the MOS evaluated at every step;
- the same 128 codes, so the same DNL, INL, code count and no falling step.

Measured with `signoff sim signoff/lofaz.toml adc_ramp --corner tt --at fsample=250e6`, the
before runs on commit 5cd3890 (the deck of ffdc1f1, the second with `rusage all` added) and
the after runs on the deck of d1ae06f (the first without `rusage all`, its record read again
by the reader of e136518). The machine was not quiet: other workers kept
the load between 6 and 7 on its 8 cores throughout, so both sides ran under the same load.
Each side ran twice, the second time with `rusage all` for the solver's counts.

| Run (tt, 250 MS/s) | Encoder | Timepoints | Rejected | Iterations | Analysis time | Wall |
|---|---|---|---|---|---|---|
| before, first | transistors | 17391 accepted | not printed | not printed | 1730.9 s | 1737.3 s |
| before, second | transistors | 23238 (17391 accepted) | 5847 | 91137 | 1873.6 s | 1880.0 s |
| after, first | Icarus | 17885 accepted | not printed | not printed | 1023.1 s | 1027.3 s |
| after, second | Icarus | 24234 (17885 accepted) | 6349 | 93127 | 1110.1 s | 1114.2 s |

The 128 codes are the same on both sides, and so are the figures: DNL 0.0755 LSB, INL 0.185
LSB, 16 codes and no falling step. vin at the sampling instants moved by at most 0.06 mV,
from the small change of load on eclk and the thermometer lines. The time came to 59 % of
the transistor encoder's, as predicted, with 4 % more timepoints. Matrix load still takes 92 % of the time (1021.6 of 1110.1 s).

The absolute times are about half again the prediction, because the machine was busy,
so every run still takes 70 to 92 % more than 10 minutes:

| Run (co-simulated, deck of d1ae06f) | Timepoints | Rejected | Analysis time | Figures |
|---|---|---|---|---|
| ss_cold, 250 MS/s | 21714 | 5495 | 1022.4 s | DNL 0.101, INL 0.159, 16 codes, no falling step |
| ff_hot, 250 MS/s | 24904 | 6139 | 1151.4 s | DNL 0.077, INL 0.154, 16 codes, no falling step |
| tt, 350 MS/s | 21939 | 5862 | 1096.0 s | DNL 0.101, INL 0.164, 16 codes, no falling step |
| ff_cold, 250 MS/s | 25983 | 6403 | 1129.0 s | DNL 0.067, INL 0.073, 16 codes, no falling step |
| ss_hot, 250 MS/s | 20811 | 5296 | 1006.7 s | DNL 0.093, INL 0.125, 16 codes, no falling step |

At 350 MS/s the transistor encoder (commit 5cd3890, same load) took 1605.8 s with 15844
accepted timepoints, and its 128 codes are the same as the co-simulated run's.

A last run at tt on commit c8d82e4, with the capture rows in place, took 1085.8 s with the
timepoints, codes and figures of the second run above.

## Attempt 6: trtol=12 on the co-simulated ramp

With the encoder in Icarus, `set xtrtol=12` in place of 7 sets trtol to 12, the loosest value
that kept every code in attempts 3 and 4 (trtol=20 stopped at vrp).

Predicted, at tt and 250 MS/s: about three quarters of the timepoints and of the time of
attempt 5 (attempt 3 saved 27 % on the transistor encoder), so 750 to 850 s under the same
load, with the 128 codes of attempt 5.

Measured at tt (deck of 8c722f1 with `set xtrtol=12`, same command and the same load as
attempt 5): 880.5 s of analysis time and 884.9 s of wall time, 18715 timepoints (14292
accepted, 4423 rejected) and 78077 iterations. That is 79 % of the time of attempt 5's
slower run and 86 % of its faster one, 77 % of its timepoints. The 128 codes are the same
as the transistor encoder's, and so are DNL (0.0755 LSB), the code count and the falling
steps. INL reads 0.185 LSB as before. The capture margins read 2.40 ns setup and 1.56 ns
hold, against 2.34 and 1.56 ns with trtol at 7.

At the other corners (same deck and load): ss_cold took 811.5 s (16510 timepoints, 3714
rejected) with the 128 codes of attempt 5 at ss_cold. ff_hot stopped at 448 ns of 545 ns
with 'timestep too small' at the isolbox diode of the first slice's wells
(xdut.xwells1.xwellin.xdpwdnw) after 788.8 s, and printed no figures. With the drawn slice's
wells in the ramp, trtol=12 is past what the ramp can take at ff_hot, so the bench keeps
`set xtrtol=7`.

## Where the co-simulated ramp stands

The co-simulated ramp takes 1007 to 1151 s in the eight runs above with other workers
loading the machine, against 1731 to 1874 s for the transistor encoder under the same load,
and keeps every code. trtol, the one option that cuts timepoints, cannot go past 7 at
ff_hot. The other levers left are small by the probes in "Where the time goes": the step
limit is not what sets the step (1 ns in place of 100 ps changed the timepoints by 2 %),
the saved vectors are already the 35 that the reader needs, and the 4 periods of settling
ahead of the 128 samples and the 2.5 after them are about 5 % of the run. On a quiet
machine, where the transistor encoder took 1076 to 1250 s, the co-simulated ramp should take
about 640 to 740 s, which has not been measured.

## Attempt 7: the fingers of each extracted MOS joined into one device

Magic writes every finger of the drawn slice as its own MOS (121 in a slice), and device
evaluation is over 90 % of every run. A short script joined the fingers that share gate,
body, length and source-drain pair into one device with `ng` fingers and summed w, ad, as,
pd and ps (59 devices a slice), and `extracted` in `signoff/lofaz.toml` pointed signoff at
it. The capacitors were left as Magic wrote them.

Predicted: the same operating point and figures, and about a third less time in every deck
that holds slices, since the slices are most of its MOS.

Measured with `signoff sim signoff/lofaz.toml slice_decision --corner ss_cold` (extracted
slice, one run each, the machine shared with three other workers): 12.6 s before and 9.4 s
after, with the same operating point to 0.2 uV. The figures moved, though: decision_ns
0.871 to 0.824 ns and a_alpha 1.26 to 1.45, and the same at reltol 1e-5, so the change is
not numerical. Joining only the preamp's, the latch's or the switches' fingers moved each
figure by part of that. PSP gives a device of four 2.5 um fingers as one `ng=4` device
30 % less gate overlap and fringe capacitance (cgsol 3.50 fF) than as four devices
(5.00 fF), in a one-device deck at tt. The joined netlist is therefore another circuit,
not the drawn slice, and the change was taken back.

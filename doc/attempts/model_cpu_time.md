# Attempts on the model's CPU time

A CI run holds 14 runs of the `model` bench (two mismatch samples at each of the five
corners, and the ladder fault's four reruns at ss_cold and ss_hot), and the plan gives them
50 CPU minutes, about 3.5 minutes a run. The design review of the second cut estimated 84
minutes. The model's block runs are fixed: 32 slices in four decks of eight with a
seven-step offset search, a far-end sample for the memory and a timed decision each, eight
ladder instances, the preamp's `.noise`, and fifteen slices on the ladder for the kick and
the held sine, followed by 10,000 trials.

The model runs one ngspice process at a time, so its CPU time is its wall time. Every
time below is from the run folders of `signoff sim signoff/lofaz.toml model --corner C`
(commit ffdc1f1 for the plain model), with other workers' runs sharing the machine.

## Where the time goes

| Part | tt, sample 2 | ss_cold, sample 2 |
|---|---|---|
| Bias point and one slice's operating point | 1 s | 1 s |
| Four decks of eight slices, 57 ns each | 285 s (61 to 79 s a deck) | 236 s (51 to 64 s a deck) |
| Eight ladders (operating point) and the preamp's `.noise` | under 1 s | under 1 s |
| Kick and held sine, first try (ladder runs' taps) | 97 s | 154 s, operating point failed |
| Kick and held sine, second try (ideal taps) | | 94 s |
| Trials and the sine | under 1 s | under 1 s |
| Whole run | 395 s | 496 s |

The slice decks are bound by the truncation error as the benches are: about 155 accepted
timepoints a 4 ns cycle, against 40 for the 100 ps step cap. Loading the kit's models takes
2 to 7 s of each of the nine ngspice processes.

At ss_cold the kick deck's first try spent 154 s failing to find an operating point before
the second try found one from the ideal taps. Its starting guesses put the outer plate of
every Cp (node xp) at the slice's tap, while p1 holds that plate at the input, 0.45 V, up to
0.37 V away.

## Attempt 1: the kick deck starts every Cp's outer plate at the input

Predicted: with xp guessed at the input's level, the operating point of the first try is
found at ss_cold, which saves the failed try (about 150 s, 30 % of that run) and leaves tt
as it was. Once found, the operating point is the same solution, so the kick and tracking
figures stay the same to a few digits.

The operating point alone of the plain model's ss_cold sample 2 kick deck, with only the xp
guesses changed, converged in 2.8 s of analysis (207 iterations), where the same deck had
failed after 150 s.

Measured with `signoff sim signoff/lofaz.toml model --corner ss_cold --samples 2`:

| | Sample 1 | Sample 2 |
|---|---|---|
| Kick deck, first try | found, 115 s | found, 94 s |
| Whole run, plain / attempt 1 | not run / 506 s | 496 s / 394 s |
| Yield, SNDR | 100 %, 23.6734 dB | 100 %, 23.7893 dB (plain: the same) |
| Kick error, min and max | -6.3475, 6.2403 mV | -6.16043, 6.45126 mV (plain: the same) |
| Track gain, lag | 0.90266, 28.679 degrees | 0.911284, 27.8016 degrees (plain: the same) |

Sample 2 equals the plain run in every figure that it prints. The planted ladder fault
(`tests/faults/ladder_segment_long.patch`, ss_cold, sample 2) then failed its first try
after 155 s and passed from the ideal taps (yield 0 %). The fault's deck with the plain
guesses found its operating point in 5.8 s. Either set of guesses misses at one of the two
decks, so the change saves nothing that we can show, and it was taken back.

Sample 1 also showed a second cost. One slice deck (group 3) failed its operating point
with KLU in 32 s, and its retry with the configuration's reltol and the sparse solver took
151 s, more than twice a deck.

## Attempt 2: a middle retry for the slice decks

Predicted: a retry with the sparse solver and gmin stepping at the deck's own reltol of
1e-3 finds the operating point of that deck, takes about as long as a plain deck with the
sparse solver (KLU saves about 12 % on an eight-slice deck), and gives the same offsets as
the slow retry, since both start from the same operating point.

Measured on the failing deck alone: KLU with gmin stepping at reltol 1e-3 failed after 31 s,
as the first try had. The sparse solver with gmin stepping at reltol 1e-3 ran in 84.0 s
(1979 accepted and 719 rejected timepoints), against 150.8 s for the slow retry, and its
eight offsets (-0.875, -1.625, 1.875, -1.625, -0.125, 3.875, 1.875 and 1.625 mV) equal the
slow retry's. The retry goes between the two in `model/slices.py`.

Measured with the whole model at ss_cold (`--samples 2`), with attempt 1's kick guesses still in
place, which found the kick's operating point on the first try in both samples:

| | Sample 1, slow retry | Sample 1, middle retry | Sample 2, first tries only |
|---|---|---|---|
| Group 3 | 32 s failed, 151 s retry | 34 s failed, 73 s retry | 69 s |
| Whole run | 506 s | 465 s | 418 s |
| Yield | 100 % | 100 % | 100 % (plain: the same) |
| SNDR | 23.6734 dB | 23.6868 dB | 23.7893 dB (plain: the same) |
| Offset sigma | 1.6689 mV | 1.6689 mV | 1.90182 mV (plain: the same) |
| Memory | -3.2206 % | -3.2044 % | -3.16036 % |
| Decision t0, tau | 0.2812 ns, 110.7 ps | 0.3106 ns, 105.8 ps | 0.3119 ns, 105.1 ps |

The offsets are the same, and the SNDR moves by 0.013 dB. The decision fit moves more,
because the slow retry timed the eight decisions of group 3 at reltol 1e-4 and the other 24
at 1e-3. With the middle retry all 32 are timed at the same reltol, and t0 and tau come
close to sample 2's, which needed no retry. Sample 2 equals the plain model in every figure.

## Levers that would move the figures

- One settle cycle fewer before the search (one of 14 cycles of every slice deck). In
  `slice_offset` the threshold moved by up to 0.75 mV between the second and third decision
  after an operating point, three search steps.
- The far-end sample moved into p2 of the last search cycle, as the later steps are, which
  drops one more cycle. The step would land before lclk of the last search decision, whose
  bit is 0.25 mV.
- Four sine samples in place of six in the kick deck (8 ns of 44.5 ns).
- A looser reltol or step cap. The decks already run at reltol 1e-3 with a 100 ps cap, and
  at reltol 1e-3 three of 32 offsets at ss_cold moved by up to 3.3 mV against 1e-4.

## Where this leaves the model

The planted ladder fault is still caught with the committed model (commit 9b09ba0): at
ss_cold, sample 1, the yield reads 0 % (SNDR 12.66 dB) in a run of 452 s, in which group 3
took the middle retry (39 s failed, 83 s retry) and the kick deck passed on its first try.

With the committed model, sample 1 at ss_hot took 332 s (yield 100 %, SNDR 24.599 dB, offset
sigma 2.007 mV) and sample 1 at ff_cold 391 s (yield 100 %, SNDR 24.879 dB, offset sigma
2.707 mV). Neither needed a retry, so neither run differs from the plain model.

A model run still takes 395 s at tt and 418 to 465 s at ss_cold with other runs sharing the
machine, so the 14 runs of a CI run come to about 90 to 100 CPU minutes against 50 in the
plan. The middle retry saves about 70 s in a run whose slice deck misses its first operating
point, and a kick deck that misses its first try still costs about 150 s. Four decks of
eight slices take two thirds of a run, each slice is the extracted one with its 121 MOS
(one for each finger), and device evaluation is over 90 % of every deck, so the remaining
levers are the ones above, each of which moves the figures.

## Attempt 3: 24 sine samples in the kick deck, the first left out of the fit

Since the bootstrap the kick deck samples a sine for the held sine's gain and lag as functions
of the level, and in the CI run of 8a4eb82 (clean clone, 8 cores) a model run took 17 to 30
minutes: the four slice decks 526 to 1119 s, the kick deck's transient 463 to 663 s (147 ns,
32 sine samples), and its operating point 8 to 15 s but 181 to 194 s at ss_cold and under the
ladder fault. That run's whole CI took 9667 s, and a landing run of the same design did not
finish within CI's 7200 s.

The first sine sample comes 3 ns after the sine and the step back to its centre start. In
four runs of that CI run (sample 1 at tt, ss_cold, ss_hot and ff_cold) it sat 1.6 to 8.8 mV
off a fit through the last 16 samples, where every other sample sat within 3.2 mV and most
within 1 mV, and the fit through all 32 left 0.28 to 1.40 mV rms in the ten model runs.
Refitted from the records of every model and agreement run (track.dat), with the sine's
samples numbered from 1:

| Sine samples fitted | Gain at 0.6 V, ss_cold sample 1, CI run / refit | Largest change of gain, of lag, over the range and the runs | Offset c, ss_cold sample 1 | Fit residual, rms, model runs |
|---|---|---|---|---|
| 1 to 16 (a 16-sample deck) | 0.9301 / 0.9318 | 0.0225, 2.15 degrees | 2.28 / 6.09 mV | 0.23 to 1.28 mV |
| 2 to 24 (a 24-sample deck, the first left out) | 0.9301 / 0.9273 | 0.0071, 0.31 degrees | 2.28 / 2.21 mV | 0.13 to 0.55 mV |

Sixteen samples see one slope at each level, and the offset and the lag move with that. The
deck now samples 24 cycles of the sine and fits the last 23, which see both slopes near the
peaks only.

Predicted: a transient of 115 ns in place of 147 ns, about 78 % of the kick deck's time, so
about 100 to 150 s less a run; the gain, lag and offset of the refit above for the same
corner and sample (ss_cold sample 1: gain 0.9273, lag 23.26 degrees, offset 2.21 mV, fit
0.55 mV; sample 2: 0.9258, 23.22 degrees, 2.37 mV, 0.47 mV); SNDR within a few hundredths of
a dB.

Measured with `signoff sim signoff/lofaz.toml model --corner ss_cold --samples 2` (the two
runs side by side, little else on the machine):

| | Sample 1, CI run of 8a4eb82 / attempt 3 | Sample 2, CI run / attempt 3 |
|---|---|---|
| Gain at 0.6 V | 0.9301 / 0.9273 | 0.9294 / 0.9258 |
| Lag at 0.6 V | 23.20 / 23.26 degrees | 23.19 / 23.22 degrees |
| Offset c | 2.28 / 2.21 mV | 2.42 / 2.37 mV |
| Fit residual, rms | 1.32 / 0.55 mV | 1.26 / 0.47 mV |
| Yield, SNDR | 100 %, 24.057 dB / 100 %, 24.071 dB | 100 %, 23.942 dB / 100 %, 23.977 dB |
| Kick deck's transient | 490 / 467 s | 546 / 454 s |
| Slice decks | 535 / 665 s | 689 / 754 s |

The held sine's figures are those of the refit. The transient took 5 and 17 % less time,
not the 22 % of its span: the two runs had different loads, and the slice decks, which did not
change, took 24 and 9 % longer in this run than in the CI run, so the machine's speed moved by more
than the saving. The span is what the change fixes; the time of a CI run tells the rest.

Measured in the CI run of b7fd275 against that of 8a4eb82 (clean clones, 8 cores, the ten
model runs of the rows):

| | CI run of 8a4eb82 | CI run of b7fd275 |
|---|---|---|
| Kick deck's transient, ten runs | 5755 s (463 to 663 s) | 4497 s (354 to 538 s), 78 % |
| Slice decks, ten runs | 6664 s | 6711 s |
| A model run | 16.8 to 29.7 minutes | 15.3 to 27.6 minutes |
| Yield | 100 % in all ten runs but 99.97 % at ff_hot sample 2 | the same |
| Near-Nyquist SNDR | 23.94 to 25.45 dB | 23.96 to 25.42 dB |
| Agreement, tt; ss_cold | 0.65 dB; 0.08 dB | 0.65 dB; 0.20 dB |

The transient took 78 % of its time, as its span predicted, while the slice decks, which did
not change, took what they took before. The agreement at tt gave the same 64 codes, and at
ss_cold the model's SNDR moved from 24.15 to 24.04 dB against 24.23 dB on transistors.

The ladder fault is now judged on the typical corner's yield (`model_yield_typical`), whose
pair of runs signoff reruns in one round on the fault's share of the cores, where the slow
corners' four runs took two: the faults took 1143 s in the CI run of b7fd275 against 41.7
minutes in that of 8a4eb82, and the fault read a yield of 0 % in both runs at tt.

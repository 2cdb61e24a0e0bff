# Attempts on the offset bench's CPU time

A CI run holds 60 runs of `slice_offset` (30 mismatch samples at ss_cold and at ss_hot, rows
`offset_sigma` and `offset_search_repeat`), and the plan gives them 25 CPU minutes, 25 s a
run. The design review of the second cut estimated about 70 s a run. The search itself is
fixed: eight halvings of +/-32 mV (0.25 mV), each input the third decision after its own
operating point, then the last two inputs again, then the gain to the latch input from
inputs 10 mV either side of the tap.

Every figure is from the extracted slice. The probes are copies of the deck that `signoff
sim` wrote for sample 1 at ss_cold on commit ffdc1f1, run by themselves with `rusage all`
added, and their times are ngspice's user CPU time. Other workers' runs shared the machine,
so a time is good to about 10 %.

## Where the time goes

The plain deck makes twelve transients of 13 ns (eight search steps, two repeats, two gain
inputs), each from its own operating point.

| Part | Sample 1 at ss_cold |
|---|---|
| Whole run | 60.7 s |
| Twelve operating points (gmin stepping) | 2.6 s |
| Twelve transients, 13608 timepoints and 4311 rejected | 57.8 s |
| Model load and parsing | under 1 s |

Device evaluation is 93 % of the run (56.1 s of matrix load). A transient costs about 4.8 s,
and the step is set by the truncation error around the clock edges, not by the 20 ps cap.

## Probes that moved the figure or saved nothing

Copies of the deck for sample 1 at ss_cold ran with one change each and printed every
decision of the search.

| Change | Offset | A alpha | CPU |
|---|---|---|---|
| none | 1.875 mV | 1.9866 | 54.8 s |
| step cap 50 ps | 1.875 mV | 1.9860 | 55.6 s |
| second decision after the operating point (9 ns), cap 20 ps | 1.125 mV | 1.9842 | 37.4 s |
| the same, cap 50 ps | 1.125 mV | 1.9840 | 43.6 s |
| the same, cap 100 ps | 1.125 mV | 1.9835 | 37.4 s |
| fourth decision (17 ns) | 1.625 mV | 1.9930 | 79.9 s |

- A larger step cap takes fewer accepted steps but rejects more, so it saves nothing.
- The threshold moves from decision to decision after the operating point. It reads
  1.125 mV at the second, 1.875 mV at the third and 1.625 mV at the fourth, so fewer cycles
  a step would move the figure, and every input stays the third decision.
- The 13 ns deck made the same eight decisions with a cap of 50 ps as with 20 ps, so the
  decision at 0.25 mV does not hang on the solver's step.

## Attempt 1: a bracket before the halvings, clock edge earlier, gain from the search

Predicted: the tap and then 4 mV on the side that the tap's decision names bracket the
threshold of nearly every sample (sigma 1.7 mV in the CI run of 621d133). The halvings at
16, 8 and 4 mV are then already decided, so eight search transients become six and the
offset is exactly the plain search's. The first fall of clk moves from 2 ns to 0.5 ns,
where nothing moves before it, which takes 1.5 ns off each transient. The gain would come
from a straight line through the preamp outputs of the search's own inputs, which drops
the two gain transients. About 8 x 11.5 / (12 x 13) of the time, 36 s, with the same offset
and repeat check and A alpha within 1 %.

Measured with `signoff sim signoff/lofaz.toml slice_offset --corner ss_cold --samples 2`
(the time is the command's user CPU time for both samples, halved):

| | Sample 1 | Sample 2 |
|---|---|---|
| Offset, plain / attempt 1 | 1.875 / 1.875 mV | 0.625 / 0.625 mV |
| Repeat failures | 0 / 0 | 0 / 0 |
| A alpha | 1.9866 / 1.8990 | 2.0473 / 1.9991 |
| Transients | 12 / 8 | 12 / 8 |
| CPU a run | 63 / 37 s | |

The offsets are unchanged, but A alpha fell by 2.3 and 4.4 %. The preamp output carries a
step of about 0.36 mV that follows the previous decision, and a line through inputs within
4 mV of the threshold, where the decisions alternate, weighs it five times more than the
20 mV of the plain gain inputs. The gain transients were put back.

## Attempt 2: bracket and earlier clock edge, gain inputs kept

Predicted: ten transients of 11.5 ns in place of twelve of 13 ns, about 74 % of the time
(45 s), with every figure unchanged.

Measured with `signoff sim signoff/lofaz.toml slice_offset --corner C --samples 2` on the
plain deck (a copy of commit ffdc1f1) and on attempt 2 (commit 9195e18). The times are the
command's user CPU time for both samples, halved, so they carry half of one extraction of
the slice (a few seconds).

| Corner | Sample | Offset, plain / attempt 2 | Repeat failures | A alpha, plain / attempt 2 | Transients | CPU a run, plain / attempt 2 |
|---|---|---|---|---|---|---|
| ss_cold | 1 | 1.875 / 1.875 mV | 0 / 0 | 1.98664 / 1.98664 | 12 / 10 | 63 / 44 s |
| ss_cold | 2 | 0.625 / 0.625 mV | 0 / 0 | 2.04727 / 2.04727 | 12 / 10 | |
| ss_hot | 1 | 1.625 / 1.625 mV | 0 / 0 | 2.22418 / 2.22418 | 12 / 10 | 55 / 45 s |
| ss_hot | 2 | 0.125 / 0.125 mV | 0 / 0 | 2.22773 / 2.22773 | 12 / 10 | |
| ff_cold | 1 | 1.875 mV (attempt 2 only) | 0 | 2.10089 | 10 | 73 s |
| ff_cold | 2 | 1.625 mV (attempt 2 only) | 0 | 2.07907 | 10 | |

Every figure is unchanged. The run is 31 % shorter at ss_cold and 18 % at ss_hot, where the
prediction was 26 %. ff_cold carries no offset row, and it ran only to show that the
operating points and the bracket hold there.

The same earlier clock edge saved nothing measurable in `ladder_kick` (CPU time of the short
slice benches, probe of the first fall of clk), so the saving here is the bracket's.

## Where this leaves the bench

The 60 runs of a CI run now come to about 30 x 44 + 30 x 45 s, 45 CPU minutes, against
about 59 minutes before and 25 in the plan. The rest of the time is the transients
themselves, and every lever left would move the figure:
- fewer cycles before the read decision, since the threshold moves by up to 0.75 mV
  between the second and fourth decision after an operating point;
- one transient for the whole search, which keeps the history of the previous inputs and
  decisions in every step, for the same reason;
- a looser reltol, which moved offsets by up to 3.3 mV in the model's decks;
- the gain from the search's own inputs (attempt 1), which moves A alpha by 2 to 4 %.

The bench stays over its budget by about 20 CPU minutes.

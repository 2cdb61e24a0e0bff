# Operating point of the model's slice run

## What the runs showed

The model's slice run first held all 32 slices in one deck, each with its own input and tap
source, with two clock generators and two bias blocks. At ss_cold its operating point failed
on both mismatch samples: gmin stepping, true gmin stepping and source stepping all failed,
with a singular matrix reported at the bias diode and the trouble at an isolbox diode. The
deck already had starting guesses on every input, tap and bias node, as the slice benches do
(`doc/failures/isolbox_operating_point.md`). `noopiter`, `gmin=1e-9`, `rshunt=1e9`, plain
reltol and the sparse solver in place of KLU failed in the same way.

We then started the transient from zero (`uic`), with every source ramping up over 0.5 ns
and the bias lines set by `.ic` (the kit's cap_cmim hides its capacitor behind 55 mohm, so
the `.ic` had to name the inner node `xbias.xcd.1` as well). That run went through at every
corner, but it did not reproduce the slices of an operating-point start: at tt on the same
mismatch draw the preamp's gain to the latch read 1.6 against 2.4 and the offsets' sigma
3.2 mV against 1.9 mV. One slice alone started both ways showed no difference beyond two
floating metal nets, so we did not find which node of the 32-slice deck stays off.

## Fix

The 32 slices run as four decks of eight, one after the other, each with one clock generator
(its phase lines loaded by seven more slices' gates) and one bias block, and each found from
an operating point. A deck of sixteen still failed on one mismatch sample at ss_cold, where
eight converged. Every slice node gets a starting guess from the operating point of one
slice alone at mid-range (`slice_point` in `model/blocks.py`), with the input and tap sides at
the slice's own tap. Each deck after the first draws its mismatch from its own seed, the
sample's seed plus a fixed offset, so no two decks repeat one draw; ngspice takes the first
seed it reads, so that option goes ahead of the header. The kick deck (ladder and fifteen
slices) gets the same guesses and runs with `noopiter` and without KLU, with which its
operating point failed at ss_cold. A slice deck whose run fails is run once more with the
configuration's reltol, the sparse solver and `noopiter`, because reltol=1e-3 with KLU
stopped a few runs with 'timestep too small' at an isolbox diode.

## Under the planted ladder fault

In the CI run of 60569ce the kick deck found no operating point in one of the four runs of
the planted fault `ladder_segment_long` (ss_cold, sample 1). Its tap guesses were the ideal
taps, about 70 mV from where the faulty ladder puts the taps next to its long segment. The
deck is now tried first with its tap guesses, and the input-side guesses of each slice, at
the mean taps of the model's own ladder instances, which run first. On the clean design at
ss_cold (sample 2) that start found no operating point where the ideal taps had, a few mV
away, so the deck is tried next from the ideal taps and last with KLU and Newton first.

## Retries that cost more than the run

Both retries above were slow. At ss_cold (sample 2) the kick deck's first try spent 154 s
before its operating point failed, and (sample 1) one slice deck's retry with the
configuration's reltol took 151 s where a deck takes about 65 s.

A slice deck now has a second try with the sparse solver and gmin stepping at the deck's own
reltol, which found the same eight offsets as the slow retry in 84 s. KLU with gmin
stepping failed there as the first try had, and the slow retry stays as the last one.

The kick deck's guesses put the outer plate of every Cp (xp) at the slice's tap, while p1
holds it at the input, up to 0.37 V away. With xp guessed at the input's level the clean
deck of sample 2 found its operating point in 2.8 s, but the deck of the planted ladder fault
at the same corner and sample then failed after 155 s, where the plain guesses found it in
5.8 s. The operating point with fifteen slices at ss_cold is found or missed a hair away
either way, so the guesses stay as they were, and a failed try still costs about 150 s of
gmin stepping, source stepping and a transient operating point.

In the CI run of 58fcc85, after the clock generator got its wire loads and new trim, the
kick deck of ss_cold sample 1 missed its operating point in all three tries (ladder taps,
ideal taps, KLU), so `model_yield` gave no value there. The same deck with every xp guessed
at the input's level found it. That guess is now a third try, after the two that keep the
tap's level and before KLU, so neither case above loses the try that worked for it.

## The input gates' bootstrap

With the bootstrap, each slice deck holds eight input lines (one bootstrap with the other
fourteen input gates on it, for each input), and the kick deck holds the macro's one. In p1,
where the decks start so that the feedback switches are closed, the line and the boost
capacitor's top plate float at the operating point, held only by leakage. At ss_cold (mismatch
sample 1, extracted slice) one slice deck found no operating point in any of its three tries,
and the one-slice point found a solution that drew 3.8 A from avdd, with the boost
capacitor's bottom plate at -0.48 V and an isolbox diode's current at -8e55 A, although the
same diode draws pA at that bias in a sweep. A 1 Gohm leak from each line to avdd got the slice
decks through and gave the one-slice point a plain solution (line at avdd, bottom plate at the
input), but the kick deck still failed, in both samples, from the ladder runs' taps and from
the ideal taps.

Each line is now held at avdd by a switch (10 ohm on, 1e12 ohm off) for the operating point,
and let go 0.3 ns into the run, well before the first sampling instant near 2.4 ns. The node
guesses put the boost capacitor's top plate at the supply and its bottom plate at the input.
With that, all eight slice decks of both ss_cold samples and both tt samples found their
operating point on the first try.

The kick deck's own operating point at ss_cold was still found or missed a hair away: a copy
with a second source for the hold in place of avdd found it, the deck itself did not, and
neither did a copy with the line's guesses 10 mV lower. `op` found it in every case, through
its transient ramp after gmin and source stepping failed (84 s at ss_cold sample 1, under
load). The kick deck therefore runs `op` first and starts its transient with every node's
guess at that point, without `noopiter`; the transient then needs no stepping. The earlier
tries stay behind it in case `op` fails.

## The ladder fault's rerun at ss_cold

In the CI run of aba53cc the rerun of `model_yield` under the planted long ladder segment
found no operating point for the kick deck at ss_cold sample 2 in any try: `op` from the
guesses went to NaN on every node in gmin stepping after 567 s, and the four transient decks
failed the same way, so the fault check had no value to judge and failed. The same deck with
no guesses and Newton first (no `noopiter`) found a plain point in 11 s (taps in order around
the long segment, 2 mA from avdd), and the transient from it ran through (by hand, through
`model.blocks.from_point`). On that CI run's normal decks the start without guesses found its
point in 10 to 16 s at tt, ss_cold, ff_cold and ff_hot, with every tap, plate, bootstrap and
preamp node within 0.1 mV of the guessed point but the SR latches' outputs and the pull-down's
two inner nodes, which nothing holds firmly in p1; at ss_hot it was still in its transient
ramp after 3.5 minutes, where the guesses took 9 to 16 s, and under the fault at ss_hot it
failed after 466 s where the guesses took 117 s. `op` therefore starts from the guesses and
falls back to the start without them. In the CI run of 8a4eb82 all four reruns under the
fault found their points from the guesses (14 to 192 s) and read a yield of 0 %. The fault is
now judged on the yield at tt (`model_yield_typical`), whose two runs rerun in one round.

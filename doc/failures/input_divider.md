# Gain from the slice input to the latch below budget

## What the runs showed

`slice_offset` at tt (schematic) read A alpha = 1.94 with Cp = Cn = 100 fF, where the
budget is 3 at the lowest-gain corner. The preamp's own loop gain was 3.8 to 5.5 over the
corners (`preamp_loop`), so the shortfall is in the divider alpha, about 0.5.

## Cause

The preamp input is larger than planned. The W20/L0.2 pair has about 35 fF of Cgs, and its
Cgd is multiplied by the gain in p2, which adds about 35 fF more. With the feedback
switch, its dummy and wiring, Cin is close to 100 fF.

## Fix so far

Cp and Cn are now 150 fF (10 x 10 um), which gives alpha near 0.6. With the wider
bottom-plate switches that followed (doc/failures/switch_weak_spot.md), `slice_offset` reads
A alpha of 2.18 to 2.36 at ss_cold and 2.41 to 2.48 at ss_hot over 30 mismatch samples
(schematic). That is still below the budget of 3. The
offset row holds (2.1 mV of sigma at both slow corners), but the margin to 5 mV rests on
the latch and the other terms staying small.

Next steps, not yet tried: a smaller pair at shorter length with the same current, which
trades gain for Cin, or a cascode that removes the Miller part where the headroom allows.

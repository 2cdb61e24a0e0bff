# p1b kicked vin and the taps at the sampling instant

## What the runs showed

With the drawn slice, every ladder tap was 15 to 21 mV off when p1e crossed half the supply
(`ladder_sample_error`, CI runs of fa7174c and 60569ce), and the code transitions of the ramp
at tt sat 16 to 22 mV above the ideal taps while `slice_offset` read about 0 mV. In the
ramp at tt, vin itself rose by 14 mV on average in the 200 ps before the p1e crossing and by
22 mV 30 ps after it.

## Cause

p1b was made from the p1e request through one inverter fewer than p1, so it crossed half the
supply only 81 ps (tt) and 55 ps (ff_cold) after p1e, and its edge on about 1 pF began before
the feedback pmos froze the top plates, 10 to 25 ps after the crossing. The input-side gates'
pmos then pulled charge through its gate capacitance into both bottom plates, the taps and
vin while Cn and Cp were still storing them.

## Fix

p1b is made from p1's own request (`xp1onn` takes `p1_on`), so it rises one stage after p1
falls, 164 ps after the p1e crossing at tt. The p1 request inverter went from inv_2 to
inv_4 to pull the p1e lead back under 150 ps at ss_cold (145 ps; 63 ps at ff_cold).

The error that Cn stores fell to 2.9 to 4.0 mV over the corners (`ladder_kick`, extracted
slice, `signoff sim` on the fix). In the ramp at tt (CI run of f341aff) vin now moves by
-0.8 mV on average in the 200 ps before the p1e crossing, and dips by 7 mV in the 30 ps after
it, when p1 falls. p2b still waits for p1b, so the reference gates' pmos closes
later, and the tap error 0.5 ns after p2 grew from 17.5 to 29.4 mV to 20.0 to 37.0 mV. Both
bottom plates see that error in p2 through identical gates, so it is common mode at the
preamp. `ladder_kick` and `slice_recovery` now go straight to gmin stepping for their
operating points, since Newton from the guesses failed at ss_cold with the new phases.

## Later: the lead's margin and the clock generator's wire loads

The generator's internal nets carried no estimated wire load. With 3 fF on each of its
sixteen internal nets the p1e lead read 158.8 ps at ss_cold against at most 150 ps, where
the design before this fix read 141.6 ps with the same loads (`signoff sim signoff/lofaz.toml
clkgen_timing` on a copy of 7c397d6 and of b43a68c), because p1's request now drives the
p1b chain as well. The wire loads, a bench on the real next stage and a new trim are in the
note "The p1e lead missed its row once the generator saw its own wires". p1b now rises
151 ps after the p1e crossing at tt.

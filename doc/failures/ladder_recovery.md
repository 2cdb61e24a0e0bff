# Taps recover at the pace of the switches, not of the ladder

## What the runs showed

`ladder_kick` at tt (schematic, 25 ohm segments, 15 slices) read a worst tap error of
56 mV 0.5 ns after p2 rises, where the budget is 1 mV. The taps dip by up to 60 mV when
every bottom plate moves from vin to its tap and recover with a time constant of about
0.2 ns.

## Cause

The charge for each Cp flows through its reference switch, so the taps are loaded for as
long as the switches take to settle. The ladder's own modes (40 to 70 ps) are not what
limits the recovery.

## Why it matters less than the figure says

Cn's bottom plate sits on the same tap through an identical switch during p2. A tap error
at the time of the decision moves both plates of the slice together, so it is common mode
to the preamp. What reaches the latch is the difference between the two bottom plates,
which keeps the sign of vin minus the tap.

## Status

The own row `ladder_tap_error` is unmet and listed in `signoff/pending`, with three attempts
on it in `doc/attempts/ladder_tap_error.md`. The error that Cn stores at the next sampling
instant has its own row, `ladder_sample_error`, with its attempts in
`doc/attempts/ladder_sample_error.md`. The ramp's DNL at tt is the figure that tells whether
the tap error reaches the codes.

# Bottom-plate switches stall in mid-range at ss_cold

## What the runs showed

The first input and reference switches were plain transmission gates, nmos 4 um and pmos
8 um at minimum length, with the pmos wells on avdd. At ss_cold (1.08 V, -40 C) their
on-resistance rose from 0.9 kohm at 0.35 V to 19 kohm at 0.55 V and fell back to 0.6 kohm
at 0.85 V (`design/switch_sweep.py`, row `input_plain`). At tt the peak was 1.1 kohm.

With 150 fF on the bottom plate that is a time constant of about 3 ns in the middle of the
range, longer than either phase. In `slice_decision` at ss_cold (schematic, tap at 0.6 V)
the bottom plates still carried the previous sample at the next sampling instant, so the
slice sampled +4.5 mV where the input was -7.8 mV and never toggled.

## Cause

Neither device conducts well near 0.55 V at the slow cold corner: the nmos has little
overdrive left with its source that high, and the pmos threshold carries about 0.5 V of
body effect because its well sits at avdd.

## Fix

- The pmos well of the input and reference switches is tied to the driven side (vin or
  the tap), which removes the body effect while the switch is on. The well of an open
  switch is then never forward biased against the capacitor side for longer than the
  first part of a phase.
- Both devices are twice as wide (nmos 8 um, pmos 16 um).

The worst on-resistance at ss_cold is now 2.7 kohm at 0.55 V, and 0.9 kohm at ss_hot
(`design/switch_sweep.py`, row `input`). The price is about twice the gate load on p1,
p1b, p2 and p2b, and more junction capacitance on vin.

The nmos of every bottom-plate gate later moved into an isolated p-well with its body on the
driven side as well, which brought the worst on-resistance at ss_cold to 1.6 kohm at 0.55 V
(`design/switch_sweep.py`, row `input`; the first cut's gate is row `first_cut`).

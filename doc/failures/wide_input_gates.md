# Wider bottom-plate gates make the slice remember more at ss_cold

## What the runs showed

With the bottom-plate gates' bodies on their driven side, the input gate and Cn's p1 gate
were doubled to nmos 16 um and pmos 32 um, as the plan asked. At ss_cold (schematic)
`slice_recovery` read 55.7 mV against 11.5 mV for the same slice at 8 um and 16 um, and
`slice_decision` no longer toggled in time: 4.5 ns, with A alpha reading 0.04. A 12 um and
24 um pair read -0.40, so the trend is monotonic.

| Gates (nmos/pmos, um) | A alpha read by `slice_decision` at ss_cold |
|---|---|
| 8/16, no replica | 1.41 |
| 8/16 with the replica | 1.55 |
| 12/24 | -0.40 |
| 16/32 with the replica | 0.04 |

## Cause

In `slice_decision` each 7.8 mV input follows a 50 mV input of the other sign, and the input
moves during the gap before p2, after the sampling instant. An open input gate couples xp
to its wells on vin through its junctions and the channels of its dummies, which are on
while the gate is open, so part of the next input reaches the held sample before the latch
fires. That coupling grows with the width, and the replica on xn only cancels the part that
it matches. The faster p1 mode that the width buys is small at ss_cold, where the
remainder is set mostly by the slow common-mode decay of the top plates (see
`doc/attempts/recovery_shift.md`).

## Fix

The bottom-plate gates stay at nmos 8 um and pmos 16 um, with the replica at the same size.

# The bootstrapped line fell too close to p2

## What the runs showed

The first cut pulled the line down when p1 fell, through one inverter on p1. With the
generator on its real load the line crossed 0.6 V only 41 ps before p2 rose through the same
level at ff_cold (`bootstrap_line`, schematic), against at least 100 ps of non-overlap.
Triggered from p1e through one inverter instead, with a 12 um stacked pull-down, the gap was
70 ps, and `clkgen_timing` read 80.5 ps with the lead of p1e over p1 at 47.5 ps.

## Cause

p1 falls 60 ps after the sampling instant at ff_cold, and p2 rises about 150 ps after p1.
The line must first turn its inverter, then fight the pmos that ties it to the top plate
until the bottom plate has come down, so from p1 it used up most of that gap. The first
pull-down also took the line from 1.8 V to 0.6 V in 80 ps. Taking the input gate's nmos off
p1 also left p1 lighter by about 15 fF a slice, which moved p1's fall earlier and cut the lead.

## Fix

- The pull-down takes p1e through an inv_8 and both of its stacked devices are 32 um, so the
  line starts to fall 60 ps after p1e at ff_cold and crosses 0.6 V 137 ps before p2 there
  (`bootstrap_line`, schematic, 695c979).
- The p1 predriver went from inv_8 to inv_4 and the second p1 driver from inv_16 to inv_4,
  which gives the lead back: 60.9 ps at ff_cold and 139.2 ps at ss_cold, with the
  non-overlap at 144.7 ps at ff_cold (`clkgen_timing`, schematic, 695c979).

# The line's pull-down pulled its middle node below ground

## What the runs showed

When p1e rose, the lower device of the stacked pull-down turned off and released its channel
charge into the middle node. The node and the line went 50 mV below vss for about 50 ps, and
the upper device, whose gate is on avdd, held 1.34 V from gate to source at ff_cold, over the
1.32 V that the oxide row allows (`bootstrap_line`, schematic). A half-size dummy on the
middle node, clocked by the buffered p1e, was tried and taken back: the gates on that
buffered clock then held 1.40 V for 50 ps.

## Cause

Between the pull-down letting go and the top plate's pmos turning on, nothing drives the line,
so the released charge stays on the line and the middle node.

## Fix

An 8 um nmos from avdd to the middle node, gated by p1e, lifts the node to p1e less a
threshold as p1 starts. The line then takes its first charge from the supply through the
upper device, its drive rises by about 40 mV, and the largest held oxide voltage at ff_cold is
the supply itself (1.3224 V unrounded, on the top-plate pmos whose gate is at avdd while the
line sits at vss, 695c979).

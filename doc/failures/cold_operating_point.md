# Operating point of the slice with its clock generator at ss_cold

## What the runs showed

At ss_cold the operating point of a slice bench with the clock generator failed. gmin and
source stepping failed and the transient operating point stopped with 'timestep too
small' at node ibias. The same bench found its operating point at tt and ss_hot, and the
slice with fixed phase levels found it at ss_cold.

## Fix

Every run takes the ngspice option `rshunt=1e12` (in `signoff/lofaz.toml`), which hangs
1 Tohm from every node to ground, so that every node has a DC path while the operating
point is solved. Which node needed it was not found. At 150 fF that is a time constant of 0.15 s, far longer than any
run, and well below the junction leakage of the switches.

In the first whole sign-off run, three of the 60 mismatch samples of `slice_offset` at
ss_cold still found no operating point, with the trouble at the bias diode. The benches
now give the diode and nbias a starting guess of 0.5 V with `.nodeset`, which the solver
uses only to start its iterations. Sample 7 at ss_cold then ran and read -1.875 mV.

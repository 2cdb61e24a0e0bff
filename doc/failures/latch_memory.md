# Latch leaned towards its previous decision

## What the runs showed

In the latch sweep (`design/strongarm_sweep.py`), a StrongARM latch whose outputs drove the
NAND SR latch directly decided inputs of 2 to 10 mV the wrong way after a decision of the
other sign.

## Cause

A NAND input's capacitance depends on the state that the SR latch holds, so the two
StrongARM outputs were loaded unequally, in a way that favoured the previous decision.

## Fix

A `sg13g2_buf_1` on each StrongARM output isolates it from the SR latch. It costs about
0.1 ns of decision time.

# Tail current 65 % above its ratio

## What the runs showed

The first bias diode was two separate W2/L1 devices and each tail a single W30/L1 device.
In the `preamp_loop` bench at tt the preamp drew 250 uA from a 20 uA reference instead of
150 uA, and its outputs sat 0.5 V below avdd instead of 0.3 V.

## Cause

The narrow diode devices and the wide tail do not have the same current per micron at the
same gate voltage, so the width ratio of 7.5 was not the current ratio.

## Fix

Both sides are drawn from the same 2 um finger: the diode has two fingers and each tail
fifteen (`ng`), so the ratio is set by finger count. The bench now reads a 0.30 V load drop
at tt and leaves 0.24 V across the tail at ss_cold.

# Attempts on the p1e lead with the generator on its real load

The rows `sampling_edge_lead_min` and `sampling_edge_lead_max` ask that p1e falls 50 to
150 ps before p1 at every corner, with `clock_nonoverlap` at 100 ps or more and a latch
window of 0.8 ns or more. Every figure below is from `signoff sim signoff/lofaz.toml
clkgen_timing --corner C` on the schematic, each trim in its own copy of the worktree.

## Starting point

The bench now drives the clocked gates of 15 slices (input, reference and feedback gates
with their dummies and bodies, channels at 0.6 V through the input's 50 ohm and each tap's
100 ohm), the 15 latches on lclk, the encoder's 21 clock pins on eclk and the top
netlist's line loads. The generator's sixteen internal nets carry 3 fF each. Before the
trim, on commit ffdc1f1 with these two changes:

| Figure | Fixed capacitors, no wire loads (ffdc1f1) | Real load, no wire loads | Real load and wire loads |
|---|---|---|---|
| lead at tt | 93.4 ps | 96.4 ps | not run |
| lead at ss_cold | 145.0 ps | not run | 160.1 ps |
| lead at ff_cold | 63.0 ps | not run | 71.2 ps |
| non-overlap at ff_cold | 136.3 ps | not run | 126.3 ps |
| latch window at ss_cold | 1.176 ns | not run | 1.170 ns |

The lead's ratio between ss_cold and ff_cold is about 2.25, so the lead fits the row with
equal margins only near 130 ps at ss_cold and 58 ps at ff_cold. The trim therefore aims at
about -25 ps at ss_cold and -12 ps at ff_cold.

## Trim 1: p1 predriver inv_8 to inv_16

The predriver `xp1a` drives two inv_16 at a fanout near 4, so a larger cell should bring
p1 down earlier. p2 waits for p1, so the gap from p1b to p2 shrinks by the same amount.

| Figure | Predicted | Measured |
|---|---|---|
| lead at ss_cold | 136 ps | 151.0 ps |
| lead at ff_cold | 60 ps | 66.3 ps |
| non-overlap at ff_cold | 115 ps | 103.5 ps |
| latch window at ss_cold | 1.15 ns | 1.196 ns |

The larger predriver loads the p1 request, which gives back most of the gain, and the
non-overlap came within 3.5 ps of its row. Rejected.

## Trim 2: p1e predriver inv_4 to inv_2

Slowing `xp1ea` moves p1e's fall later and leaves p1, p1b and p2 alone. The prediction was -12 ps
at ss_cold and -5 ps at ff_cold from the predriver's fanout going from 2 to 4.

| Figure | Predicted | Measured |
|---|---|---|
| lead at ss_cold | 148 ps | 120.1 ps |
| lead at ff_cold | 66 ps | 54.2 ps |
| non-overlap at ff_cold | 126 ps | 126.0 ps |
| latch window at ss_cold | 1.170 ns | 1.170 ns |

The stage is three times as sensitive as predicted (-40 ps and -17 ps). p1eb does not move,
so its rise now follows p1e's fall by 46 ps at ss_cold and 28 ps at ff_cold, against 86 ps
and 44 ps before. Both rows are met, with 4.2 ps to spare at ff_cold. Kept as the base of
trims 3 and 4.

## Trim 3: trim 2, and the p1eb predriver inv_4 to inv_8

A larger `xp1eba` should bring p1eb up earlier and pair it with p1e.

| Figure | Predicted | Measured |
|---|---|---|
| lead at ss_cold | 125 ps | 165.7 ps |
| lead at ff_cold | 56 ps | 72.9 ps |
| p1eb earlier, ss_cold and ff_cold | 20 and 8 ps | 2.4 and 2.8 ps |
| non-overlap at ff_cold | 128 ps | 126.1 ps |

The p1e request's nand, which drives `xp1eba` and the p1 request, is slow under load, so p1
fell 45.7 ps later at ss_cold and 18.8 ps later at ff_cold. Rejected.

## Trim 4: trim 2, and a p1b predriver of inv_4 and inv_2 in parallel

Trim 2 leaves the lead low in its row. The load on the p1 request is the finest lever, so
an inv_2 is added beside the inv_4 that makes p1_on_n. The prediction scales the 10.6 ps that
5.6 fF on p1_on gave at ss_cold when `xp1onn` went from inv_4 to inv_2 (p1b failure note).
A second variant ran, with a single inv_8 (11.2 fF) beside it.

| Figure | Predicted, inv_4 and inv_2 | Measured | Predicted, inv_8 | Measured |
|---|---|---|---|---|
| lead at ss_cold | 131 ps | 132.2 ps | 141 ps | 141.4 ps |
| lead at ff_cold | 58 ps | 59.7 ps | 62 ps | 64.0 ps |
| non-overlap at ff_cold | 130 ps | 133.0 ps | 134 ps | 137.8 ps |
| latch window at ss_cold | 1.18 ns | 1.173 ns | 1.18 ns | 1.176 ns |

The inv_4 and inv_2 pair puts the lead near the middle of its row at both ends and is the
design (commit 3098415).

## The design at every corner

Before is commit ffdc1f1 on the former bench (fixed capacitors, no wire loads). After is
trim 4 on the new bench with the wire loads. CPU is one `clkgen_timing` run as `/usr/bin/time`
counts it, signoff included, with other work on the machine.

| Corner | Lead before | Lead after | Non-overlap before | Non-overlap after | Latch window before | Latch window after | Complement skew after | Power after | CPU before | CPU after |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 93.4 ps | 86.4 ps | 217.7 ps | 207.6 ps | 1.418 ns | 1.408 ns | 70.3 ps | 1.80 mW | 7.4 s | 87.6 s |
| ss_cold | 145.0 ps | 132.2 ps | 359.6 ps | 331.7 ps | 1.176 ns | 1.173 ns | 115.2 ps | 1.39 mW | 8.5 s | 86.9 s |
| ss_hot | 142.2 ps | 132.0 ps | 359.5 ps | 335.2 ps | 1.094 ns | 1.090 ns | 108.2 ps | 1.40 mW | 9.6 s | 81.2 s |
| ff_cold | 63.0 ps | 59.7 ps | 136.3 ps | 133.0 ps | 1.619 ns | 1.610 ns | 46.6 ps | 2.28 mW | 9.0 s | 85.6 s |
| ff_hot | 65.9 ps | 64.0 ps | 145.8 ps | 143.2 ps | 1.549 ns | 1.539 ns | 48.1 ps | 2.31 mW | 9.2 s | 82.1 s |

The lead's minimum and maximum over the three measured periods differ by less than 0.3 ps.
The generator's power fell from 2.03 to 1.80 mW at tt, since the real gates switch less
charge than the fixed capacitors did. The 15 latches take about 55 s of each run: the same
deck without them took 35 s at tt (ngspice alone).

# The p1e lead missed its row once the generator saw its own wires

## What the runs showed

The clock generator's sixteen internal nets carried no estimated wire load, and its bench
loaded the phase lines with fixed capacitors (810, 990, 270, 390, 180 and 80 fF). With 3 fF
on each internal net the p1e lead read 158.8 ps at ss_cold against at most 150 ps. With the
bench driving the real next stage as well, it read 160.1 ps at ss_cold and 71.2 ps at
ff_cold (`clkgen_timing`, schematic).

## Cause

The trim of the lead had been made without wire loads, and the lead is the difference of
two chains of four and six stages, so every femtofarad on the longer chain lands in it.
The p1 request (`p1_on`) and the p1e request's nand (`p1e_on_n`) are the most sensitive
nets. 11 fF more on `p1e_on_n` moved p1 by 46 ps at ss_cold. The fixed capacitors also
hid any change of the gates they stood for, so the bench would have gone on passing after
one.

## Fix

- The generator's internal nets carry 3 fF each, about 15 um of Metal1 and Metal2 in a
  two-row placement, until the generator is drawn.
- `clkgen_timing` drives the clocked gates of 15 slices as switch instances with the slice's
  sizes, bodies and dummies, their channels at 0.6 V through the input's 50 ohm and each
  tap's 100 ohm, 15 latches on lclk, the encoder's clock pins on eclk and the top netlist's
  line loads.
- The p1e predriver went from inv_4 to inv_2, and the p1b predriver from one inv_4 to an
  inv_4 and an inv_2 in parallel (Attempts on the p1e lead with the generator on its real
  load, trim 4).

The lead now reads 132.2 ps at ss_cold and 59.7 ps at ff_cold, and the non-overlap 133.0 ps
at ff_cold.

## Note on the sampling instant

The rows take the lead at p1e's half-supply crossing. The feedback gate is a 1 um nmos on
p1e and a 6 um pmos on p1eb, and near the preamp's output level the pmos carries most of
its conduction, so p1eb's rise sets when the top plates freeze. p1eb crosses half the
supply 45 ps after p1e at ss_cold and 27 ps after it at ff_cold after this trim, against 86
and 44 ps before. The trim pairs the two edges better, and p1eb's own lead over p1 grows a
little, from 74 to 87 ps at ss_cold and from 27 to 33 ps at ff_cold.

## The slices on the new phases

The slice benches ran before (ffdc1f1) and after the change (943cf7f) with `signoff sim
signoff/lofaz.toml BENCH --corner C`, the slice extracted. These benches load the generator
with fixed capacitors for the other slices, so they show the new generator and not the new
load. The middle column has the wire loads without the trim.

| Bench and figure | Corner | Before | Wire loads only | After |
|---|---|---|---|---|
| `slice_decision`, decision_ns | ss_cold | 0.871 ns | not run | 0.876 ns |
| `slice_decision`, a_alpha | ss_cold | 1.262 | not run | 1.252 |
| `slice_decision`, decision_ns | ff_cold | 0.312 ns | not run | 0.313 ns |
| `slice_decision`, a_alpha | ff_cold | 2.061 | not run | 2.107 |
| `slice_recovery`, shift_mv | ss_cold | 12.21 mV | 12.94 mV | 13.18 mV |
| `slice_recovery`, shift_mv | ss_hot | 3.91 mV | not run | 4.15 mV |
| `slice_recovery`, shift_mv | ff_cold | 0.24 mV | not run | 0.24 mV |
| `ladder_kick`, tap_error_mv | tt | 23.71 mV | not run | 23.50 mV |
| `ladder_kick`, sample_error_mv | tt | 3.08 mV | not run | 2.89 mV |

The recovery shift at ss_cold, already over its row, grew by 0.98 mV. The wire loads give
0.73 mV of that and the trim one step of the search (0.24 mV). At ss_hot it grew by one
step. In the crossings run the shift with ss MOS and bcs passives at 1.08 V and -40 C went
from 7.32 to 7.81 mV.

## The slice load in the timing bench

Each of the bench's fifteen slice loads stands for its preamp with ideal parts: 151 fF
capacitors for Cp and Cn, 100 fF for the preamp's input, and the rppd loads with 77 and
73 uA sinks. The slice's own parts were tried instead (two cap_cmim units each for Cp and Cn,
`lofaz_preamp` on a `lofaz_bias` line, and the taps 10 mV below the input so that every latch
decides). At tt, ss_hot and ff_hot the lead read 86.2, 131.4 and 64.3 ps and the non-overlap
206.4, 333.5 and 142.4 ps, within 1 ps of the bench in use. At ss_cold and ff_cold the
operating point failed (transient operating point, timestep too small at the clock source's
buffer), also with the preamps' auto-zero level given as nodesets for every slice, so the
change was taken back and the ideal parts stay, listed in `signoff/pending`.

# Slice layout

The comparator slice is drawn by `layout/lofaz_slice.py`, which places the kit's device PCells
and standard cells with gdstk and draws every wire. `make layout` writes
`build/layout/lofaz_slice.gds`, and `make picture` redraws `doc/lofaz_slice_layout.png` from it.

![Slice layout](lofaz_slice_layout.png)

## Floorplan

The slice is 97.9 um wide and 25.5 um high, so fifteen slices stack in a column of 383 um. From
left to right it holds:

- the input gate and the replica, their nmos in an isolated p-well (isolbox w 8 um, l 10 um) and
  their pmos in one nwell, both on vin,
- the tap's three gates in the same arrangement on ref (isolbox w 8 um, l 14 um),
- the preamp tail, the input pair as one row of fingers (A A B B B B A A with a dummy at each
  end), and the feedback gates above it,
- the two rppd loads,
- the latch devices, with the input pair as A A B B B B A A so that both drains share their
  diffusions alike, and the row of standard cells along the top.

Cp and Cn are four cmim units in the order A B B A along one row. Their bottom plates (Metal5)
drop onto the xp and xn tracks, and their top plates (TopMetal1) join above and below the row.
A substrate tie row runs along the bottom edge. Each isolated p-well has a body tie 0.35 um from
each nmos, so Magic keeps the well as the nmos body and the match finds the bodies on vin and
ref. The isolboxes themselves are instanced one level up, in `lofaz_slice_wells`, as the design
review requires.

## Wiring

Every pin is lifted on its own Metal3 riser to a Metal4 track of its net. The tracks run over the
devices and are given out by the mean height of each net's pins. Device straps are on Metal2.

The main nmos of the input gate has its gate on its own net bst, the bootstrapped line, while its
dummy stays on p1b. Its gate strap goes up to a Metal4 track labelled bst in the same way as the
phase lines, at the usual track and riser spacing.

Asymmetric coupling onto the differential nets moved the threshold by more than the 7.8 mV of
the decision bench in the first extraction (p1eb onto gp, lclk onto the latch's inner nodes).
We therefore keep these rules:

- the nets gp, gn, dp, dn and the latch's on, op, xp, xn, sn and sp keep 0.9 um between their
  risers and those of any other net,
- dp and dn, and each pair of latch nodes, run on adjacent tracks of one length,
- each such track or pair has a vss shield on either side, tied to the vss track, with gp and
  gn one empty track inside their shields to keep their own capacitance down.

## Results

| Check | Result |
|---|---|
| DRC, kit deck | 0 errors |
| LVS, Magic and netgen | match, 14 ports |
| LU.b (own script) | 0 areas |
| Wide-metal spacing (own script) | 0 places |

| Corner | decision_time, extracted |
|---|---|
| tt | 0.500 ns |
| ss_cold | 4.618 ns, wrong decision |
| ss_hot | 4.618 ns, wrong decision |
| ff_cold | 0.324 ns |
| ff_hot | 0.371 ns |

These figures come from the whole sign-off run of `signoff/lofaz_slice.toml` on the slice with
the bst port, where `slice_decision` drives bst from the input line fixture and its bootstrap.
The run ended SIGNOFF FAIL on decision_time alone. At both ss corners the third decision, on
plus 7.8 mV, comes out wrong and the output toggles only one period later. The schematic slice
in the same deck at ss_cold gives 4.50 ns, so the drawn slice is not the cause. In that run the
line takes about 1.3 ns to rise in p1, and vin has not settled at the sampling instant. Magic finds
258 fF of wiring in all, 1.3 fF of it on bst. A alpha at tt reads 2.22 in `slice_decision`.

## Own rule script

`layout/rules.py` measures two rules on the GDS and prints both counts for the command bench
`layout_rules` of `signoff/lofaz_slice.toml`:

- LU.b: every part of an N+ area outside NWell and nBuLay lies within 20 um of a contacted p+
  substrate tie,
- wide-metal spacing: 0.22 um on Metal1 beside a line wider than 0.3 um, 0.24 um on Metal2 to
  Metal5 beside a line wider than 0.39 um, both over a common run above 1 um, 0.6 um where width
  and run pass 10 um, and 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um.

The script also reads the extracted netlist and stops unless the layout labels every port of the
slice, so its counts belong to the circuit being signed off. The wide part of a shape is what
survives an opening by the width. The run is the long side of
the overlap between the spacing halo of that part and another shape. The cases in
`tests/test_rules.py` place violations and clean layouts on both sides of each limit.

The planted fault `tests/faults/tie_row_short.patch` starts the substrate tie row at the latch.
It leaves the preamp and the feedback gates without a tie, which the script reports as 4 areas and
the kit's deck as LU.b errors.

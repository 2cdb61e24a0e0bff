# Attempts on the tap error after the p2 kick

The own row `ladder_tap_error` asks that every ladder tap is back within 1 mV of its share
of the ladder's end voltages 0.5 ns after p2 rises, with 15 slices and the input at either
end of the range. The bench is `ladder_kick` (schematic, 15 slices, 10 fF of wiring on each
tap). Each figure is the worst tap over the second sample (input at 0.35 V) and the fifth
(0.85 V).

| Corner | tt | ss_cold | ff_cold |
|---|---|---|---|
| First cut | 17.7 mV | 26.9 mV | 29.0 mV |
| Bodies on the driven side, replica gate, wells | 19.3 mV | 27.8 mV | 29.9 mV |
| Drawn slice, extracted (capacitance only) | 18.9 mV | 29.4 mV | 25.1 mV |
| Drawn slice, p1b from the p1 request | 23.7 mV | 37.0 mV | 27.8 mV |

## Mechanism

When p2 closes the reference gate, the bottom plate of Cp moves from vin to its tap. The tap
supplies the charge of Cp in series with the floating preamp input (about 60 fF) and of
everything else on the bottom plate (about 120 fF of gate junctions, overlaps and dummies),
up to 85 fC per slice for a 0.47 V step. With the input at one end, every slice draws in
the same direction, so the dip takes the shape of the ladder's slowest mode and is largest
on ref8 and ref9.

Waveforms at tt show the ladder itself is not the limit. At 0.5 ns the bottom plates of
the mid-range slices are still 4 to 5 mV from their taps, and that remainder decays with
a time constant that grows from about 0.1 ns to 0.25 ns as the gates approach their
weakest point in mid-range. The tap error is about the ladder's transfer resistance (up to
100 ohm) over the gate's resistance times the sum of those remainders, so a tap error of
1 mV needs the remainders about twenty times smaller at 0.5 ns.

Tap decoupling cannot do it (1 pF on each tap still leaves about 9 mV, and about 30 pF
a tap would be needed), so it is not counted as an attempt. The charge must come from
elsewhere before the reference gate closes.

## Attempt 1: coarse precharge in the gap before p2

Recorded in `ladder_tap_error_1.md`.

## Attempt 2: precharge from the phase requests

Recorded in `ladder_tap_error_2.md`.

## Attempt 3: bottom-plate gates without dummies

Recorded in `ladder_tap_error_3.md`.

## On the slice with its gate bodies on the driven side

The slice has since moved both bodies of every bottom-plate gate to the driven side, added
a never-closed replica gate on Cn's plate, and put the isolated p-wells on vin and the taps
(55 to 77 fF on each tap for each slice). The bench reads 19.3 mV at tt, 27.8 mV at
ss_cold and 29.9 mV at ff_cold there. Attempt 3 was run again on that slice, with the
replica gate also without its dummies so that it still matches the input gate:

| Figure | Without the change | Bottom-plate and replica gates without dummies |
|---|---|---|
| `ladder_tap_error` at tt | 19.3 mV | 13.7 mV |
| `ladder_tap_error` at ss_cold | 27.8 mV | 19.6 mV |
| `ladder_tap_error` at ff_cold | 29.9 mV | 27.9 mV |
| `ladder_sample_error` at tt | 13.6 mV | 14.6 mV |
| `ladder_sample_error` at ss_cold | 11.7 mV | 10.9 mV |
| `ladder_sample_error` at ff_cold | 17.7 mV | 19.3 mV |
| `slice_recovery` at ss_cold | 13.9 mV | 9.5 mV |
| `slice_recovery` at ss_hot | 3.9 mV | 3.2 mV |

The recovery shift improves because the dummies of the reference gates, which are on in p1,
were part of the bottom-plate capacitance in the p1 mode.

The change takes about 300 fF off each of p1 and p2 and about 150 fF off p1b and p2b, so
the phases move. In the `ladder_kick` deck, which carries the real gates, p1 falls sooner
after p1e: the lead goes from 129 to 101 ps at ss_cold and from 58.6 to 45.6 ps at ff_cold,
below the 50 ps row, and p1 falling to p2 rising shrinks from 178 to 137 ps at ff_cold
(both at half the supply). The clock generator must be trimmed again with it, and the
lumped loads of `clkgen_timing` lowered to match. Dropping the second inv_16 of the p1
driver is one such trim: the lead then reads 112 ps at ss_cold and 53.4 ps at ff_cold in the
same deck, p1 falling to p2 rising 147 ps at ff_cold, and the two rows 17.2 and 8.2 mV at
ss_cold, 26.5 and 14.7 mV at ff_cold.

The whole-circuit ramp at tt (`adc_ramp`, schematic, the slice of this section) gives the
other costs:

| Figure at tt | Without the change | Without dummies |
|---|---|---|
| Power at 250 MS/s | 5.71 mW | 5.38 mW |
| Power at 350 MS/s | 6.67 mW | 6.22 mW |
| Max DNL | 0.075 LSB | 0.067 LSB |
| Max INL | 0.126 LSB | 0.188 LSB |
| Non-overlap of the generated phases | 272 ps | 209 ps |
| Latch window at 250 and 350 MS/s | 1.38 and 0.809 ns | 1.44 and 0.873 ns |

Offset sigma and decision time were not run with the change.

## Where this leaves the row

The row is missed by 13 to 29 times. The best figure is 10.7 mV at tt on the first cut and
13.7 mV on today's slice, both with attempt 3, with 19.6 mV at ss_cold and 26.7 to 27.9 mV
at ff_cold. Two things
keep it there. The bottom plates still draw their last charge through the reference gates
at 0.5 ns, and at ff_cold the latch fires 0.38 ns after p2, so its kickback lands inside
the window. A precharge could take most of the charge off the fine ladder, but only with
0.4 to 0.6 ns ahead of p2, which the half period does not have at 250 MS/s without losing
the latch window. The row carries `out_of_reach` with these three attempts and stays in
`signoff/pending`.

Since then p1b is made from the p1 request, which takes the kick at the sampling instant off
the stored taps (`ladder_sample_error_4.md`). p2b waits for p1b, so the reference gates'
pmos closes later and this row now reads 20.0 to 37.0 mV over the corners. Both bottom
plates of a slice see the tap through identical gates in p2, so this error is common mode at
the preamp, and the threshold follows the tap as Cn stored it at the sampling instant.

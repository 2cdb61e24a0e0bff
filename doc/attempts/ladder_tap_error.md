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

A second ladder of 25 ohm segments (coarse taps cref1 to cref15) sits between the same
reference pins. Each slice gets a third bottom-plate gate (nmos 8 um, pmos 16 um, well on
the coarse tap) from its coarse tap to Cp's bottom plate, closed by a new phase pc. pc is
NOR3 of clk, p1 and p2 behind two small inverters, so it rises after p1 falls and falls
about 0.1 ns after p2 rises, and it stays low in the other half period.

Prediction. At tt p1 falls 0.27 ns before p2 rises, and pc rises about 0.07 ns after p1, so
the precharge has about 0.2 ns alone. The new gate adds about 40 fF to the bottom plate
(220 fF in all) and closes with about 0.5 kohm, so its time constant is about 0.11 ns and
e^-1.8, about 17 % of the step, is left when p2 rises. The coarse taps dip like the fine
ones today, about 60 mV at that moment. A far slice is then up to 0.17 x 470 + 60, about
140 mV, from its fine tap, and a mid-range one about 100 mV, against 250 to 470 mV today.
The fine ladder's charge falls to about 30 %, and so does its error: about 5 mV at tt and
9 mV at ff_cold, where the gap is shorter (187 ps). The row stays missed.

| Corner | Predicted | Measured |
|---|---|---|
| tt | 5 mV | 22.4 mV |
| ff_cold | 9 mV | 28.9 mV |

Measured. The precharge never ran ahead of p2. NOR3, its inverter and the driver of a line
as heavy as p2 put pc 0.34 ns behind p1 at tt, 0.07 ns after p2, because p2 is made from
the same falling p1 through one stage fewer. The coarse gate then ran beside the reference
gate for 0.28 ns and tied each fine tap to a coarse tap that dipped as far as it did, and
pc opening at 0.28 ns gave the bottom plates a second, smaller kick that the fine taps
still carried at 0.5 ns.

## Attempt 2: precharge from the phase requests

The same coarse ladder and gate, with pc made from the requests instead of the lines: NOR3
of clk, the p1 request and the p2 request. pc then starts about one stage after p1 falls
and ends about one stage after p2 rises, since both requests lead their lines by the same
two driver stages that pc has.

Prediction. At tt the gap from p1 falling to p2 rising is 0.27 ns, and pc is expected to
take about 0.1 ns of it, which leaves about 0.17 ns of precharge alone. With the 0.11 ns
time constant of attempt 1, e^-1.5, about 21 % of the step, is left when p2 rises, plus a
coarse dip of about 60 mV. A far slice is then about 0.21 x 470 + 60, 160 mV, from its
fine tap, and a mid-range one 0.21 x 250 + 60, 110 mV. The fine ladder's charge and error
fall to about 40 %: about 7 mV at tt and 11 mV at ff_cold. The row stays missed.

| Corner | Predicted | Measured |
|---|---|---|
| tt | 7 mV | 26.2 mV |
| ff_cold | 11 mV | 33.9 mV |

Measured. pc never switched. The p2 request rises one stage after p1 falls, not two stages
before p2, so NOR3 saw a window of about 0.1 ns and gave a runt pulse of 60 mV. The coarse
gate stayed open, with its dummies on, and the figure shows what about 50 fF more on each
bottom plate costs: 30 % more charge gave 48 % more error at tt, because the remainder at
0.5 ns sits on the slow tail of the decay.

Both attempts show that a precharge cannot run ahead of p2 with today's phases. pc and p2
are made from p1 falling through the same kind of driver chain, so any precharge phase
needs p2 to wait for it. Three time constants of the coarse gate and the coarse ladder's
own dip need 0.4 to 0.5 ns at tt, and about 0.6 ns at ss_cold. Taken from the compare phase,
that brings the latch window at ss_hot from 1.05 ns to below its 0.8 ns row. Kept lclk at
its time instead, the fine gate would close only 0.16 ns before the latch fires, and the
coarse ladder's error would reach the decision.

## Attempt 3: bottom-plate gates without dummies

The four gates on the bottom plates (input and reference gates of Cp and Cn) lose their
half-size dummies. Those dummies buy nothing here. Each of these gates opens while the
other bottom-plate gate is about to drive the plate, and the top plate then floats, so the
charge a gate leaves on its plate never reaches the stored charge. The feedback gates keep
their dummies, since they set the sampling instant.

Prediction. The capacitance that the tap charges was taken from the kit's models at 0.6 V
(ngspice, tt, one device at a time):

| On Cp's bottom plate in p2 | fF |
|---|---|
| Cp in series with the preamp input | 60 |
| Input gate, nmos and pmos drains (off) | 21 |
| Input gate dummies, both on in p2 | 30 |
| Reference gate, nmos drain, and its dummies' junctions and overlaps | 15 |
| Wiring | 4 |
| Total | 130 |

The pmos junctions whose well is the tap itself are left out, since their charge circulates
between the plate and the tap. Attempt 2 added about 51 fF and raised the error 1.48 times,
an exponent of ln 1.48 / ln 1.39, about 1.2. Taking away about 41 fF (130 to 89 fF) then
gives 0.685^1.2, about 0.64 of today's error: about 11 mV at tt and 19 mV at ff_cold. The
row stays missed.

| Corner | Predicted | Measured |
|---|---|---|
| tt | 11 mV | 10.7 mV |
| ff_cold | 19 mV | 26.7 mV |

Measured. At tt the prediction held (17.7 to 10.7 mV). At ff_cold the figure moved only
from 29.0 to 26.7 mV. There lclk rises 0.38 ns after p2, so the 0.5 ns point falls inside
the latch's kickback, and the bottom plates are within 3 to 5 mV of their taps already at
0.3 ns. What is left at ff_cold is that small remainder through gates of about half the tt
resistance, plus the kickback, and neither depends much on the dummies. Without the
reference gates' dummies p2 and p2b carry less load, so p2 rose 80 ps earlier at tt and
55 ps earlier at ff_cold, and lclk with it.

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

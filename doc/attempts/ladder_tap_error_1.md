# Attempt 1 on the tap error after the p2 kick: coarse precharge in the gap before p2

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

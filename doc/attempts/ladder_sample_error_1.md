# Attempt 1 on the tap error at the sampling instant: dummies on both sides of the feedback gates

The feedback gates get a second pair of half-size dummies (nmos 0.5 um, pmos 3 um), on the
preamp side and clocked in antiphase like the first pair.

Prediction. From the sizes and the kit's oxide (about 13 fF/um2) the main pmos leaves about
3 fC of channel charge and 2 fC of overlap coupling on the preamp side at ff_cold, and the
new pmos dummy takes up about 2.9 fC and 2 fC. The nmos parts are below 0.4 fC each, since
the nmos is nearly off at a common mode of 0.98 V. On paper the preamp side balances, but the
dummy takes its charge as p1e falls and the main pmos gives its charge as p1eb rises, 10 to
15 ps later, and the spike is read on its rising slope. We expect a third to a fifth of the
spike to remain: about 7 to 11 mV at ff_cold and 5 to 9 mV at tt. The 2 to 3.6 mV left from
p1 is not touched, so the row stays missed.

| Corner | Predicted | Measured |
|---|---|---|
| tt | 5 to 9 mV | 31.5 mV |
| ff_cold | 7 to 11 mV | 39.4 mV |

Measured. The spike grew. The preamp output now rose by 27 mV instead of 46 mV at ff_cold,
but the top plate rose by 43 mV as before, so the charge that lifts it is not the preamp
side's. The new dummies also loaded p1e, which fell 20 ps later and more slowly, and the
reading moved onto the spike's peak. The waveforms show the sequence instead: while p1eb
rises the main pmos is still on and lets its channel charge and overlap coupling onto the
joined top plate and preamp output, whose common mode has no path back but the 4.9 kohm
loads (about 1.5 ns), and the top-plate dummy takes its share only when p1e has fallen
below about 0.55 V, 20 to 30 ps later. The net charge is close to balanced, since the top
plate ends within 8 mV of where it started, but the tap carries the transient at the
sampling instant.

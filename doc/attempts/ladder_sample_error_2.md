# Attempt 2 on the tap error at the sampling instant: feedback gates at half size

The feedback gates go from nmos 1 um and pmos 6 um to 0.5 um and 3 um, with their dummies
halved as well.

Prediction. The transient comes from the main pmos's channel charge and overlap coupling,
so it scales with its width. At tt the tap on ref9 reads about -3.4 mV just before the edge
and +13.7 mV at the crossing, a spike share of about 17 mV, which halves to about 8.5 mV.
The gate's resistance doubles (about 3.6 kohm at ss_cold against the 3 kohm asked), so the
loop's part of the p1 mode, (R_L + R_fb)/(1 + A), grows by about 27 % and the residue
before the edge with it, to about -4.3 mV. The reading at the crossing is then about 4 to
7 mV at tt and 6 to 9 mV at ff_cold. The row stays missed.

| Corner | Predicted | Measured |
|---|---|---|
| tt | 4 to 7 mV | 3.1 mV |
| ff_cold | 6 to 9 mV | 4.9 mV |

Measured, and not a real gain. The waveforms at tt show the spike unchanged (19 to 21 mV
at its peak, against 18 to 22 mV before). p1e lost half its load, fell 20 ps earlier and
faster, and its crossing now lands where the tap passes through zero on its way up, 15 to
20 ps before the spike. The feedback gates are not what makes the spike.

What does make it is the input-side gate on Cn's plate. p1b starts to rise about 20 ps
before p1e crosses half the supply and is half way up about 75 ps before p1 is, because
the p1b chain starts from clk through one inverter and the p1 chain through two. Until p1
falls, p1b alone pulls charge through the 16 um pmos's gate capacitance into Cn's plate and
the tap, about 25 fF times its swing, and p1 adds a 28 mV bump from its own driver at the
same time. vin takes the same kick through the input gate. The pmos of the feedback gate
freezes the top plate only when p1eb reaches about 0.45 V, 15 ps after the p1e crossing at
tt, and by then ref9 is already 20 mV high in the slice of attempt 1's baseline.

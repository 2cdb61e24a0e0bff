# Attempt 3 on the tap error at the sampling instant: p1b made from the p1 request

The p1b chain starts from the p1 request (p1_on) instead of the p1e request, so p1b can
rise only after p1 has begun to fall, and both input-side gates open after the top plates
are frozen. p2b still waits for p1b, so the gap to the reference gates keeps its order.

Prediction. p1b's rise moves from about 20 ps before the p1e crossing to about 30 ps after
it, behind p1's fall. At the crossing the tap then carries what it holds just before the
edge (about -3.4 mV at tt) plus the dip of up to -6 mV that the p1e edge and p1's driver
bump make between 50 and 20 ps before the crossing. We expect 3 to 6 mV at tt and 3 to
7 mV at ff_cold, with the spike moved behind the freeze. The row stays missed, because the
residue of the p1 kick alone is above 1 mV.

| Corner | Predicted | Measured |
|---|---|---|
| tt | 3 to 6 mV | 2.7 mV |
| ff_cold | 3 to 7 mV | 2.3 mV |

Measured. The positive spike is gone. At tt the worst tap is within 0.9 mV from 10 to 30 ps
after the p1e crossing, where the feedback pmos freezes the top plates, and the kick of the
input gates now comes 50 ps after the crossing, negative and 25 mV deep, when the top plates
already float. The reading of 2.7 mV at the crossing itself is the tail of a dip of 6 mV
that the falling p1e makes 40 ps earlier, on top of the residue of the p1 kick.

It has costs. p2b waits for p1b, so the reference gates' pmos closes later and the tap
error 0.5 ns after p2 grows from 19.3 to 23.6 mV at tt and from 29.9 to 33.2 mV at ff_cold.
p1e lost a load and p1 gained one, so the p1e lead grows from 122 to 180 ps at ss_cold
(`clkgen_timing`, against at most 150 ps) and from 52.9 to 79.3 ps at ff_cold, and the
non-overlap at ff_cold falls from 173 to 140 ps. With the p1 request inverter at inv_4
instead of inv_2 the lead reads 145 ps at ss_cold and 63.0 ps at ff_cold, and the
non-overlap 136 ps.

With that trim the sampling-instant figure reads 4.6 mV at tt, 3.5 mV at ss_cold and
4.7 mV at ff_cold, and the 0.5 ns figure 23.5, 33.9 and 33.1 mV. p1 now falls earlier, and
its own negative kick starts closer to the crossing.

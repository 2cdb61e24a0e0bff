# Attempt 4 on the tap error at the sampling instant: attempt 3 on the drawn slice

Attempt 3 is taken up again on the extracted slice, with its trim: p1b is made from the p1
request (`xp1onn` takes `p1_on`), and the p1 request inverter is an inv_4, so that the p1e
lead stays within 150 ps at ss_cold.

Prediction. The trimmed run of attempt 3 read 4.6 mV at tt, 3.5 mV at ss_cold and 4.7 mV
at ff_cold on the schematic slice. The drawn slice adds about 20 % to the kick of the p1
edge, whose residue of 3 to 4 mV is what is left, so we expect 3.5 to 6 mV over the corners.
The row stays missed. The tap error 0.5 ns after p2 should grow by 3 to 5 mV, as in attempt
3, and the ramp's code transitions should come down to within a few mV of the ideal taps.

| Corner | Predicted | Measured |
|---|---|---|
| tt | 3.5 to 6 mV | 3.08 mV |
| ss_cold | 3.5 to 6 mV | 2.89 mV |
| ss_hot | 3.5 to 6 mV | 3.09 mV |
| ff_cold | 3.5 to 6 mV | 2.98 mV |
| ff_hot | 3.5 to 6 mV | 4.04 mV |

Measured with `signoff sim signoff/lofaz.toml ladder_kick` on commit 7a558d6 (extracted
slice). The operating point at ss_cold was found only once the bench went straight to gmin
stepping. The p1e lead reads 63.0 ps at ff_cold and 145.0 ps at ss_cold, and the non-overlap
136.3 ps at ff_cold (`clkgen_timing`, schematic).

The tap error 0.5 ns after p2 grew by more than predicted: 23.7, 37.0, 35.4, 27.8 and
20.0 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot, against 18.9, 29.4, 26.2, 25.1 and
17.5 mV before. p2b waits for p1b, so the reference gates' pmos closes later. Both bottom
plates see that error in p2, so it is common mode at the preamp.

The ramp shows the gain. The code transitions, each paired with vin at its sampling
instant, sat 15.8 to 21.9 mV above the ideal taps at tt in the CI run of 60569ce, and now
lie within -3.2 to +3.0 mV at tt, -5.0 to +4.9 mV at ss_cold and -3.2 to +3.8 mV at ff_cold
(`adc_ramp`, `signoff sim` on 7a558d6; one ramp step is 4.2 mV). The model's near-Nyquist
SNDR at ss_cold went from 23.44 to 23.82 dB to 23.67 to 23.79 dB, and its kick error from
-11.1 to +4.3 mV to -6.35 to +6.45 mV.

This is the best reading of the row, and the change stays in the design. The row stays
missed, since the residue of the p1 kick alone is above 1 mV.

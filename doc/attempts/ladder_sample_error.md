# Attempts on the tap error at the sampling instant

The own row `ladder_sample_error` asks that every ladder tap is within 1 mV of its share of
the ladder's end voltages when p1e falls through half the supply, the instant at which Cn
stores its tap. The bench is `ladder_kick` (schematic, 15 slices), at the sampling instants
that follow the second p2 (input at 0.35 V) and the fifth (0.85 V).

| Corner | tt | ss_cold | ff_cold |
|---|---|---|---|
| First cut | 26.0 mV | 20.3 mV | 32.9 mV |

## Mechanism

The p2 kick is long gone at the next sampling instant. What the taps carry there comes from
p1 and from the sampling edge itself. Waveforms of the first cut at tt and ff_cold
(schematic, 5 ps steps) split it as follows.

- Late in p1 every tap is 2 to 2.5 mV off (3.6 mV at ff_cold, 6.4 mV at the first sample
  after a full-scale step). This is what is left of the kick at the start of p1, when the
  feedback gates reconnect each Cn's top plate to its preamp and the charge flows through
  Cn and the closed input-side gate into the tap. It decays with the p1 mode, about 0.9 ns
  at tt.
- The sampling edge adds a spike of 30 to 40 mV, which peaks about 10 ps after p1e crosses
  half the supply and is gone 80 ps later. The feedback gates put a common-mode charge on
  both preamp inputs and outputs (gn and dn rise together by about 45 mV at ff_cold), Cn
  passes it to its bottom plate, and the bottom plate is still tied to its tap. vin jumps
  by the same amount through Cp.

The spike is what Cn stores, since the feedback gate's pmos turns off when p1eb is about
0.35 V below the preamp's common mode, near the same moment. The two sides store nearly the
same jump for slices in mid-range, but the taps near the ladder's ends move less than vin
(12 mV on ref1 against 39 mV on vin at ff_cold), so part of it is a threshold error that
depends on the slice.

The common-mode charge comes from the preamp side of the feedback gate. The half-size
dummies sit only on the top-plate side, where they balance the main pair's share. On the
preamp side the main pmos (6 um) releases about half of its channel charge and couples
p1eb's rise through its overlap, about 5 fC at ff_cold, with nothing to take it up. That
charge lifts the preamp output, and the top plate follows it until the pmos turns off.

## Attempt 1: dummies on both sides of the feedback gates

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

# Attempts on the tap error at the sampling instant

The own row `ladder_sample_error` asks that every ladder tap is within 1 mV of its share of
the ladder's end voltages when p1e falls through half the supply, the instant at which Cn
stores its tap. The bench is `ladder_kick` (schematic, 15 slices), at the sampling instants
that follow the second p2 (input at 0.35 V) and the fifth (0.85 V).

| Corner | tt | ss_cold | ff_cold |
|---|---|---|---|
| First cut | 26.0 mV | 20.3 mV | 32.9 mV |
| Bodies on the driven side, replica gate, wells | 13.6 mV | 11.7 mV | 17.7 mV |
| Drawn slice, extracted (capacitance only) | 16.7 mV | 16.5 mV | 20.7 mV |

Attempt 1 was made on the first cut, and attempts 2 and 3 on the slice with its gate bodies
on the driven side, where the isolated p-wells add 55 to 77 fF to every tap for each slice
and slow the spike described below.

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
  half the supply and is gone 80 ps later. The taps, vin, both bottom plates and both
  preamp inputs and outputs rise together (by about 45 mV at ff_cold) while each bottom
  plate is still tied to its tap or to vin.

The spike is what Cn stores, since the feedback gate's pmos turns off when p1eb is about
0.35 V below the preamp's common mode, near the same moment. The two sides store nearly the
same jump for slices in mid-range, but the taps near the ladder's ends move less than vin
(12 mV on ref1 against 39 mV on vin at ff_cold), so part of it is a threshold error that
depends on the slice.

Before attempt 1 we took the charge to come from the preamp side of the feedback gate. The
half-size dummies sit only on the top-plate side, where they balance the main pair's share.
On the preamp side the main pmos (6 um) releases about half of its channel charge and
couples p1eb's rise through its overlap, about 5 fC at ff_cold, with nothing to take it up.
Attempts 1 and 2 showed that this is not what makes the spike, and attempt 2 found the
source in the input-side gates.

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

## Attempt 2: feedback gates at half size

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

## Attempt 3: p1b made from the p1 request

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

## Where this leaves the row

The row is missed. The best reading is 2.7 mV at tt and 2.3 mV at ff_cold with attempt 3,
which fails the p1e lead at ss_cold, and 3.5 to 4.7 mV with its lead trimmed. The reading
at the crossing depends on where three kicks fall against it: the dip of the falling p1e,
the input-side gates' p1b and p1 edges, and the p1 kick's residue of 3 to 4 mV, which alone
is above the limit. Attempt 3 shows that the taps can be within 1 mV at the moment the
feedback pmos freezes the top plates, about 15 to 25 ps after the crossing, once no clock
edge of the input-side gates comes before it. The row carries `out_of_reach` with these
three attempts and stays in `signoff/pending`.

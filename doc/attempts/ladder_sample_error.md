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
| Drawn slice, p1b from the p1 request (attempt 4) | 3.1 mV | 2.9 mV | 3.0 mV |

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

Recorded in `ladder_sample_error_1.md`.

## Attempt 2: feedback gates at half size

Recorded in `ladder_sample_error_2.md`.

## Attempt 3: p1b made from the p1 request

Recorded in `ladder_sample_error_3.md`.

## Attempt 4: attempt 3 on the drawn slice

Recorded in `ladder_sample_error_4.md`. The trimmed change of attempt 3 is now in the design.

## Where this leaves the row

The row is missed. With p1b made from the p1 request (attempt 4, extracted slice) it reads
2.9 to 4.0 mV over the corners, against 15.4 to 20.7 mV before. What is left is the residue
of the p1 kick, 3 to 4 mV, and the dip of the falling p1e, both of which come before the
crossing. The taps are within 1 mV at the moment the feedback pmos freezes the top plates,
about 15 to 25 ps after the crossing, only where no other edge lands near it. The row
carries `out_of_reach` with attempts 1 to 3 and stays in `signoff/pending` with the best
figure.

# Attempts on the recovery shift

The own row `recovery_shift` asks that a slice threshold moves by no more than 3.1 mV
(0.1 LSB) when the three samples before it sat at the far end of the range. Attempts 1 to
3 used the first `slice_recovery` bench (schematic, seven slices on the second, seventh and
fourteenth taps, a search of +/-32 mV, so 32 mV meant that the stepped slice never left
its previous decision). From attempt 4 on, the bench steps ref1, ref8 and ref15 from the far
end of the range (0.469 V for ref1 and ref15, 0.25 V either way for ref8) through each
tap's own Thevenin resistance and searches +/-0.25 V in eleven halvings. Each figure is
the worst shift of the four stepped slices, from `signoff sim signoff/lofaz.toml
slice_recovery --corner C` on the schematic.

## Mechanism

In p2 the top plate of Cp moves by alpha times the distance from the previous sample to
the tap, up to about 0.19 V. When p1 starts, the loop pulls the top plate back and the
bottom plate is kicked by as much, and both must settle through the input switch, Cp, the
feedback switch and the preamp output in series. The waveform of a stepped slice on the
seventh tap at ss_cold showed that mode settling with a time constant near 0.75 ns, with
about 1.3 ns of p1 before the sampling instant. It still held 36 mV on the bottom plate
at the sampling instant.

## Attempt 1: wider bottom-plate switches, pmos wells on the driven side

Input and reference switches went from nmos 4 um and pmos 8 um (well on avdd) to 8 um and
16 um with the well on the driven side, which brought the mid-range on-resistance at
ss_cold from 19 kohm to 2.7 kohm. This is the design that stands.

| Corner | Worst shift |
|---|---|
| tt | 0.5 mV |
| ss_hot | 8.75 mV |
| ss_cold | 32 mV (search limit) |

## Attempt 2: input switch twice as wide again

The input switch and Cn's p1 switch went to nmos 16 um and pmos 32 um. The figures stayed
at 9.5 mV (ss_hot) and 33 mV (ss_cold), so the input switch alone does not set the mode.
The change was taken back, because it doubles the p1 load for no gain.

## Attempt 3: feedback switch four times stronger

The feedback switch went from nmos 1 um and pmos 6 um to 4 um and 12 um. The figures were
6.5 mV (ss_hot) and 31.75 mV (ss_cold). The change was taken back, because it adds to Cin
and so lowers alpha, for a gain that leaves the row unmet.

## Where the first cut left the row

The best figure is 6.5 mV at ss_hot from attempt 3, and at ss_cold no attempt moved the
stepped slice on the seventh tap off its previous decision. The series resistance of the
mode must come down by about three to reach 3.1 mV at ss_cold, or the excursion of the top
plate must be removed before p1. Candidates not yet tried are closing the feedback
switches after the latch has decided, before p1, and a shorter compare phase in favour of
p1. The row stays in `signoff/pending`, and the model's memory term, which would carry the
shift into the Nyquist SNDR, is not built yet.

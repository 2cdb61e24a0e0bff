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

Attempts 1 to 3 were recorded without a prediction beside their figures.

Input and reference switches went from nmos 4 um and pmos 8 um (well on avdd) to 8 um and
16 um with the well on the driven side, which brought the mid-range on-resistance at
ss_cold from 19 kohm to 2.7 kohm. Attempts 2 to 5 start from these sizes and wells.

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

## Attempt 4: isolated p-wells, doubled input gates, replica, restore switches

Every bottom-plate gate got its nmos in an isolated p-well with the body on the driven
side, as its pmos well already was. The input gate and Cn's p1 gate went to nmos 16 um and
pmos 32 um, a never-closed replica of the input gate went from xn to vin, and each side got
a 0.5 um and 1 um restore gate from drain to top plate, closed by XOR of the latch's
buffered outputs. The p1 and p1b drivers were doubled to keep the p1e lead.

| | ss_cold | ss_hot |
|---|---|---|
| Predicted (the plan's probe table: 10.5 mV for the first three changes, less with the restore) | about 5 mV | about 2 mV |
| Measured | 55.7 mV | not run (operating point failed, `doc/failures/isolbox_operating_point.md`) |

`slice_decision` at ss_cold no longer toggled in time (4.5 ns, A alpha read 0.04). We
then probed the restore on single transients at ss_cold (the stepped ref8 slice of the
bench, input at the tap), reading the difference of the charges stored on Cp and Cn at the
sampling instant: 19.4 mV with no restore, 19.1, 16.4 and 14.2 mV with drain restore gates
of 0.5/1, 2/8 and 4/16 um, and 19.5 and 19.3 mV with a gate between the two top plates of
1/2 and 4/16 um. The restore buys little, and `doc/failures/wide_input_gates.md` shows that
the doubled gates cost more than they gave.

## Attempt 5: isolated p-wells and replica at the first cut's size, no restore

The gates went back to nmos 8 um and pmos 16 um with both bodies on the driven side (1.6
kohm at 0.55 V at ss_cold against 2.7 kohm, `design/switch_sweep.py`), the replica at the
same size, and the restore gates and their XOR were removed.

| | ss_cold | ss_hot |
|---|---|---|
| Predicted (probe table, isolated p-well alone; linear mode at ss_hot) | 21 mV | 7.5 mV |
| Measured | 13.9 mV | 3.9 mV |

The ss_hot prediction scales the first cut's 8.75 mV by the linear mode
tau = Cp (R_in + Z) + C_xp R_in + Cin Z with Z = (R_L + R_fb)/(1 + A), which falls from
0.58 to 0.54 ns with R_in at 0.6 V going from 0.78 to 0.64 kohm. The slice on ref8 stepped
up from 0.35 V, split at the sampling instant of one transient at ss_cold (input at the
tap, against the still slice), holds 8.9 mV: the lag of xp behind vin gives 8.1 mV, the
tap side 2.5 mV of the opposite sign, and the top plates 3.0 mV. Its top plates still sit
29 mV above the still slice's in common mode and fall at about 60 mV/ns, which drags both
bottom plates through their gates.

This is the design that stands. On the drawn slice, extracted, the CI runs of commits
f17e822 and fa7174c read 11.2 mV at ss_cold, 3.9 mV at ss_hot and at most 0.49 mV at tt, ff_cold and ff_hot.

## Where this leaves the row

The best figures are 11.2 mV at ss_cold and 3.9 mV at ss_hot (extracted slice, CI run of
fa7174c). What is left at ss_cold is
set by the common mode of the top plates. In p2 only Cp's bottom plate moves, so half of
the top plate's excursion is common mode, and in p1 the loop can return it only through
the feedback gates and the preamp loads, which have no gain for common mode:
tau_cm = (R_L + R_fb)(Cp + Cin), about 6.8 kohm times 250 fF, or 1.7 ns, against the 1.6 ns
read from the waveform and 1.42 ns from p1 rising to p1e falling at ss_cold (`clkgen_timing`). A restore through the preamp's own
loads meets the same time constant, which is why attempt 4's restore bought little, and
the 0.3 ns of dead time that the clock generator could give p1 would cut the remainder by
about a sixth. The next candidate is a restore of both top plates to a low-impedance copy
of the auto-zero level once the latch has decided, fed by one shared replica of the preamp
half-circuit. It adds a bias line and a block, so it needs the plan's review first. The row
stays in `signoff/pending`.

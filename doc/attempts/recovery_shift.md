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

## Attempt 6: bootstrapped input gates

The nmos of each input gate takes the line of `lofaz_bootstrap` (its first cut) in place of
p1, and its pmos stays on p1b. Each of the bench's seven inputs has its own bootstrap,
loaded by the other fourteen input gates' nmos and their Cp as in the macro (the bench
fixture of the input line), and p1 carries about 15 fF less for each slice that its
capacitor stands for. The bench now also prints the split of each stepped slice's shift at
the found thresholds, each part against the matching still slice and referred to the slice
input, the top plates through alpha. The figures come from `signoff sim
signoff/lofaz.toml slice_recovery --corner C --schematic` on commit 0999567. They are
schematic runs, since the drawn slice has no bst port yet.

The design review (G1) expected the xp part of the ref8 slice to fall from 8.1 mV to about
1 mV at ss_cold, with the tap side (2.5 mV of the opposite sign) and the top plates
(3.0 mV) left about as they were.

| Corner | Stepped slice | Shift | xp lagging vin | Tap side | Top plates | Sum of parts |
|---|---|---|---|---|---|---|
| ss_cold | ref1 from 0.85 V | -97.17 mV | -7.84 mV | -1.22 mV | -90.58 mV | -99.65 mV |
| ss_cold | ref8 from 0.35 V | 27.34 mV | 5.00 mV | 1.90 mV | 19.03 mV | 25.93 mV |
| ss_cold | ref8 from 0.85 V | -47.85 mV | -13.33 mV | -1.25 mV | -28.94 mV | -43.52 mV |
| ss_cold | ref15 from 0.35 V | 48.34 mV | 24.87 mV | 0.87 mV | 25.20 mV | 50.94 mV |
| ss_hot | ref1 from 0.85 V | -59.81 mV | -5.61 mV | -0.52 mV | -54.85 mV | -60.97 mV |
| ss_hot | ref8 from 0.35 V | 16.36 mV | 2.73 mV | 0.24 mV | 13.89 mV | 16.86 mV |
| ss_hot | ref8 from 0.85 V | -27.10 mV | -7.17 mV | -0.46 mV | -20.15 mV | -27.78 mV |
| ss_hot | ref15 from 0.35 V | 40.28 mV | 13.13 mV | 0.67 mV | 28.34 mV | 42.14 mV |
| tt | ref1 from 0.85 V | -1.95 mV | -0.54 mV | 0.20 mV | -1.75 mV | -2.08 mV |
| tt | ref8 from 0.35 V | 0.24 mV | 0.19 mV | -0.33 mV | 0.34 mV | 0.20 mV |
| tt | ref8 from 0.85 V | -0.73 mV | -0.28 mV | 0.31 mV | -0.96 mV | -0.93 mV |
| tt | ref15 from 0.35 V | 0.49 mV | 0.30 mV | -0.45 mV | 0.62 mV | 0.48 mV |

alpha read 0.635 at ss_cold, 0.675 at ss_hot and 0.630 at tt.

| Worst shift | ss_cold | ss_hot | tt |
|---|---|---|---|
| Before, attempt 5 design (CI runs of 58fcc85 and 4040170, extracted; tt on the schematic of 5c57f33) | 13.2 mV | 4.15 mV | 0.49 mV |
| Measured | 97.17 mV | 59.81 mV | 1.95 mV |

| ref8 from 0.35 V at ss_cold | Predicted | Measured |
|---|---|---|
| xp lagging vin | about 1 mV | 5.00 mV |
| Tap side | about -2.5 mV | 1.90 mV |
| Top plates | about 3.0 mV | 19.03 mV |
| Sum of parts | about 1.5 mV | 25.93 mV |
| Shift | | 27.34 mV |

The shift grew at every corner, and the top plates carry most of it. A transient at the
ss_cold thresholds, with the line saved, shows why. When p1 starts, the boost capacitor's
bottom plate is let go at the same edge that joins its top plate to the line, while the
device from vin to that bottom plate still has the low line on its gate. The bottom plate
falls to -0.45 V, and the line then climbs only as fast as that device drags the bottom
plate back to vin. It reaches vin plus 0.5 V, where the 8 um nmos starts to conduct, 0.70,
1.01 and 1.27 ns after p1 rises on the lines of the stepped ref1, ref8 and ref15 slices,
out of 1.50 ns of p1, and it is 0.81, 0.75 and 0.64 V above vin at the sampling instant.
At tt the same start takes 0.44 ns of 1.66 ns (`slice_decision`). Until then the input gate
of a low or mid-range input is off, so the loop pulls the top plates back by moving xp and
not the stored charge. When the gate opens, xp is pulled back to vin and drags the top
plate with it, with too little of p1 left. The still slices lose the same time, but their
top plates have no excursion to return.

The fixture adds a memory of its own. It holds the other fourteen bottom plates at the
previous input through p2, whereas in the macro they sit on their taps, and with the slow
line the charge they return kicked the stepped ref1 input to 0.362 V against its source's
0.284 V. The bench's p1e also carries seven bootstraps where the macro has one, which
delays the sampling instant by roughly 40 ps at ss_cold. Two diagnostic copies of the
ss_cold deck, kept out of the project, separate the two causes. In the second, p1 is about
50 ps shorter, since the bootstraps' load on p1e goes with them.

| ss_cold, diagnostic copy | Worst shift | ref1 | ref8 up | ref8 down | ref15 |
|---|---|---|---|---|---|
| The fixture's fourteen plates on 0.6 V in p2 | 70.07 mV | -70.07 mV | 12.94 mV | -15.14 mV | 5.13 mV |
| The same, and an ideal line at vin plus 0.83 of the supply while p1e is high | 1.71 mV | -1.71 mV | -0.98 mV | 0.49 mV | 0.73 mV |

With the ideal line, the ref8 shifts split into an xp part of 1.36 and -1.42 mV and a tap
side of -3.22 and 3.19 mV, which is close to what the review expected.

## Where the bootstrap's first cut leaves the row

The row is missed by more than before, at 97.17 mV at ss_cold and 59.81 mV at ss_hot, and
it now reads 1.95 mV at tt. The split points at the start of the line in p1, not at the
slice. The next lever is to bring the line up within about 0.1 ns of p1, as the block's own
sizing assumes. The boost capacitor's bottom plate could be held at vss until the line has
taken the capacitor's charge, or taken to vin by a clocked device, so that the device whose
gate is the line starts fully on. After that, the ideal-line copy says the tap side is the
largest part, and the asymmetry between the bootstrapped input gate and Cn's plain p1 gate
would be the next thing to measure. The fixture should also put the fourteen other bottom
plates on a tap level in p2, as the macro does, before any figure of this bench is
compared with the row. The row stays in `signoff/pending`.

## Attempt 7: the bottom plate's reset and the line's pull-down sequenced on p1e

Predicted from the ideal-line copy of attempt 6: with the line up within about 0.1 ns of p1,
the worst shift at ss_cold would come near that copy's 1.71 mV.

The block changed in commits 1600261 to a536f29: the bottom plate is held at vss until the
line takes its first charge and then let go as p1e rises (a nor of p1e and its buffered
copy), the pull-down's middle node is lifted from avdd as p1 starts, the pull-down follows
p1e through an inverter, the switch to vin is 32 um, and the bench fixture keeps only the
fourteen other input gates' nmos on the line, with their far side open (the fourteen Cp kept
the previous input, `doc/failures/bootstrap_fixture_kick.md`). The seven bootstraps of the
bench sat on p1e itself, with its capacitor for the other slices removed. `signoff sim
signoff/lofaz.toml slice_recovery --corner C` on a536f29, extracted slice:

| Worst shift | ss_cold | ss_hot | tt |
|---|---|---|---|
| Predicted | about 1.7 mV | | |
| Measured | 16.36 mV (ref1 from 0.85 V; top plates -16.9 mV) | 12.7 mV (ref1) | 0.49 mV |

The ref8 shifts fell to +-3.17 mV at ss_cold, with an xp part of 0.3 mV, so the middle of the
range got what the review expected. The low end did not: the line still reached vin plus
0.5 V 0.44 to 0.71 ns after p1e rose at ss_cold.

## Attempt 8: the line starts from the p1e request

Predicted for the first run: nothing beyond the direction, a line that starts earlier by the
request's lead over p1e, 58 ps at ff_cold to 132 ps at ss_cold (`clkgen_timing`); no figure
of the shift was written down. That run is therefore shown as a measurement only. Its
fixture was then found wrong, and the run that counts for this attempt, with the mended
fixture, has its figure predicted below beside the measurement.

The clock generator exports the complement of its p1e request, p1r_n, and the line's
pull-down becomes a stack of three, the lowest on p1r_n, so the pull-down lets go before p1e
rises (fe9d1b5). `signoff sim ... slice_recovery` on fe9d1b5, extracted slice, with the
bench's seven bootstraps still on the generator's p1e and p1r_n:

| Worst shift | ss_cold | ss_hot |
|---|---|---|
| Measured | 15.87 mV (ref1 from 0.85 V; xp -1.53, tap side 0.59, top plates -16.40 mV) | 11.96 mV (ref1; top plates -12.57 mV) |

The last transient of the ss_cold run, rerun by hand with the lines saved, showed p1r_n
falling over 1.2 ns: it carried seven bootstraps' pull-downs where the macro's generator
drives one (`doc/failures/bootstrap_fixture_kick.md`, second part). The fixture was mended:
the first bootstrap takes p1e and p1r_n from the generator and the other six copies of them
through ideal sources, and p1e carries 180 fF for the other eight slices again. In the same
hand-run transient the line then reached vin plus 0.5 V 0.42 ns after p1e rose, against 0.62 ns, and the
stepped ref1 slice's top-plate difference against its still slice at the sampling instant
was -4.6 mV, which through alpha of 0.585 and an xp part of about -1.5 mV predicted about
-9 mV for the ref1 shift. `signoff sim ... slice_recovery --corner C` with the mended fixture,
extracted slice, design of fe9d1b5:

| ss_cold | Shift | xp lagging vin | Tap side | Top plates | Sum of parts |
|---|---|---|---|---|---|
| ref1 from 0.85 V | -7.57 mV | -0.85 mV | 0.98 mV | -8.18 mV | -8.06 mV |
| ref8 from 0.35 V | 2.44 mV | 0.49 mV | -1.89 mV | 3.66 mV | 2.26 mV |
| ref8 from 0.85 V | -2.44 mV | -0.43 mV | 1.67 mV | -3.56 mV | -2.32 mV |
| ref15 from 0.35 V | -0.24 mV | 0.43 mV | -0.84 mV | 0.18 mV | -0.23 mV |

| ss_hot | Shift | xp lagging vin | Tap side | Top plates | Sum of parts |
|---|---|---|---|---|---|
| ref1 from 0.85 V | -6.35 mV | -0.81 mV | 0.85 mV | -6.77 mV | -6.73 mV |
| ref8 from 0.35 V | 0.73 mV | 0.39 mV | -1.30 mV | 1.74 mV | 0.83 mV |
| ref8 from 0.85 V | -1.22 mV | -0.34 mV | 1.14 mV | -2.10 mV | -1.30 mV |
| ref15 from 0.35 V | 0.49 mV | 0.45 mV | -0.85 mV | 0.97 mV | 0.58 mV |

alpha read 0.590 at ss_cold and 0.625 at ss_hot. Predicted -9 mV for ref1 at ss_cold,
measured -7.57 mV.

In the hand-run transient the low input's bottom plate xp floats up from 0.39 to 0.53 V in
the first 0.45 ns of p1, while the loop restores the top plate and the input gate is still
off; when the line opens the gate, xp is pulled back to vin and drags the top-plate
difference to about -60 mV, which decays with about 0.27 ns to the sampling instant. The
old nmos on p1 had 0.7 V of drive on a 0.38 V input from the start of p1; the line gets
there only once the boost capacitor's bottom plate has been lifted to vin through the
switch whose gate is the line itself.

## Attempt 9: faster top-plate switch, its gate pull-down, the bottom plate held

Predicted: the line's first charge crosses the top-plate pmos (16 um), whose gate c is pulled
from avdd to the bottom plate by a 4 um nmos; at ss_cold c took about 0.15 ns to fall and the
pmos then held 0.3 to 0.4 V across it while it charged the line's 0.45 pF. A 12 um gate
pull-down, a 24 or 32 um top-plate pmos, a 48 um switch to vin and a reset that holds the
bottom plate one buffer into p1 were each expected to bring the line to vin plus 0.5 V
50 to 100 ps earlier and the ref1 top-plate difference at the sampling instant from -4.6 mV
to about -3 mV.

Measured in the same hand-run transient at ss_cold (copies of the extracted deck kept out of
the project; ref1 stepped from 0.85 V, line at vin plus 0.5 V and the stepped less the still
slice's top-plate difference at p1e's fall):

| Change against fe9d1b5 with the mended fixture | Line at vin + 0.5 V, after p1e rises | Top-plate difference |
|---|---|---|
| none | 0.42 ns | -4.6 mV |
| gate pull-down 12 um | 0.45 ns | -6.2 mV |
| gate pull-down 12 um, top-plate pmos 24 um | 0.50 ns | -9.2 mV |
| top-plate pmos 32 um | 0.49 ns | -8.4 mV |
| gate pull-down 12 um, reset held one buffer into p1 | 0.45 ns | -6.4 mV |
| the same and top-plate pmos 32 um | 0.58 ns | -16.3 mV |
| the same and switch to vin 48 um | 0.60 ns | -19.1 mV |

Every change made the line slower or left it as it was: the wider devices add their gate
and junction capacitance to c and to the line, and the line's first charge, with the bottom
plate floating or held, is set by the top-plate pmos and the line's 0.45 pF together. None
was kept; the block stays as in fe9d1b5.

## Side effect of the 1.8 pF boost capacitor (not an attempt on this row)

The boost capacitor went from 1.5 to 1.8 pF for the input gate's resistance at the crossing
with ss MOS, 1.08 V, -40 C and bcs passives, where `bootstrap_line` read 0.269 kohm against
0.25 kohm. With about 0.4 pF on the line, the line's drive grows by about 0.12 V per pF of
boost capacitor, which predicted about 0.23 kohm there; the run read 0.214 kohm. No figure was
predicted for this row, so what follows is a measurement of a change made for another row,
and it is not counted among the attempts on this one.
`signoff sim signoff/lofaz.toml slice_recovery --corner C` on 4be51bd, extracted slice:

| Corner | Stepped slice | Shift | xp lagging vin | Tap side | Top plates | Sum of parts |
|---|---|---|---|---|---|---|
| ss_cold | ref1 from 0.85 V | -5.37 mV | -0.67 mV | 1.07 mV | -6.13 mV | -5.73 mV |
| ss_cold | ref8 from 0.35 V | 1.46 mV | 0.39 mV | -2.09 mV | 3.09 mV | 1.40 mV |
| ss_cold | ref8 from 0.85 V | -1.95 mV | -0.35 mV | 1.78 mV | -3.17 mV | -1.75 mV |
| ss_cold | ref15 from 0.35 V | -0.24 mV | 0.38 mV | -0.85 mV | 0.05 mV | -0.43 mV |
| ss_hot | ref1 from 0.85 V | -5.86 mV | -0.69 mV | 0.87 mV | -6.35 mV | -6.18 mV |
| ss_hot | ref8 from 0.35 V | 0.49 mV | 0.34 mV | -1.32 mV | 1.52 mV | 0.54 mV |
| ss_hot | ref8 from 0.85 V | -0.98 mV | -0.29 mV | 1.15 mV | -1.92 mV | -1.06 mV |
| ss_hot | ref15 from 0.35 V | 0.24 mV | 0.41 mV | -0.85 mV | 0.86 mV | 0.42 mV |

alpha read 0.586 at ss_cold and 0.623 at ss_hot. The worst shift fell from 7.57 to 5.37 mV at
ss_cold and from 6.35 to 5.86 mV at ss_hot, still on the low end of the range.

## Where the bootstrap leaves the row

With the mended fixture and the 1.8 pF capacitor the row reads 5.37 mV at ss_cold and
5.86 mV at ss_hot (ref1, the low end of the range) against 3.1 mV, down from 13.2 and
4.15 mV before the bootstrap. The middle of the range, which set the row before, now reads
1.95 and 0.98 mV. What is left is the start of the line in p1 at low inputs: the input gate
opens about 0.4 ns into p1 at ss_cold, and the top plates carry the return of the bottom
plate that floated meanwhile. Three attempts on this row with the bootstrap (7 to 9) are recorded, with the 1.8 pF
capacitor's side effect beside them, so the row stays in `signoff/pending` as unmet with its
best figure. The next lever would be a line
that starts at the supply as p1 rises (a clocked pull-up from avdd, with its well on the line
so that it stays off once the line is boosted past the supply), which needs its own oxide
check at ff_cold.

The same late opening shows in the whole circuit. In the agreement's 64-sample sine at ss_cold
(CI run of aba53cc, extracted slice, record `sine.dat`, read for vin and the source before its
50 ohm), vin rises by up to 60 mV against the source about 0.6 ns into p1, when the line opens
the fifteen input gates and the bottom plates come back from their taps, and near the sine's
trough, where the source barely moves, vin is still 13.9 mV above it at the sampling instant.
The model carries that error through its kick term k_k(x), read from the kick deck with the
same bootstrap, and the agreement's gap there is 0.08 dB. The line itself is not saved in the
whole-circuit runs, so this was read from vin only.


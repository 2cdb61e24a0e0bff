# The bench fixture for the other input gates kicked vin

## What the runs showed

The first fixture for the fourteen other input gates put their summed Cp (2.1 pF) behind one
wide nmos. The node kept the previous sample's level through p2, so each new p1 shared it
with vin. After a step of 58 mV, vin dipped 45 mV and took 0.7 ns to come back at ss_hot, the
slice's auto-zero did not settle, and `slice_decision` read a wrong decision there.

## Cause

In the macro the other slices' bottom plates return from fourteen different taps, whose
sum against vin is close to zero near mid-range, not from the previous input. The fixture
made a kick that the macro does not have.

## Fix

The fixture keeps only the fourteen gates' nmos on the line, with the far side open. vin's
own kick at the start of p1 is left to the benches that hold all fifteen slices (`ladder_kick`,
`adc_ramp`, `adc_power`, the agreement's sine).

# Seven bootstraps on one clock generator slowed the line's start

## What the runs showed

`slice_recovery` holds seven inputs, each with its own bootstrap, and all seven took p1e and
the p1e request's complement p1r_n from the bench's one generator. At ss_cold p1r_n, which
drives the 48 um bottom device of each pull-down, fell from 1.0 V to 0.03 V over 1.2 ns
(11.3 to 12.5 ns in a run of the bench's last transient with the lines saved, commit
fe9d1b5, extracted slice). The pull-downs held the lines low while the top-plate pmos already
joined the boost capacitors to them, so the capacitors lost charge into the pull-downs and
each line reached its input plus 0.5 V 0.62 ns after p1e rose.

## Cause

The macro's generator drives one bootstrap. The bench loaded p1r_n with seven, about 0.35 pF
on an inv_4.

## Fix

The first bootstrap takes p1e and p1r_n from the generator, and the other six take copies of
them through ideal voltage-controlled sources that load nothing, as the model's slice decks
already did; p1e carries 180 fF for the other eight slices' gates and wire again. In the
same run with that fixture p1r_n fell within 0.2 ns and the line reached its input plus
0.5 V 0.42 ns after p1e rose, and `slice_recovery` read 7.57 mV at ss_cold against 15.87 mV
(`doc/attempts/recovery_shift.md`, attempt 8).

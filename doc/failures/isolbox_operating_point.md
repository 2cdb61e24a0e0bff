# Operating point with the isolated p-wells at ss_hot

## What the runs showed

Once every slice bench carried the isolboxes of the input and tap wells
(`cir/lofaz_slice_wells.spice`), the operating point of `slice_decision` failed at ss_hot,
ff_cold and ff_hot, and `slice_recovery` failed at ss_hot on its first or third trial.
gmin stepping and source stepping failed, the transient operating point stopped with
'timestep too small', and every node of the slice read nan, with the trouble reported at
the nwell-to-substrate diode of an isolbox. One isolbox alone across a 1.08 V supply at
85 C found its operating point at once.

Dropping `rshunt=1e12` cured the recovery bench at ss_hot but broke the cold operating
point that the option was added for (`doc/failures/cold_operating_point.md`), and 1e9,
1e14 and 1e16 failed as 1e12 did. A smaller gmin failed too.

## Fix

The benches give the input and tap nodes a starting guess with `.nodeset` beside the one of
the bias diode. The solver uses it only to start its iterations. With it the failing
`slice_decision` deck at ss_hot found its operating point with rshunt kept, and so did the
same deck with guesses on the inner slice nodes instead. `slice_recovery` also takes a
fresh operating point for every trial of its search (alterparam and reset), since one
started from the end of the previous transient failed where the first had not.

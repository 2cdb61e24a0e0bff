.subckt lofaz_slice vin ref p1 p1b p1e p1eb p2 p2b bst lclk nbias t avdd vss
* BOTTOM-PLATE SWITCHES
* Both bodies of every bottom-plate gate sit on its driven side: the pmos in its own nwell and
* the nmos in an isolated p-well. This removes the body effect that left the gates weak in
* mid-range at ss_cold (doc/failures/switch_weak_spot.md). The isolboxes of the two p-wells
* (vin and ref) are instanced one level up, in lofaz_slice_wells.
* Cn goes through the same pair of gates as Cp, both from the tap, so charge injection and
* kickback are common mode.
xsip vin xp p1 p1b bst vin vin lofaz_switch wn=8u wp=16u
xsrp ref xp p2 p2b p2 ref ref lofaz_switch wn=8u wp=16u
xsin ref xn p1 p1b p1 ref ref lofaz_switch wn=8u wp=16u
xsrn ref xn p2 p2b p2 ref ref lofaz_switch wn=8u wp=16u

* REPLICA
* Never closed. The open input gate's junctions on xp face the vin wells in p2, and this gate
* puts the same junctions from xn to vin, so the coupling from vin in p2 is common mode.
xsdn vin xn vss avdd vss vin vin lofaz_switch wn=8u wp=16u

* OFFSET-STORAGE CAPACITORS
* two 7.1 x 7.1 um units each, 151 fF against about 100 fF of preamp input with its Miller
* part (alpha 0.6), drawn as a common-centroid quad, bottom plate on the driven side
xcp1 gp xp cap_cmim w=7.1u l=7.1u
xcp2 gp xp cap_cmim w=7.1u l=7.1u
xcn1 gn xn cap_cmim w=7.1u l=7.1u
xcn2 gn xn cap_cmim w=7.1u l=7.1u

* PREAMP IN UNITY FEEDBACK DURING P1E
xpre gp gn dp dn nbias avdd vss lofaz_preamp
xfbp dp gp p1e p1eb p1e avdd vss lofaz_switch wn=1u wp=6u
xfbn dn gn p1e p1eb p1e avdd vss lofaz_switch wn=1u wp=6u

* LATCH
* t is high when vin is above ref: the Cp-side gate falls in p2 and its drain rises.
xlatch dp dn lclk t tb avdd vss lofaz_latch
.ends

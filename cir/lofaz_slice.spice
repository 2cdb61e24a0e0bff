.subckt lofaz_slice vin ref p1 p1b p1e p1eb p2 p2b lclk nbias t avdd vss
* BOTTOM-PLATE SWITCHES
* The pmos wells sit on the driven side, which removes their body effect in the middle of
* the range at ss_cold and never leaves a well forward biased while the switch is open.
* Cn goes through the same pair of switches as Cp, both from the tap, so charge
* injection and kickback are common mode.
xsip vin xp p1 p1b vin avdd vss lofaz_switch wn=8u wp=16u
xsrp ref xp p2 p2b ref avdd vss lofaz_switch wn=8u wp=16u
xsin ref xn p1 p1b ref avdd vss lofaz_switch wn=8u wp=16u
xsrn ref xn p2 p2b ref avdd vss lofaz_switch wn=8u wp=16u

* OFFSET-STORAGE CAPACITORS
* 10 x 10 um cmim, 150 fF against about 100 fF of preamp input with its Miller part
* (alpha 0.6), bottom plate on the driven side
xcp gp xp cap_cmim w=10u l=10u
xcn gn xn cap_cmim w=10u l=10u
cbp xp vss 4f                                 ; bottom plate and switch wiring
cbn xn vss 4f
cwp gp vss 2f                                 ; top plate to gate
cwn gn vss 2f

* PREAMP IN UNITY FEEDBACK DURING P1E
xpre gp gn dp dn nbias avdd vss lofaz_preamp
xfbp dp gp p1e p1eb avdd avdd vss lofaz_switch wn=1u wp=6u
xfbn dn gn p1e p1eb avdd avdd vss lofaz_switch wn=1u wp=6u
cwdp dp vss 3f
cwdn dn vss 3f

* LATCH
* t is high when vin is above ref: the Cp-side gate falls in p2 and its drain rises.
xlatch dp dn lclk t tb avdd vss lofaz_latch
cwtb tb vss 2f
.ends

.subckt lofaz_bootstrap vin bst p1e p1r_n avdd dvdd vss

* BOOST CAPACITOR
* Top plate a, bottom plate b. The line carries 15 input-gate nmos of 8 um and 90 fF of wire,
* about 0.4 pF with this block's own devices, so the line sits near vin plus 0.8 of the supply.
* 1.8 pF keeps the input gate under 0.25 kohm with ss MOS at 1.08 V and -40 C with bcs
* passives (0.214 kohm), where 1.5 pF read 0.269 kohm (bootstrap_line at that crossing).
xcb1 a b cap_cmim w=24.5u l=24.5u                  $ 1.8 pF in the pair
xcb2 a b cap_cmim w=24.5u l=24.5u
cbp b vss 10f                                      $ bottom plate to substrate, about 0.008 fF/um2

* CLOCKS
* The line is up from the p1e request (p1r_n low) until p1e falls, so its pull-down lets go
* two stages ahead of p1e and it still falls after the sampling instant. At ss_cold it reaches
* vin plus 0.5 V 0.42 ns after p1e rises on a 0.38 V input (slice_recovery's last transient,
* extracted slice); a low input's bottom plate floats until then, which sets the recovery
* shift there (recovery attempts 7 to 9).
xp1en p1en p1e dvdd vss sg13g2_inv_8               $ 48 um of pull-down gate and the two nands
xon1 on p1r_n p1en dvdd vss sg13g2_nand2_2         $ p1e request or p1e, two in parallel for 50 fF
xon2 on p1r_n p1en dvdd vss sg13g2_nand2_2
* The bottom-plate reset lets go as the line starts and comes back one buffer after it ends,
* once the falling line has turned xmin off. Taken straight from p1e's fall, it shorted vin
* to vss through xmin and pulled vin down by 118 mV before the top plates froze at ss_hot.
xond ond on dvdd vss sg13g2_buf_1
xreset reset on ond dvdd vss sg13g2_nor2_2

* BOTTOM PLATE
* The switch to vin takes the line as its gate and sits in an isolated p-well on b, so its
* oxide sees the drive of the input gates and never the line's full 1.8 V.
xmin vin bst b b sg13_lv_nmos w=32u l=0.13u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u   $ lifts b to vin in about 0.3 ns at ss_cold
xwellb b avdd vss isolbox w=6u l=8u
xmbg b reset vss vss sg13_lv_nmos w=32u l=0.13u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u   $ takes b from vin to vss in about 0.1 ns

* TOP PLATE
* Both pmos have their nwell on a, the highest node. The charging pmos takes the line as its
* gate, which rides with a in p1.
xmch a bst avdd a sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u    $ restores a within 0.5 ns at ss_cold
xmtop a c bst a sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u     $ wider, its drain and c's load made the line later (recovery attempt 9)
xmcon c on b vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u       $ takes c to b as the line starts; 12 um left the line no earlier
xmcoff c on avdd avdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ holds c at avdd while a recharges

* LINE PULL-DOWN
* Stacked, so that no device sees more than the supply: the upper gate on avdd keeps m below
* avdd less a threshold while the line is boosted. The lower two make the and of p1e's
* complement and the request's, so the line lets go with the request and comes down with p1e.
xmpd1 bst avdd m vss sg13_lv_nmos w=48u l=0.13u ng=1 ad=16.32p as=16.32p pd=96.68u ps=96.68u   $ line from 1.8 V to 0.6 V in about 50 ps at ff_cold
xmpd2 m p1en n vss sg13_lv_nmos w=48u l=0.13u ng=1 ad=16.32p as=16.32p pd=96.68u ps=96.68u
xmpd3 n p1r_n vss vss sg13_lv_nmos w=48u l=0.13u ng=1 ad=16.32p as=16.32p pd=96.68u ps=96.68u
* m is lifted from avdd as the line starts, so the line's first charge comes from the supply. Without
* it, xmpd2's channel charge pulled m and the line 50 mV below vss at ff_cold.
xmpre avdd on m vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* WIRE LOADS (estimates, the block is not drawn)
* p1r_n comes from the clock generator, which sits beside the bootstrap at the head of the
* slice column, about 100 um of Metal2; p1e's own route is the top netlist's 90 fF. The
* internal logic nets carry 3 fF each, as the generator's do.
cwp1r p1r_n vss 15f
cwp1en p1en vss 3f
cwon on vss 3f
cwond ond vss 3f
cwreset reset vss 3f
cwc c vss 3f
.ends

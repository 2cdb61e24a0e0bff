.subckt lofaz_bootstrap vin bst p1e avdd dvdd vss
* Bootstrap of the input gates' nmos. In p2 the boost capacitor sits between avdd (top, a)
* and vss (bottom, b). In p1 its bottom plate goes to vin and its top plate to the line bst,
* which carries the gates of the 15 input-gate nmos, so each of them sees about the supply as
* its gate drive at any input. Load on bst: 15 gates of 8 um (about 20 fF each, on) and
* 90 fF of wire, about 0.4 pF with this block's own devices.

* BOOST CAPACITOR
* 1.5 pF against about 0.4 pF of line and top plate: the line reaches vin plus about 0.78 of
* the supply, 0.84 V of drive at ss_cold 1.08 V and 1.03 V at ff_cold 1.32 V
xcb1 a b cap_cmim w=22.4u l=22.4u
xcb2 a b cap_cmim w=22.4u l=22.4u
cbp b vss 8f                                       $ bottom plate (Metal5) to substrate, about 0.008 fF/um2

* CLOCK
* The block follows p1e, which rises with p1 and falls at the sampling instant. The line's
* pull-down and the bottom plate's reset take p1e through one small inverter, so the line
* starts to fall about 20 ps after the top plates freeze and is down more than 100 ps before
* p2 rises at ff_cold. Taken from p1's fall, it came down only 41 ps before p2 there.
xp1en p1en p1e dvdd vss sg13g2_inv_4               $ 90 fF of pull-down gates

* BOTTOM PLATE
* to vin in p1 through an nmos driven by the line itself; its isolated p-well sits on b so that
* its gate-body voltage is the drive of the input gates, never the line's full 2 V
xmin vin bst b b sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u   $ moves b by vin in 0.1 ns with the line's 0.4 pF on it
xwellb b avdd vss isolbox w=6u l=8u                $ the isolated p-well of xmin
* to vss from the sampling instant to the next p1e rise
xmbg b p1en vss vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u   $ discharges b (1.5 pF in series with the line) within 0.1 ns

* TOP PLATE
* charged to avdd through a pmos whose gate is the line: on while the line is low, and with
* its gate riding at the top plate's level in p1, it never sees more than the supply. Its
* nwell and that of xmtop sit on the top plate, the highest node of the block.
xmch a bst avdd a sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    $ tops up about 0.3 V of droop in the 1.9 ns of p2
* to the line in p1; its gate c goes to the bottom plate while p1e is high and to avdd otherwise
xmtop a c bst a sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u  $ moves the line's 0.4 pF by 1 V in about 0.1 ns
xmcon c p1e b vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ pulls c to b in p1e; c needs only 0.2 ns for xmtop's 25 fF gate
xmcoff c p1e avdd avdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ holds c at avdd outside p1e, turning xmtop off

* LINE PULL-DOWN
* stacked, so that neither device sees more than the supply when the line is at vin plus the
* boost: the upper gate on avdd keeps the middle node below avdd less a threshold
xmpd1 bst avdd m vss sg13_lv_nmos w=20u l=0.13u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u   $ the pair takes the line from 1.9 V to 0.6 V in about 40 ps
xmpd2 m p1en vss vss sg13_lv_nmos w=20u l=0.13u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
.ends

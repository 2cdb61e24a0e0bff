Lofaz slice decision time

.include $ROOT/bench/input_line.spice
.param period = 4n
.param vtap = 0.6

* SUPPLIES, BIAS, TAP
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias avdd ibias 20u
xbias ibias nbias 0 lofaz_bias
* starting guesses for the bias diode and for the nodes of the isolated p-wells, without which
* the operating point fails at ss_cold (a few mismatch samples) and at ss_hot (the isolbox diodes)
.nodeset v(ibias)=0.5 v(nbias)=0.5 v(vin)={vtap} v(ref)={vtap}
* Newton from the guesses alone failed with fs devices at 1.08 V and -40 C, so the solver goes
* straight to gmin stepping
.option noopiter
vtap tap_s 0 {vtap}
rtap tap_s ref 100                           ; Thevenin resistance of a mid-ladder tap

* INPUT
* Each small input follows a large one of the other sign, so the SR output must toggle.
* The input moves during p2, after the sampling instant.
vin vin_s 0 PWL(0 {vtap - 0.05} 6.6n {vtap - 0.05} 6.7n {vtap + 0.0078} 10.6n {vtap + 0.0078}
+ 10.7n {vtap + 0.05} 14.6n {vtap + 0.05} 14.7n {vtap - 0.0078})
rin vin_s vin 50
* CLOCKS
* clk starts high, so the operating point is found with the feedback switches closed
vclk clk_s 0 PULSE({dvdd} 0 {period/2} 50p 50p {period/2 - 50p} {period})
rclk clk_s clk 50
xclkgen clk p1 p1b p1e p1eb p2 p2b lclk eclk p1r_n dvdd 0 lofaz_clkgen
* the fourteen other slices on the phase lines; p1 carries about 15 fF less a slice, since the
* input gate's 8 um nmos sits on the bootstrapped line
cp1 p1 0 550f
cp1b p1b 0 930f
cp1e p1e 0 250f
cp1eb p1eb 0 360f
cp2 p2 0 760f
cp2b p2b 0 930f
clclk lclk 0 170f
celk eclk 0 80f

* SLICE
* the bootstrap drives this input gate and the other fourteen on the line
xline vin bst p1e p1r_n avdd dvdd 0 input_line
xslice vin ref p1 p1b p1e p1eb p2 p2b bst lclk nbias t avdd 0 lofaz_slice
xwells vin ref avdd 0 lofaz_slice_wells
ct t 0 20f

.control
set noaskquit
save v(t) v(lclk) v(avdd) v(xslice.dp) v(xslice.dn)
tran 5p 21n
meas tran supply find v(avdd) at=1n
let half = supply/2

* PLUS 7.8 MV, THIRD DECISION
meas tran edge_up when v(lclk)=$&half rise=3
meas tran out_up when v(t)=$&half rise=1 td=$&edge_up
let before = edge_up - 20e-12
meas tran dplus find v(xslice.dp) at=$&before
meas tran dminus find v(xslice.dn) at=$&before
let swing_up = dplus - dminus

* MINUS 7.8 MV, FIFTH DECISION
meas tran edge_down when v(lclk)=$&half rise=5
meas tran out_down when v(t)=$&half fall=1 td=$&edge_down
let before = edge_down - 20e-12
meas tran dplus find v(xslice.dp) at=$&before
meas tran dminus find v(xslice.dn) at=$&before
let swing_down = dplus - dminus

let rise_ns = (out_up - edge_up)*1e9
let fall_ns = (out_down - edge_down)*1e9
let decision = max(rise_ns, fall_ns)
let gain = (swing_up - swing_down)/0.0156
echo "decision_rise_ns = $&rise_ns"
echo "decision_fall_ns = $&fall_ns"
echo "decision_ns = $&decision"
echo "a_alpha = $&gain"
.endc
.end

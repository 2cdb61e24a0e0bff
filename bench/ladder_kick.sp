Lofaz ladder kick

.param period = 4n

* SUPPLIES, BIAS, REFERENCE
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias avdd ibias 20u
xbias ibias nbias 0 lofaz_bias
* starting guesses for the bias diode and for the nodes of the isolated p-wells, without which
* the operating point fails at ss_cold (a few mismatch samples) and at ss_hot (the isolbox diodes)
.nodeset v(ibias)=0.5 v(nbias)=0.5 v(vin)=0.35
.nodeset v(ref1)=0.38125 v(ref2)=0.4125 v(ref3)=0.44375 v(ref4)=0.475 v(ref5)=0.50625 v(ref6)=0.5375 v(ref7)=0.56875 v(ref8)=0.6 v(ref9)=0.63125 v(ref10)=0.6625 v(ref11)=0.69375 v(ref12)=0.725 v(ref13)=0.75625 v(ref14)=0.7875 v(ref15)=0.81875
* Newton from the guesses alone failed at ss_cold once p1b followed p1, so the solver goes
* straight to gmin stepping
.option noopiter
vrefp vrp_s 0 0.85
rrp vrp_s vrp 2
crp vrp 0 50p
vrefn vrn_s 0 0.35
rrn vrn_s vrn 2
crn vrn 0 50p
xladder vrp vrn ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 0 lofaz_ladder
* tap wiring, as in the top netlist
cwref1 ref1 0 10f
cwref2 ref2 0 10f
cwref3 ref3 0 10f
cwref4 ref4 0 10f
cwref5 ref5 0 10f
cwref6 ref6 0 10f
cwref7 ref7 0 10f
cwref8 ref8 0 10f
cwref9 ref9 0 10f
cwref10 ref10 0 10f
cwref11 ref11 0 10f
cwref12 ref12 0 10f
cwref13 ref13 0 10f
cwref14 ref14 0 10f
cwref15 ref15 0 10f

* INPUT
* bottom of the range for three samples, then the top
vin vin_s 0 PWL(0 0.35 10.6n 0.35 10.7n 0.85)
rin vin_s vin 50
cwin vin 0 90f

* BOOTSTRAP OF THE INPUT GATES
xboot vin bst p1e p1r_n avdd dvdd 0 lofaz_bootstrap
cwbst bst 0 90f                                    $ the line along the slice column, as in the top netlist

* CLOCKS
* clk starts high, so the operating point is found with the feedback switches closed
vclk clk_s 0 PULSE({dvdd} 0 {period/2} 50p 50p {period/2 - 50p} {period})
rclk clk_s clk 50
xclkgen clk p1 p1b p1e p1eb p2 p2b lclk eclk p1r_n dvdd 0 lofaz_clkgen
* phase-line wiring
cp1 p1 0 90f
cp1b p1b 0 90f
cp1e p1e 0 90f
cp1eb p1eb 0 90f
cp2 p2 0 90f
cp2b p2b 0 90f
clclk lclk 0 90f
celk eclk 0 60f

* SLICES
xslice1 vin ref1 p1 p1b p1e p1eb p2 p2b bst lclk nbias t1 avdd 0 lofaz_slice
xwells1 vin ref1 avdd 0 lofaz_slice_wells
ct1 t1 0 20f
xslice2 vin ref2 p1 p1b p1e p1eb p2 p2b bst lclk nbias t2 avdd 0 lofaz_slice
xwells2 vin ref2 avdd 0 lofaz_slice_wells
ct2 t2 0 20f
xslice3 vin ref3 p1 p1b p1e p1eb p2 p2b bst lclk nbias t3 avdd 0 lofaz_slice
xwells3 vin ref3 avdd 0 lofaz_slice_wells
ct3 t3 0 20f
xslice4 vin ref4 p1 p1b p1e p1eb p2 p2b bst lclk nbias t4 avdd 0 lofaz_slice
xwells4 vin ref4 avdd 0 lofaz_slice_wells
ct4 t4 0 20f
xslice5 vin ref5 p1 p1b p1e p1eb p2 p2b bst lclk nbias t5 avdd 0 lofaz_slice
xwells5 vin ref5 avdd 0 lofaz_slice_wells
ct5 t5 0 20f
xslice6 vin ref6 p1 p1b p1e p1eb p2 p2b bst lclk nbias t6 avdd 0 lofaz_slice
xwells6 vin ref6 avdd 0 lofaz_slice_wells
ct6 t6 0 20f
xslice7 vin ref7 p1 p1b p1e p1eb p2 p2b bst lclk nbias t7 avdd 0 lofaz_slice
xwells7 vin ref7 avdd 0 lofaz_slice_wells
ct7 t7 0 20f
xslice8 vin ref8 p1 p1b p1e p1eb p2 p2b bst lclk nbias t8 avdd 0 lofaz_slice
xwells8 vin ref8 avdd 0 lofaz_slice_wells
ct8 t8 0 20f
xslice9 vin ref9 p1 p1b p1e p1eb p2 p2b bst lclk nbias t9 avdd 0 lofaz_slice
xwells9 vin ref9 avdd 0 lofaz_slice_wells
ct9 t9 0 20f
xslice10 vin ref10 p1 p1b p1e p1eb p2 p2b bst lclk nbias t10 avdd 0 lofaz_slice
xwells10 vin ref10 avdd 0 lofaz_slice_wells
ct10 t10 0 20f
xslice11 vin ref11 p1 p1b p1e p1eb p2 p2b bst lclk nbias t11 avdd 0 lofaz_slice
xwells11 vin ref11 avdd 0 lofaz_slice_wells
ct11 t11 0 20f
xslice12 vin ref12 p1 p1b p1e p1eb p2 p2b bst lclk nbias t12 avdd 0 lofaz_slice
xwells12 vin ref12 avdd 0 lofaz_slice_wells
ct12 t12 0 20f
xslice13 vin ref13 p1 p1b p1e p1eb p2 p2b bst lclk nbias t13 avdd 0 lofaz_slice
xwells13 vin ref13 avdd 0 lofaz_slice_wells
ct13 t13 0 20f
xslice14 vin ref14 p1 p1b p1e p1eb p2 p2b bst lclk nbias t14 avdd 0 lofaz_slice
xwells14 vin ref14 avdd 0 lofaz_slice_wells
ct14 t14 0 20f
xslice15 vin ref15 p1 p1b p1e p1eb p2 p2b bst lclk nbias t15 avdd 0 lofaz_slice
xwells15 vin ref15 avdd 0 lofaz_slice_wells
ct15 t15 0 20f

.control
set noaskquit
save v(p2) v(p1e) v(avdd) v(vrp) v(vrn) v(ref1) v(ref2) v(ref3) v(ref4) v(ref5) v(ref6) v(ref7) v(ref8) v(ref9) v(ref10) v(ref11) v(ref12) v(ref13) v(ref14) v(ref15)
tran 10p 23n
let supply = -1
meas tran supply find v(avdd) at=1n
let half = supply/2
let worst = 0
let worst_sample = 0
let taken = (supply gt 0)

* Each tap is compared with its share of the ladder's end voltages at the same moment.
* A failed meas keeps the value it had, so every measured value is first set to an
* impossible one and counted afterwards.
* p2 of the second sample (input at 0.35 V) and of the fifth (0.85 V), each followed by
* the next sampling instant, p1e falling
foreach edge 2 5
  let p2_at = -1
  meas tran p2_at when v(p2)=$&half rise=$edge
  let late = p2_at + 0.5e-9
  let p1e_at = -1
  meas tran p1e_at when v(p1e)=$&half fall=1 td=$&p2_at
  let taken = taken + (p2_at gt 0) + (p1e_at gt p2_at)

  let top = -1
  let bottom = -1
  meas tran top find v(vrp) at=$&late
  meas tran bottom find v(vrn) at=$&late
  let taken = taken + (top gt 0) + (bottom gt 0)
  foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let after = -1
    meas tran after find v(ref$tap) at=$&late
    let taken = taken + (after gt 0)
    let worst = max(worst, abs(after - bottom - $tap*(top - bottom)/16))
  end

  * The taps move by up to 1 mV/ps around this crossing, and the feedback pmos freezes the
  * top plates 10 to 25 ps after it, so this figure follows the phases' timing closely.
  let top = -1
  let bottom = -1
  meas tran top find v(vrp) at=$&p1e_at
  meas tran bottom find v(vrn) at=$&p1e_at
  let taken = taken + (top gt 0) + (bottom gt 0)
  foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let stored = -1
    meas tran stored find v(ref$tap) at=$&p1e_at
    let taken = taken + (stored gt 0)
    let worst_sample = max(worst_sample, abs(stored - bottom - $tap*(top - bottom)/16))
  end
end

* the supply, and 36 for each edge
if taken lt 73
  echo "error: only $&taken of 73 measures were taken"
  let worst = 1
  let worst_sample = 1
end
let worst_mv = 1000*worst
let worst_sample_mv = 1000*worst_sample
echo "tap_error_mv = $&worst_mv"
echo "sample_error_mv = $&worst_sample_mv"
.endc
.end

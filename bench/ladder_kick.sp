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
vrefp vrp_s 0 0.85
rrp vrp_s vrp 2
crp vrp 0 50p
vrefn vrn_s 0 0.35
rrn vrn_s vrn 2
crn vrn 0 50p
xladder vrp vrn ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 0 lofaz_ladder

* INPUT
* bottom of the range for three samples, then the top
vin vin_s 0 PWL(0 0.35 10.6n 0.35 10.7n 0.85)
rin vin_s vin 50
cwin vin 0 90f

* CLOCKS
* clk starts high, so the operating point is found with the feedback switches closed
vclk clk_s 0 PULSE({dvdd} 0 {period/2} 50p 50p {period/2 - 50p} {period})
rclk clk_s clk 50
xclkgen clk p1 p1b p1e p1eb p2 p2b lclk eclk dvdd 0 lofaz_clkgen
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
xslice1 vin ref1 p1 p1b p1e p1eb p2 p2b lclk nbias t1 avdd 0 lofaz_slice
xwells1 vin ref1 avdd 0 lofaz_slice_wells
ct1 t1 0 20f
xslice2 vin ref2 p1 p1b p1e p1eb p2 p2b lclk nbias t2 avdd 0 lofaz_slice
xwells2 vin ref2 avdd 0 lofaz_slice_wells
ct2 t2 0 20f
xslice3 vin ref3 p1 p1b p1e p1eb p2 p2b lclk nbias t3 avdd 0 lofaz_slice
xwells3 vin ref3 avdd 0 lofaz_slice_wells
ct3 t3 0 20f
xslice4 vin ref4 p1 p1b p1e p1eb p2 p2b lclk nbias t4 avdd 0 lofaz_slice
xwells4 vin ref4 avdd 0 lofaz_slice_wells
ct4 t4 0 20f
xslice5 vin ref5 p1 p1b p1e p1eb p2 p2b lclk nbias t5 avdd 0 lofaz_slice
xwells5 vin ref5 avdd 0 lofaz_slice_wells
ct5 t5 0 20f
xslice6 vin ref6 p1 p1b p1e p1eb p2 p2b lclk nbias t6 avdd 0 lofaz_slice
xwells6 vin ref6 avdd 0 lofaz_slice_wells
ct6 t6 0 20f
xslice7 vin ref7 p1 p1b p1e p1eb p2 p2b lclk nbias t7 avdd 0 lofaz_slice
xwells7 vin ref7 avdd 0 lofaz_slice_wells
ct7 t7 0 20f
xslice8 vin ref8 p1 p1b p1e p1eb p2 p2b lclk nbias t8 avdd 0 lofaz_slice
xwells8 vin ref8 avdd 0 lofaz_slice_wells
ct8 t8 0 20f
xslice9 vin ref9 p1 p1b p1e p1eb p2 p2b lclk nbias t9 avdd 0 lofaz_slice
xwells9 vin ref9 avdd 0 lofaz_slice_wells
ct9 t9 0 20f
xslice10 vin ref10 p1 p1b p1e p1eb p2 p2b lclk nbias t10 avdd 0 lofaz_slice
xwells10 vin ref10 avdd 0 lofaz_slice_wells
ct10 t10 0 20f
xslice11 vin ref11 p1 p1b p1e p1eb p2 p2b lclk nbias t11 avdd 0 lofaz_slice
xwells11 vin ref11 avdd 0 lofaz_slice_wells
ct11 t11 0 20f
xslice12 vin ref12 p1 p1b p1e p1eb p2 p2b lclk nbias t12 avdd 0 lofaz_slice
xwells12 vin ref12 avdd 0 lofaz_slice_wells
ct12 t12 0 20f
xslice13 vin ref13 p1 p1b p1e p1eb p2 p2b lclk nbias t13 avdd 0 lofaz_slice
xwells13 vin ref13 avdd 0 lofaz_slice_wells
ct13 t13 0 20f
xslice14 vin ref14 p1 p1b p1e p1eb p2 p2b lclk nbias t14 avdd 0 lofaz_slice
xwells14 vin ref14 avdd 0 lofaz_slice_wells
ct14 t14 0 20f
xslice15 vin ref15 p1 p1b p1e p1eb p2 p2b lclk nbias t15 avdd 0 lofaz_slice
xwells15 vin ref15 avdd 0 lofaz_slice_wells
ct15 t15 0 20f

.control
set noaskquit
save v(p2) v(avdd) v(vrp) v(vrn) v(ref1) v(ref2) v(ref3) v(ref4) v(ref5) v(ref6) v(ref7) v(ref8) v(ref9) v(ref10) v(ref11) v(ref12) v(ref13) v(ref14) v(ref15)
tran 10p 21n
meas tran supply find v(avdd) at=1n
let half = supply/2
let worst = 0
let kick = 0
let after = 0
let top = 0
let bottom = 0
let ideal = 0

* Each tap is compared with its share of the ladder's end voltages at the same moment.
* p2 of the second sample (input at 0.35 V) and of the fifth (0.85 V)
foreach edge 2 5
  meas tran p2_at when v(p2)=$&half rise=$edge
  let late = p2_at + 0.5e-9
  meas tran top find v(vrp) at=$&late
  meas tran bottom find v(vrn) at=$&late
  meas tran after find v(ref1) at=$&late
  let ideal = bottom + 1*(top - bottom)/16
  let kick = abs(after - ideal)
  let worst = max(worst, kick)
  meas tran after find v(ref2) at=$&late
  let ideal = bottom + 2*(top - bottom)/16
  let kick = abs(after - ideal)
  let worst = max(worst, kick)
  meas tran after find v(ref3) at=$&late
  let ideal = bottom + 3*(top - bottom)/16
  let kick = abs(after - ideal)
  let worst = max(worst, kick)
  meas tran after find v(ref4) at=$&late
  let ideal = bottom + 4*(top - bottom)/16
  let kick = abs(after - ideal)
  let worst = max(worst, kick)
  meas tran after find v(ref5) at=$&late
  let ideal = bottom + 5*(top - bottom)/16
  let kick = abs(after - ideal)
  let worst = max(worst, kick)
  meas tran after find v(ref6) at=$&late
  let ideal = bottom + 6*(top - bottom)/16
  let kick = abs(after - ideal)
  let worst = max(worst, kick)
  meas tran after find v(ref7) at=$&late
  let ideal = bottom + 7*(top - bottom)/16
  let kick = abs(after - ideal)
  let worst = max(worst, kick)
  meas tran after find v(ref8) at=$&late
  let ideal = bottom + 8*(top - bottom)/16
  let kick = abs(after - ideal)
  let worst = max(worst, kick)
  meas tran after find v(ref9) at=$&late
  let ideal = bottom + 9*(top - bottom)/16
  let kick = abs(after - ideal)
  let worst = max(worst, kick)
  meas tran after find v(ref10) at=$&late
  let ideal = bottom + 10*(top - bottom)/16
  let kick = abs(after - ideal)
  let worst = max(worst, kick)
  meas tran after find v(ref11) at=$&late
  let ideal = bottom + 11*(top - bottom)/16
  let kick = abs(after - ideal)
  let worst = max(worst, kick)
  meas tran after find v(ref12) at=$&late
  let ideal = bottom + 12*(top - bottom)/16
  let kick = abs(after - ideal)
  let worst = max(worst, kick)
  meas tran after find v(ref13) at=$&late
  let ideal = bottom + 13*(top - bottom)/16
  let kick = abs(after - ideal)
  let worst = max(worst, kick)
  meas tran after find v(ref14) at=$&late
  let ideal = bottom + 14*(top - bottom)/16
  let kick = abs(after - ideal)
  let worst = max(worst, kick)
  meas tran after find v(ref15) at=$&late
  let ideal = bottom + 15*(top - bottom)/16
  let kick = abs(after - ideal)
  let worst = max(worst, kick)
end
let worst_mv = 1000*worst
echo "tap_error_mv = $&worst_mv"
.endc
.end

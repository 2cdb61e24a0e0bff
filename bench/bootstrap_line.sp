Lofaz bootstrap: the input gates' line over the input range
* The generator drives 15 slices' bottom-plate gates, and the bootstrap drives the nmos of
* their input gates, all on one vin from 50 ohm. vin takes a new level in each p2: 0.6 V for
* two periods, then 0.35, 0.85, 0.45, 0.75, 0.55 and 0.65 V. At each sampling instant the
* bench reads the input gate's resistance, from a 20 uA sink on the bottom plate of slice 1
* against slice 2, the line's drive above vin and the line's fall against p1e and p2.
.param fsample=250e6
.param period={1/fsample}

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vsource source_supply 0 {vdd}

* CLOCK
* clk starts low, so the phase lines start in p2 with the boost capacitor charging
vclk clk_source 0 pulse(0 {dvdd} {period/4} 50p 50p {period/2-50p} {period})
xsource clk clk_source source_supply 0 sg13g2_buf_4
.nodeset v(clk)=0 v(p1)=0 v(p1b)={dvdd} v(p1e)=0 v(p1eb)={dvdd} v(p2)={dvdd} v(p2b)=0 v(lclk)={dvdd}
.nodeset v(bst)=0 v(vin)=0.6
.option noopiter
xclkgen clk p1 p1b p1e p1eb p2 p2b lclk eclk p1r_n dvdd 0 lofaz_clkgen

* INPUT
* each level is reached in p2 by a 1 ns ramp from 0.4 ns after the sampling instant, 2.5 times
* the steepest slope of a full-scale sine at 121 MHz
vin vin_s 0 PWL(0 0.6 {1n+1*period+2.5n} 0.6 {1n+1*period+3.5n} 0.35
+ {1n+2*period+2.5n} 0.35 {1n+2*period+3.5n} 0.85 {1n+3*period+2.5n} 0.85 {1n+3*period+3.5n} 0.45
+ {1n+4*period+2.5n} 0.45 {1n+4*period+3.5n} 0.75 {1n+5*period+2.5n} 0.75 {1n+5*period+3.5n} 0.55
+ {1n+6*period+2.5n} 0.55 {1n+6*period+3.5n} 0.65)
rin vin_s vin 50
cwvin vin 0 90f

* BOOTSTRAP
xboot vin bst p1e p1r_n avdd dvdd 0 lofaz_bootstrap
cwbst bst 0 90f                                    $ the line along the slice column, as in the top netlist

* SLICE LOAD
* One slice's bottom-plate gates with their wells and replica, on Cp and Cn, whose top plates
* carry 100 fF of preamp input each. Its tap comes through the Thevenin resistance of a
* mid-ladder tap.
.subckt bottom_plates vin mid xp p1 p1b p2 p2b bst avdd
rtap mid ref 100
xsip vin xp p1 p1b bst vin vin lofaz_switch wn=8u wp=16u
xsrp ref xp p2 p2b p2 ref ref lofaz_switch wn=8u wp=16u
xsin ref xn p1 p1b p1 ref ref lofaz_switch wn=8u wp=16u
xsrn ref xn p2 p2b p2 ref ref lofaz_switch wn=8u wp=16u
xsdn vin xn 0 avdd 0 vin vin lofaz_switch wn=8u wp=16u
xcp1 gp xp cap_cmim w=7.1u l=7.1u
xcp2 gp xp cap_cmim w=7.1u l=7.1u
xcn1 gn xn cap_cmim w=7.1u l=7.1u
xcn2 gn xn cap_cmim w=7.1u l=7.1u
cinp gp 0 100f
cinn gn 0 100f
xwells vin ref avdd 0 lofaz_slice_wells
.ends

vmid mid 0 0.6
itest xp1 0 20u
xslice1 vin mid xp1 p1 p1b p2 p2b bst avdd bottom_plates
xslice2 vin mid xp2 p1 p1b p2 p2b bst avdd bottom_plates
xslice3 vin mid xp3 p1 p1b p2 p2b bst avdd bottom_plates
xslice4 vin mid xp4 p1 p1b p2 p2b bst avdd bottom_plates
xslice5 vin mid xp5 p1 p1b p2 p2b bst avdd bottom_plates
xslice6 vin mid xp6 p1 p1b p2 p2b bst avdd bottom_plates
xslice7 vin mid xp7 p1 p1b p2 p2b bst avdd bottom_plates
xslice8 vin mid xp8 p1 p1b p2 p2b bst avdd bottom_plates
xslice9 vin mid xp9 p1 p1b p2 p2b bst avdd bottom_plates
xslice10 vin mid xp10 p1 p1b p2 p2b bst avdd bottom_plates
xslice11 vin mid xp11 p1 p1b p2 p2b bst avdd bottom_plates
xslice12 vin mid xp12 p1 p1b p2 p2b bst avdd bottom_plates
xslice13 vin mid xp13 p1 p1b p2 p2b bst avdd bottom_plates
xslice14 vin mid xp14 p1 p1b p2 p2b bst avdd bottom_plates
xslice15 vin mid xp15 p1 p1b p2 p2b bst avdd bottom_plates

* OTHER PHASE LOADS
* the 15 slices' feedback gates and latches, and the lines along the column
cp1e p1e 0 270f
cp1eb p1eb 0 450f
clclk lclk 0 260f
ceclk eclk 0 82f
cwp1 p1 0 90f
cwp1b p1b 0 90f
cwp2 p2 0 90f
cwp2b p2b 0 90f

.control
set noaskquit
set num_threads=1
save all
tran 5p 33n
let half = v(dvdd)[0]/2
* the nmos conducts once its gate is 0.25 V above the lowest signal, as in clkgen_timing
let nmos_on = 0.35 + 0.25

let resistance = 0
let drive = 10
let peak = 0
let start_min = 1
let gap_min = 1
let count = 0
let cycle = 3
while cycle le 8
  meas tran sample_at when v(p1e)=$&half fall=$&cycle
  meas tran level find v(vin) at=$&sample_at
  meas tran line_at find v(bst) at=$&sample_at
  meas tran sunk find v(xp1) at=$&sample_at
  meas tran free find v(xp2) at=$&sample_at
  let ohm = (free - sunk)/20e-6
  let lift = line_at - level
  let droop = line_at - 0.05
  meas tran start_at when v(bst)=$&droop fall=1 td=$&sample_at
  meas tran off_at when v(bst)=$&nmos_on fall=1 td=$&sample_at
  meas tran p2_on when v(p2)=$&nmos_on rise=1 td=$&sample_at
  meas tran line_max max v(bst) from=$&sample_at to=$&p2_on
  let start = start_at - sample_at
  let gap = p2_on - off_at
  let level_mv = level*1e3
  let ohm_print = ohm
  let lift_print = lift
  let start_ps = start*1e12
  let gap_ps = gap*1e12
  echo "at $&level_mv mV: gate $&ohm_print ohm, line $&lift_print V above vin, fall starts $&start_ps ps after p1e, ends $&gap_ps ps before p2"
  let resistance = max(resistance, ohm)
  let drive = min(drive, lift)
  let peak = max(peak, line_max)
  let start_min = min(start_min, start)
  let gap_min = min(gap_min, gap)
  * a measure that fails keeps its old value, so all are dropped after use and a missing one
  * stops the count
  let count = count + 1 + 0*(sample_at + level + line_at + sunk + free + start_at + off_at + p2_on + line_max)
  unlet sample_at level line_at sunk free start_at off_at p2_on line_max
  let cycle = cycle + 1
end

* every device's terminal voltages over the whole run, for lofaz.oxide
set filetype=ascii
write oxide.raw

if count = 6
  let gate_resistance_kohm = resistance/1e3
  let line_drive_min_v = drive
  let line_peak_v = peak
  let line_fall_start_ps = start_min*1e12
  let line_fall_gap_ps = gap_min*1e12
  echo "gate_resistance_kohm = $&gate_resistance_kohm"
  echo "line_drive_min_v = $&line_drive_min_v"
  echo "line_peak_v = $&line_peak_v"
  echo "line_fall_start_ps = $&line_fall_start_ps"
  echo "line_fall_gap_ps = $&line_fall_gap_ps"
else
  echo "error: $&count of 6 sampling instants read"
end
.endc
.end

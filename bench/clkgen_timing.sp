Clock generator timing and power
.param fsample=250e6
.param period={1/fsample}
.option vntol=1e-5

* SUPPLIES
* The clk buffer and the slices' analog parts have their own supplies, so that clkgen_power_mw
* holds the clock generator and the phase lines' charge alone.
vdvdd dvdd 0 {dvdd}
vavdd avdd 0 {vdd}
vsource source_supply 0 {vdd}

* CLOCK
vclk clk_source 0 pulse(0 {dvdd} {period/4} 50p 50p {period/2-50p} {period})
xsource clk clk_source source_supply 0 sg13g2_buf_4

* GENERATOR
* clk starts low, so the phase lines start in p2. With the slices on the lines the operating
* point failed at ss_cold without these guesses, so they are given and the solver goes straight
* to gmin stepping.
.nodeset v(clk)=0 v(p1)=0 v(p1b)={dvdd} v(p1e)=0 v(p1eb)={dvdd} v(p2)={dvdd} v(p2b)=0 v(lclk)={dvdd} v(bst)=0
.option noopiter
xdut clk p1 p1b p1e p1eb p2 p2b lclk eclk p1r_n dvdd 0 lofaz_clkgen

* MID-RANGE INPUT AND TAPS
vmid mid 0 0.6
rin mid vin 50
cwvin vin 0 90f

* SLICE LOAD
* The clocked gates of one slice with the slice's own sizes: input, reference and feedback gates with their
* dummies and bodies, and the latch. The replica gate is never clocked and is left out. The
* bottom plates sit on Cp and Cn, whose top plates carry the preamp's input (Cin). The preamp's
* outputs are its rppd loads with half the tail current each, split by 4 uA so that every latch
* decides the same way instead of hanging metastable on the lclk line.
.subckt clocked_slice vin mid p1 p1b p1e p1eb p2 p2b bst lclk avdd
rtap mid ref 100                                   $ Thevenin resistance of a mid-ladder tap
xsip vin xp p1 p1b bst vin vin lofaz_switch wn=8u wp=16u
xsrp ref xp p2 p2b p2 ref ref lofaz_switch wn=8u wp=16u
xsin ref xn p1 p1b p1 ref ref lofaz_switch wn=8u wp=16u
xsrn ref xn p2 p2b p2 ref ref lofaz_switch wn=8u wp=16u
cp gp xp 151f
cn gn xn 151f
cinp gp 0 100f
cinn gn 0 100f
xfbp dp gp p1e p1eb p1e avdd 0 lofaz_switch wn=1u wp=6u
xfbn dn gn p1e p1eb p1e avdd 0 lofaz_switch wn=1u wp=6u
xrp avdd dp 0 rppd w=1u l=19u b=0
xrn avdd dn 0 rppd w=1u l=19u b=0
itailp dp 0 77u
itailn dn 0 73u
xlatch dp dn lclk t tb avdd 0 lofaz_latch
.ends

* FIFTEEN SLICES
xslice1 vin mid p1 p1b p1e p1eb p2 p2b bst lclk avdd clocked_slice
xslice2 vin mid p1 p1b p1e p1eb p2 p2b bst lclk avdd clocked_slice
xslice3 vin mid p1 p1b p1e p1eb p2 p2b bst lclk avdd clocked_slice
xslice4 vin mid p1 p1b p1e p1eb p2 p2b bst lclk avdd clocked_slice
xslice5 vin mid p1 p1b p1e p1eb p2 p2b bst lclk avdd clocked_slice
xslice6 vin mid p1 p1b p1e p1eb p2 p2b bst lclk avdd clocked_slice
xslice7 vin mid p1 p1b p1e p1eb p2 p2b bst lclk avdd clocked_slice
xslice8 vin mid p1 p1b p1e p1eb p2 p2b bst lclk avdd clocked_slice
xslice9 vin mid p1 p1b p1e p1eb p2 p2b bst lclk avdd clocked_slice
xslice10 vin mid p1 p1b p1e p1eb p2 p2b bst lclk avdd clocked_slice
xslice11 vin mid p1 p1b p1e p1eb p2 p2b bst lclk avdd clocked_slice
xslice12 vin mid p1 p1b p1e p1eb p2 p2b bst lclk avdd clocked_slice
xslice13 vin mid p1 p1b p1e p1eb p2 p2b bst lclk avdd clocked_slice
xslice14 vin mid p1 p1b p1e p1eb p2 p2b bst lclk avdd clocked_slice
xslice15 vin mid p1 p1b p1e p1eb p2 p2b bst lclk avdd clocked_slice

* BOOTSTRAP
* drives the nmos of the fifteen input gates; it takes p1e and so loads the sampling edge
xboot vin bst p1e p1r_n avdd dvdd 0 lofaz_bootstrap
cwbst bst 0 90f

* LINE LOADS
* as in the top netlist, about 450 um of Metal2 along the slice column
cwp1 p1 0 90f
cwp1b p1b 0 90f
cwp1e p1e 0 90f
cwp1eb p1eb 0 90f
cwp2 p2 0 90f
cwp2b p2b 0 90f
cwlclk lclk 0 90f

* ENCODER CLOCK
* 21 sg13g2_dfrbpq_1 clock pins at 2.97 fF (rise capacitance, typical Liberty) and 20 fF of wire
ceclk eclk 0 82f

.tran 5p {7*period}

.control
run
let half = v(dvdd)[0]/2

* GATE THRESHOLDS
* A gate between vin and a tap conducts once its nmos gate is 0.25 V above the lowest signal
* (0.35 V) or its pmos gate 0.25 V below the highest (0.85 V). Both levels are 0.6 V. The input
* gate's nmos sits on the bootstrapped line, its pmos on p1b.
let nmos_on = 0.35 + 0.25
let pmos_on = 0.85 - 0.25

* Periods 3 to 5 are measured, from one quarter period before their clk rise.
let nonoverlap = 1
let gap_to_p1 = 1
let gap_to_p2 = 1
let lead_min = 1
let lead_max = 0
let window = 1
let skew = 0
let cycle = 3
let measured = 0
let power_found = 0
while cycle < 6
  meas tran clk_rise when v(clk)=$&half rise=$&cycle
  let cycle_next = cycle + 1
  meas tran clk_next when v(clk)=$&half rise=$&cycle_next
  let start = clk_rise - (clk_next - clk_rise)/4
  let start_next = clk_next - (clk_next - clk_rise)/4

  meas tran p2_fall when v(p2)=$&half fall=1 td=$&start
  meas tran p2b_rise when v(p2b)=$&half rise=1 td=$&start
  meas tran p1_rise when v(p1)=$&half rise=1 td=$&start
  meas tran p1b_fall when v(p1b)=$&half fall=1 td=$&start
  meas tran p1e_rise when v(p1e)=$&half rise=1 td=$&start
  meas tran p1eb_fall when v(p1eb)=$&half fall=1 td=$&start
  meas tran p1e_fall when v(p1e)=$&half fall=1 td=$&p1e_rise
  meas tran p1eb_rise when v(p1eb)=$&half rise=1 td=$&p1e_rise
  meas tran p1_fall when v(p1)=$&half fall=1 td=$&p1_rise
  meas tran p1b_rise when v(p1b)=$&half rise=1 td=$&p1_rise
  meas tran p2_rise when v(p2)=$&half rise=1 td=$&p1_fall
  meas tran p2b_fall when v(p2b)=$&half fall=1 td=$&p1_fall
  meas tran lclk_rise when v(lclk)=$&half rise=1 td=$&p2_rise
  meas tran p1_next when v(p1)=$&half rise=1 td=$&start_next

  let edges = p2_fall + p2b_rise + p1_rise + p1b_fall + p1e_rise + p1eb_fall + p1e_fall
  let edges = edges + p1eb_rise + p1_fall + p1b_rise + p2_rise + p2b_fall + lclk_rise + p1_next
  let measured = measured + 1 + 0*edges

  * Every pair of devices that can join vin to the tap through xp, at the gates' thresholds
  meas tran ref_off_n when v(p2)=$&nmos_on fall=1 td=$&start
  meas tran ref_off_p when v(p2b)=$&pmos_on rise=1 td=$&start
  meas tran input_on_n when v(bst)=$&nmos_on rise=1 td=$&start
  meas tran input_on_p when v(p1b)=$&pmos_on fall=1 td=$&start
  meas tran input_off_n when v(bst)=$&nmos_on fall=1 td=$&p1_rise
  meas tran input_off_p when v(p1b)=$&pmos_on rise=1 td=$&p1_rise
  meas tran ref_on_n when v(p2)=$&nmos_on rise=1 td=$&p1_fall
  meas tran ref_on_p when v(p2b)=$&pmos_on fall=1 td=$&p1_fall
  let edges = ref_off_n + ref_off_p + input_on_n + input_on_p + input_off_n + input_off_p + ref_on_n + ref_on_p
  let measured = measured + 0*edges
  let gap_first = min(input_on_n, input_on_p) - max(ref_off_n, ref_off_p)
  let gap_second = min(ref_on_n, ref_on_p) - max(input_off_n, input_off_p)
  let lead = p1_fall - p1e_fall
  let wait = p1_next - lclk_rise
  let gap_to_p1 = min(gap_to_p1, gap_first)
  let gap_to_p2 = min(gap_to_p2, gap_second)
  if gap_first < nonoverlap
    let nonoverlap = gap_first
  end
  if gap_second < nonoverlap
    let nonoverlap = gap_second
  end
  if lead < lead_min
    let lead_min = lead
  end
  if lead > lead_max
    let lead_max = lead
  end
  if wait < window
    let window = wait
  end

  * SKEW
  let offsets = vector(6)
  let offsets[0] = abs(p1_rise - p1b_fall)
  let offsets[1] = abs(p1_fall - p1b_rise)
  let offsets[2] = abs(p2_rise - p2b_fall)
  let offsets[3] = abs(p2_fall - p2b_rise)
  let offsets[4] = abs(p1e_rise - p1eb_fall)
  let offsets[5] = abs(p1e_fall - p1eb_rise)
  if vecmax(offsets) > skew
    let skew = vecmax(offsets)
  end

  * A measure that fails keeps its old value, so every value is dropped after use.
  * A missing one then stops the count above.
  unlet edges start start_next cycle_next clk_rise clk_next p2_fall p2b_rise p1_rise p1b_fall p1e_rise p1eb_fall p1e_fall
  unlet p1eb_rise p1_fall p1b_rise p2_rise p2b_fall lclk_rise p1_next
  unlet ref_off_n ref_off_p input_on_n input_on_p input_off_n input_off_p ref_on_n ref_on_p
  let cycle = cycle + 1
end

* POWER
meas tran clk_first when v(clk)=$&half rise=2
meas tran clk_last when v(clk)=$&half rise=6
meas tran supply_current avg i(vdvdd) from=$&clk_first to=$&clk_last
let power = -supply_current*v(dvdd)[0]*1e3
let power_found = 1 + 0*power

* FIGURES
* Figures are printed only when every edge of the three periods was found.
if measured = 3 & power_found = 1
  let nonoverlap_ps = nonoverlap*1e12
  let p1e_lead_min_ps = lead_min*1e12
  let p1e_lead_max_ps = lead_max*1e12
  let latch_window_ns = window*1e9
  let complement_skew_ps = skew*1e12
  let gap_to_p1_ps = gap_to_p1*1e12
  let gap_to_p2_ps = gap_to_p2*1e12
  echo "nonoverlap_ps = $&nonoverlap_ps"
  echo "gap_to_p1_ps = $&gap_to_p1_ps"
  echo "gap_to_p2_ps = $&gap_to_p2_ps"
  echo "p1e_lead_min_ps = $&p1e_lead_min_ps"
  echo "p1e_lead_max_ps = $&p1e_lead_max_ps"
  echo "latch_window_ns = $&latch_window_ns"
  echo "complement_skew_ps = $&complement_skew_ps"
  echo "clkgen_power_mw = $&power"
else
  echo "error: $&measured of 3 periods measured, power found $&power_found"
end
.endc
.end

Clock generator timing and power
.param fsample=250e6
.param period={1/fsample}
.option vntol=1e-5

* SUPPLIES
* The clk buffer has its own supply so that clkgen_power_mw holds the clock generator and its loads alone.
vdvdd dvdd 0 {dvdd}
vsource source_supply 0 {vdd}

* CLOCK
vclk clk_source 0 pulse(0 {dvdd} {period/4} 50p 50p {period/2-50p} {period})
xsource clk clk_source source_supply 0 sg13g2_buf_4

* GENERATOR
xdut clk p1 p1b p1e p1eb p2 p2b lclk eclk dvdd 0 lofaz_clkgen

* LOADS
* switch gates and dummies of 15 slices (about 1.5 fF/um) with 90 fF of line
cp1 p1 0 810f
cp1b p1b 0 990f
cp2 p2 0 810f
cp2b p2b 0 990f
cp1e p1e 0 270f
cp1eb p1eb 0 390f
clclk lclk 0 180f
ceclk eclk 0 80f

.tran 5p {7*period}

.control
run
let half = v(dvdd)[0]/2

* GATE THRESHOLDS
* A gate between vin and a tap conducts once its nmos gate is 0.25 V above the lowest signal
* (0.35 V) or its pmos gate 0.25 V below the highest (0.85 V). Both levels are 0.6 V.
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
  meas tran input_on_n when v(p1)=$&nmos_on rise=1 td=$&start
  meas tran input_on_p when v(p1b)=$&pmos_on fall=1 td=$&start
  meas tran input_off_n when v(p1)=$&nmos_on fall=1 td=$&p1_rise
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

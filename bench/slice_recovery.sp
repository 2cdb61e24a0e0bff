Lofaz slice recovery from a full-scale step
* Seven slices find their thresholds together. Slices 1, 3, 4 and 6 see the far end of the
* range for three samples before the searched one, and slices 2, 5 and 7 see the searched
* input throughout. The searches move the input sources with alter and no reset.
.include $ROOT/bench/input_line.spice
.param period = 4n

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias avdd ibias 20u
xbias ibias nbias 0 lofaz_bias
* starting guesses for the bias diode and for the nodes of the isolated p-wells, without which
* the operating point fails at ss_cold (a few mismatch samples) and at ss_hot (the isolbox diodes)
.nodeset v(ibias)=0.5 v(nbias)=0.5 v(taplow)=0.38125 v(tapmid)=0.6 v(taphigh)=0.81875
.nodeset v(in1)={before1} v(in2)={before2} v(in3)={before3} v(in4)={before4} v(in5)={before5} v(in6)={before6} v(in7)={before7}
* Newton from the guesses alone failed with fs devices at 1.08 V and -40 C, so the solver goes
* straight to gmin stepping
.option noopiter

* TAPS
* ref1, ref8 and ref15, each through its own Thevenin resistance in the ladder (25 ohm segments, 2 ohm ends)
vtaplow taplow_s 0 0.38125
rtaplow taplow_s taplow 25
vtapmid tapmid_s 0 0.6
rtapmid tapmid_s tapmid 101
vtaphigh taphigh_s 0 0.81875
rtaphigh taphigh_s taphigh 25

* INPUTS
* starting inputs, moved by alter
.param before1=0.85 after1=0.38125 before2=0.38125 after2=0.38125 before3=0.35 after3=0.6 before4=0.85 after4=0.6 before5=0.6 after5=0.6 before6=0.35 after6=0.81875 before7=0.81875 after7=0.81875
* the input steps during p2 of the third sample
vs1 in1_s 0 DC {before1} PWL(0 {before1} 9.1n {before1} 9.2n {after1})
rs1 in1_s in1 50
vs2 in2_s 0 DC {before2} PWL(0 {before2} 9.1n {before2} 9.2n {after2})
rs2 in2_s in2 50
vs3 in3_s 0 DC {before3} PWL(0 {before3} 9.1n {before3} 9.2n {after3})
rs3 in3_s in3 50
vs4 in4_s 0 DC {before4} PWL(0 {before4} 9.1n {before4} 9.2n {after4})
rs4 in4_s in4 50
vs5 in5_s 0 DC {before5} PWL(0 {before5} 9.1n {before5} 9.2n {after5})
rs5 in5_s in5 50
vs6 in6_s 0 DC {before6} PWL(0 {before6} 9.1n {before6} 9.2n {after6})
rs6 in6_s in6 50
vs7 in7_s 0 DC {before7} PWL(0 {before7} 9.1n {before7} 9.2n {after7})
rs7 in7_s in7 50

* CLOCKS
* clk starts high, so the operating point is found with the feedback switches closed. Nothing
* moves before the first fall, so it comes at 0.5 ns rather than half a period.
vclk clk_s 0 PULSE({dvdd} 0 0.5n 50p 50p {period/2 - 50p} {period})
rclk clk_s clk 50
xclkgen clk p1 p1b p1e p1eb p2 p2b lclk eclk p1r_n dvdd 0 lofaz_clkgen
* the eight other slices on the phase lines; p1 carries about 15 fF less a slice, since the
* input gate's 8 um nmos sits on the bootstrapped line
cp1 p1 0 360f
cp1b p1b 0 600f
cp1e p1e 0 180f
cp1eb p1eb 0 250f
cp2 p2 0 480f
cp2b p2b 0 600f
clclk lclk 0 130f
celk eclk 0 60f

* SLICES
* Each input has its own bootstrap, which drives the slice's input gate and the other
* fourteen on that line, as in the macro. The macro's generator drives one bootstrap, so the
* first takes p1e and the p1e request from the generator and the other six take copies of
* them that load nothing. With all seven on the generator, p1r_n fell in 1.2 ns instead of
* about 0.2 ns at ss_cold and held the lines down through the first half of p1.
xline1 in1 bst1 p1e p1r_n avdd dvdd 0 input_line
ep1e p1ec 0 p1e 0 1
ep1r p1rc 0 p1r_n 0 1
xslice1 in1 taplow p1 p1b p1e p1eb p2 p2b bst1 lclk nbias t1 avdd 0 lofaz_slice
xwells1 in1 taplow avdd 0 lofaz_slice_wells
ct1 t1 0 20f
xline2 in2 bst2 p1ec p1rc avdd dvdd 0 input_line
xslice2 in2 taplow p1 p1b p1e p1eb p2 p2b bst2 lclk nbias t2 avdd 0 lofaz_slice
xwells2 in2 taplow avdd 0 lofaz_slice_wells
ct2 t2 0 20f
xline3 in3 bst3 p1ec p1rc avdd dvdd 0 input_line
xslice3 in3 tapmid p1 p1b p1e p1eb p2 p2b bst3 lclk nbias t3 avdd 0 lofaz_slice
xwells3 in3 tapmid avdd 0 lofaz_slice_wells
ct3 t3 0 20f
xline4 in4 bst4 p1ec p1rc avdd dvdd 0 input_line
xslice4 in4 tapmid p1 p1b p1e p1eb p2 p2b bst4 lclk nbias t4 avdd 0 lofaz_slice
xwells4 in4 tapmid avdd 0 lofaz_slice_wells
ct4 t4 0 20f
xline5 in5 bst5 p1ec p1rc avdd dvdd 0 input_line
xslice5 in5 tapmid p1 p1b p1e p1eb p2 p2b bst5 lclk nbias t5 avdd 0 lofaz_slice
xwells5 in5 tapmid avdd 0 lofaz_slice_wells
ct5 t5 0 20f
xline6 in6 bst6 p1ec p1rc avdd dvdd 0 input_line
xslice6 in6 taphigh p1 p1b p1e p1eb p2 p2b bst6 lclk nbias t6 avdd 0 lofaz_slice
xwells6 in6 taphigh avdd 0 lofaz_slice_wells
ct6 t6 0 20f
xline7 in7 bst7 p1ec p1rc avdd dvdd 0 input_line
xslice7 in7 taphigh p1 p1b p1e p1eb p2 p2b bst7 lclk nbias t7 avdd 0 lofaz_slice
xwells7 in7 taphigh avdd 0 lofaz_slice_wells
ct7 t7 0 20f

.control
set noaskquit
save v(avdd) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)

* SEARCH
* Eleven halvings of plus or minus 0.25 V leave 0.25 mV. A slice that never leaves its
* previous decision ends at a limit, and its shift then fails the row. Two inputs bracket
* each threshold first, the tap and 15.6 mV on the side that the tap's decision names.
* A halving whose input lies outside the bracket is already decided and is not simulated,
* so every slice ends in the same step as in the plain search.
compose tap values 0.38125 0.38125 0.6 0.6 0.6 0.81875 0.81875
compose previous values 0.85 0 0.35 0.85 0 0.35 0
compose still values 0 1 0 0 1 0 1
let low = tap*0 - 0.25
let high = tap*0 + 0.25
let below = tap*0 - 0.25
let above = tap*0 + 0.25
let decided = tap*0
let known = tap*0
let trial = tap*0
let supply = 0
let level = 0
let index = 0
let needed = 0
let step = -2
while step < 11
  let known = tap*0
  let needed = 1
  if step = -1
    let trial = 0.015625 - 0.03125*decided
  end
  if step ge 0
    let trial = (low + high)/2
    let needed = 0
    foreach k 1 2 3 4 5 6 7
      let index = $k - 1
      if trial[index] ge above[index]
        let decided[index] = 1
        let known[index] = 1
      else
        if trial[index] le below[index]
          let decided[index] = 0
          let known[index] = 1
        else
          let needed = 1
        end
      end
    end
  end

  if needed
    let vtest = tap + trial
    let vprev = still*vtest + (1 - still)*previous
    let after1 = vtest[0]
    let before1 = vprev[0]
    alter @vs1[pwl] = [ 0 $&before1 9.1n $&before1 9.2n $&after1 ]
    alter @vs1[dc] = $&before1
    let after2 = vtest[1]
    let before2 = vprev[1]
    alter @vs2[pwl] = [ 0 $&before2 9.1n $&before2 9.2n $&after2 ]
    alter @vs2[dc] = $&before2
    let after3 = vtest[2]
    let before3 = vprev[2]
    alter @vs3[pwl] = [ 0 $&before3 9.1n $&before3 9.2n $&after3 ]
    alter @vs3[dc] = $&before3
    let after4 = vtest[3]
    let before4 = vprev[3]
    alter @vs4[pwl] = [ 0 $&before4 9.1n $&before4 9.2n $&after4 ]
    alter @vs4[dc] = $&before4
    let after5 = vtest[4]
    let before5 = vprev[4]
    alter @vs5[pwl] = [ 0 $&before5 9.1n $&before5 9.2n $&after5 ]
    alter @vs5[dc] = $&before5
    let after6 = vtest[5]
    let before6 = vprev[5]
    alter @vs6[pwl] = [ 0 $&before6 9.1n $&before6 9.2n $&after6 ]
    alter @vs6[dc] = $&before6
    let after7 = vtest[6]
    let before7 = vprev[6]
    alter @vs7[pwl] = [ 0 $&before7 9.1n $&before7 9.2n $&after7 ]
    alter @vs7[dc] = $&before7
    tran 20p 16n
    let supply = -10
    meas tran supply find v(avdd) at=15.9n
    if supply lt 0
      echo "slice_recovery: no supply level read"
      quit 1
    end
    foreach k 1 2 3 4 5 6 7
      let index = $k - 1
      if known[index] = 0
        let level = -10
        meas tran level find v(t$k) at=15.9n
        if level lt -5
          echo "slice_recovery: no level read on t$k"
          quit 1
        end
        let decided[index] = level gt supply/2
        if decided[index]
          let above[index] = min(above[index], trial[index])
        else
          let below[index] = max(below[index], trial[index])
        end
      end
    end
  end

  if step ge 0
    foreach k 1 2 3 4 5 6 7
      let index = $k - 1
      if decided[index]
        let high[index] = trial[index]
      else
        let low[index] = trial[index]
      end
    end
  end
  let step = step + 1
end

* SPLIT AT THE FOUND THRESHOLDS
* One more transient with every input at its found threshold, read at the searched sample's
* sampling instant. Both bottom plates then move to the same tap in p2, so the preamp holds
* (gp - gn) + alpha (xn - xp), and a stepped slice's threshold moves against its still
* slice's by the differences of
*   vin - xp           xp lagging vin, already at the slice input
*   xn - ref           the tap side, already at the slice input
*   (gp - gn)/alpha    the top plates, referred through the gain from bottom to top plate
* which add up to the shift within the search's 0.25 mV and the preamp's nonlinearity. vin is
* the source's level, so the xp part holds the drop across the 50 ohm source too, and ref is
* the tap node that the two slices share. alpha is fitted over the still slices in the next
* sample, with their inputs 20 mV above their thresholds: the change of gp - gn against that
* of xp - xn from the sampling instant to 20 ps before lclk rises, so that a slice whose bottom
* plate moves little weighs little. That step comes after the searched sample's instant.
let vtest = tap + (low + high)/2
let vprev = still*vtest + (1 - still)*previous
let vnext = vtest + 0.02*still
foreach k 1 2 3 4 5 6 7
  let index = $k - 1
  let before = vprev[index]
  let after = vtest[index]
  let next = vnext[index]
  alter @vs{$k}[pwl] = [ 0 $&before 9.1n $&before 9.2n $&after 13.1n $&after 13.2n $&next ]
  alter @vs{$k}[dc] = $&before
end
save v(p1e) v(lclk) v(taplow) v(tapmid) v(taphigh)
foreach k 1 2 3 4 5 6 7
  save v(xslice{$k}.xp) v(xslice{$k}.xn) v(xslice{$k}.gp) v(xslice{$k}.gn)
end
tran 20p 18.6n
let supply = -10
meas tran supply find v(avdd) at=1n
if supply lt 0
  echo "slice_recovery: no supply level read in the split"
  quit 1
end
let half = supply/2
* the first falls of p1e after 11 ns and after 15 ns are the searched sample's instant and the next
let sampled = -1
meas tran sampled when v(p1e)=$&half fall=1 td=11n
let again = -1
meas tran again when v(p1e)=$&half fall=1 td=15n
let latched = -1
meas tran latched when v(lclk)=$&half rise=1 td=$&again
if (sampled lt 11e-9) | (again lt 15e-9) | (latched le again)
  echo "slice_recovery: the split's instants were not found"
  quit 1
end
let compared = latched - 20e-12

* SHIFTS AGAINST THE STILL SLICES
let found = 1000*(low + high)/2
let shift_low = found[0] - found[1]
let shift_mid_up = found[2] - found[4]
let shift_mid_down = found[3] - found[4]
let shift_high = found[5] - found[6]
let shift = max(max(abs(shift_low), abs(shift_high)), max(abs(shift_mid_up), abs(shift_mid_down)))

let threshold = tap + (low + high)/2
let tapnode = tap*0
let reads = 0
let node = -10
meas tran node find v(taplow) at=$&sampled
let tapnode[0] = node
let tapnode[1] = node
let reads = reads + (node gt 0)
let node = -10
meas tran node find v(tapmid) at=$&sampled
let tapnode[2] = node
let tapnode[3] = node
let tapnode[4] = node
let reads = reads + (node gt 0)
let node = -10
meas tran node find v(taphigh) at=$&sampled
let tapnode[5] = node
let tapnode[6] = node
let reads = reads + (node gt 0)

let lag = tap*0
let side = tap*0
let plates = tap*0
let moved = 0
let dragged = 0
foreach k 1 2 3 4 5 6 7
  let index = $k - 1
  let xp_at = -10
  let xn_at = -10
  let gp_at = -10
  let gn_at = -10
  meas tran xp_at find v(xslice{$k}.xp) at=$&sampled
  meas tran xn_at find v(xslice{$k}.xn) at=$&sampled
  meas tran gp_at find v(xslice{$k}.gp) at=$&sampled
  meas tran gn_at find v(xslice{$k}.gn) at=$&sampled
  let reads = reads + (xp_at gt 0) + (xn_at gt 0) + (gp_at gt 0) + (gn_at gt 0)
  let lag[index] = threshold[index] - xp_at
  let side[index] = xn_at - tapnode[index]
  let plates[index] = gp_at - gn_at
  if still[index]
    let xp_at = -10
    let xn_at = -10
    let gp_at = -10
    let gn_at = -10
    let xp_late = -10
    let xn_late = -10
    let gp_late = -10
    let gn_late = -10
    meas tran xp_at find v(xslice{$k}.xp) at=$&again
    meas tran xn_at find v(xslice{$k}.xn) at=$&again
    meas tran gp_at find v(xslice{$k}.gp) at=$&again
    meas tran gn_at find v(xslice{$k}.gn) at=$&again
    meas tran xp_late find v(xslice{$k}.xp) at=$&compared
    meas tran xn_late find v(xslice{$k}.xn) at=$&compared
    meas tran gp_late find v(xslice{$k}.gp) at=$&compared
    meas tran gn_late find v(xslice{$k}.gn) at=$&compared
    let reads = reads + (xp_at gt 0) + (xn_at gt 0) + (gp_at gt 0) + (gn_at gt 0)
    let reads = reads + (xp_late gt 0) + (xn_late gt 0) + (gp_late gt 0) + (gn_late gt 0)
    let moved = moved + ((xp_late - xn_late) - (xp_at - xn_at))^2
    let dragged = dragged + ((gp_late - gn_late) - (gp_at - gn_at))*((xp_late - xn_late) - (xp_at - xn_at))
  end
end
* three taps, four nodes on each slice and eight more on each still slice
if reads ne 55
  echo "slice_recovery: $&reads of 55 split reads taken"
  quit 1
end
if sqrt(moved) lt 0.01
  echo "slice_recovery: the still slices' bottom plates moved by less than 10 mV in p2"
  quit 1
end
let alpha = dragged/moved
if (alpha lt 0.2) | (alpha gt 1)
  echo "slice_recovery: alpha read outside 0.2 to 1"
  quit 1
end
let part_xp = 1000*lag
let part_tap = 1000*side
let part_top = 1000*plates/alpha

* FIGURES
echo "alpha = $&alpha"
compose stepped values 0 2 3 5
compose matching values 1 4 4 6
let shifts = vector(4)
let shifts[0] = shift_low
let shifts[1] = shift_mid_up
let shifts[2] = shift_mid_down
let shifts[3] = shift_high
let pair = 0
foreach name low mid_up mid_down high
  let one = stepped[pair]
  let other = matching[pair]
  let shift_part = shifts[pair]
  let xp_part = part_xp[one] - part_xp[other]
  let tap_part = part_tap[one] - part_tap[other]
  let top_part = part_top[one] - part_top[other]
  let sum = xp_part + tap_part + top_part
  echo "shift_{$name}_mv = $&shift_part"
  echo "split_{$name}_xp_mv = $&xp_part"
  echo "split_{$name}_tap_mv = $&tap_part"
  echo "split_{$name}_top_mv = $&top_part"
  echo "split_{$name}_sum_mv = $&sum"
  let pair = pair + 1
end
echo "shift_mv = $&shift"
.endc
.end

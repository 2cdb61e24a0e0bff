Lofaz slice recovery from a full-scale step
* Seven slices find their thresholds together. Four of them see an end of the range for
* three samples before the searched one, and three see the searched input throughout.
* The searches move the input sources with alter and no reset.
.param period = 4n

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias avdd ibias 20u
xbias ibias nbias 0 lofaz_bias
* a starting guess for the diode, without which a few mismatch samples at ss_cold find no operating point
.nodeset v(ibias)=0.5 v(nbias)=0.5

* TAPS
* the second, seventh and fourteenth taps, through their ladder resistance
vtaplow taplow_s 0 0.4125
rtaplow taplow_s taplow 44
vtapmid tapmid_s 0 0.5375
rtapmid tapmid_s tapmid 98
vtaphigh taphigh_s 0 0.7875
rtaphigh taphigh_s taphigh 44

* INPUTS
* the input steps during p2 of the third sample
vlow_step in_low_step_s 0 PWL(0 0.85 10.6n 0.85 10.7n 0.4125)
rlow_step in_low_step_s in_low_step 50
vlow_still in_low_still_s 0 PWL(0 0.4125 10.6n 0.4125 10.7n 0.4125)
rlow_still in_low_still_s in_low_still 50
vmid_up in_mid_up_s 0 PWL(0 0.35 10.6n 0.35 10.7n 0.5375)
rmid_up in_mid_up_s in_mid_up 50
vmid_down in_mid_down_s 0 PWL(0 0.85 10.6n 0.85 10.7n 0.5375)
rmid_down in_mid_down_s in_mid_down 50
vmid_still in_mid_still_s 0 PWL(0 0.5375 10.6n 0.5375 10.7n 0.5375)
rmid_still in_mid_still_s in_mid_still 50
vhigh_step in_high_step_s 0 PWL(0 0.35 10.6n 0.35 10.7n 0.7875)
rhigh_step in_high_step_s in_high_step 50
vhigh_still in_high_still_s 0 PWL(0 0.7875 10.6n 0.7875 10.7n 0.7875)
rhigh_still in_high_still_s in_high_still 50

* CLOCKS
* clk starts high, so the operating point is found with the feedback switches closed
vclk clk_s 0 PULSE({dvdd} 0 {period/2} 50p 50p {period/2 - 50p} {period})
rclk clk_s clk 50
xclkgen clk p1 p1b p1e p1eb p2 p2b lclk eclk dvdd 0 lofaz_clkgen
* the eight other slices on the phase lines
cp1 p1 0 480f
cp1b p1b 0 600f
cp1e p1e 0 180f
cp1eb p1eb 0 250f
cp2 p2 0 480f
cp2b p2b 0 600f
clclk lclk 0 130f
celk eclk 0 60f

* SLICES
xlow_step in_low_step taplow p1 p1b p1e p1eb p2 p2b lclk nbias t_low_step avdd 0 lofaz_slice
ctlow_step t_low_step 0 20f
xlow_still in_low_still taplow p1 p1b p1e p1eb p2 p2b lclk nbias t_low_still avdd 0 lofaz_slice
ctlow_still t_low_still 0 20f
xmid_up in_mid_up tapmid p1 p1b p1e p1eb p2 p2b lclk nbias t_mid_up avdd 0 lofaz_slice
ctmid_up t_mid_up 0 20f
xmid_down in_mid_down tapmid p1 p1b p1e p1eb p2 p2b lclk nbias t_mid_down avdd 0 lofaz_slice
ctmid_down t_mid_down 0 20f
xmid_still in_mid_still tapmid p1 p1b p1e p1eb p2 p2b lclk nbias t_mid_still avdd 0 lofaz_slice
ctmid_still t_mid_still 0 20f
xhigh_step in_high_step taphigh p1 p1b p1e p1eb p2 p2b lclk nbias t_high_step avdd 0 lofaz_slice
cthigh_step t_high_step 0 20f
xhigh_still in_high_still taphigh p1 p1b p1e p1eb p2 p2b lclk nbias t_high_still avdd 0 lofaz_slice
cthigh_still t_high_still 0 20f

.control
set noaskquit
save v(avdd) v(t_low_step) v(t_low_still) v(t_mid_up) v(t_mid_down) v(t_mid_still) v(t_high_step) v(t_high_still)
let low_low_step = -0.032
let high_low_step = 0.032
let low_low_still = -0.032
let high_low_still = 0.032
let low_mid_up = -0.032
let high_mid_up = 0.032
let low_mid_down = -0.032
let high_mid_down = 0.032
let low_mid_still = -0.032
let high_mid_still = 0.032
let low_high_step = -0.032
let high_high_step = 0.032
let low_high_still = -0.032
let high_high_still = 0.032
let level = 0
let supply = 0
let trial = 0
let vtest = 0
let step = 0
while step < 8
  let trial = (low_low_step + high_low_step)/2
  let vtest = 0.4125 + trial
  alter @vlow_step[pwl] = [ 0 0.85 10.6n 0.85 10.7n $&vtest ]
  let trial = (low_low_still + high_low_still)/2
  let vtest = 0.4125 + trial
  alter @vlow_still[pwl] = [ 0 $&vtest 10.6n $&vtest 10.7n $&vtest ]
  let trial = (low_mid_up + high_mid_up)/2
  let vtest = 0.5375 + trial
  alter @vmid_up[pwl] = [ 0 0.35 10.6n 0.35 10.7n $&vtest ]
  let trial = (low_mid_down + high_mid_down)/2
  let vtest = 0.5375 + trial
  alter @vmid_down[pwl] = [ 0 0.85 10.6n 0.85 10.7n $&vtest ]
  let trial = (low_mid_still + high_mid_still)/2
  let vtest = 0.5375 + trial
  alter @vmid_still[pwl] = [ 0 $&vtest 10.6n $&vtest 10.7n $&vtest ]
  let trial = (low_high_step + high_high_step)/2
  let vtest = 0.7875 + trial
  alter @vhigh_step[pwl] = [ 0 0.35 10.6n 0.35 10.7n $&vtest ]
  let trial = (low_high_still + high_high_still)/2
  let vtest = 0.7875 + trial
  alter @vhigh_still[pwl] = [ 0 $&vtest 10.6n $&vtest 10.7n $&vtest ]
  tran 20p 17.5n
  meas tran supply find v(avdd) at=17.4n
  let trial = (low_low_step + high_low_step)/2
  meas tran level find v(t_low_step) at=17.4n
  if level gt supply/2
    let high_low_step = trial
  else
    let low_low_step = trial
  end
  let trial = (low_low_still + high_low_still)/2
  meas tran level find v(t_low_still) at=17.4n
  if level gt supply/2
    let high_low_still = trial
  else
    let low_low_still = trial
  end
  let trial = (low_mid_up + high_mid_up)/2
  meas tran level find v(t_mid_up) at=17.4n
  if level gt supply/2
    let high_mid_up = trial
  else
    let low_mid_up = trial
  end
  let trial = (low_mid_down + high_mid_down)/2
  meas tran level find v(t_mid_down) at=17.4n
  if level gt supply/2
    let high_mid_down = trial
  else
    let low_mid_down = trial
  end
  let trial = (low_mid_still + high_mid_still)/2
  meas tran level find v(t_mid_still) at=17.4n
  if level gt supply/2
    let high_mid_still = trial
  else
    let low_mid_still = trial
  end
  let trial = (low_high_step + high_high_step)/2
  meas tran level find v(t_high_step) at=17.4n
  if level gt supply/2
    let high_high_step = trial
  else
    let low_high_step = trial
  end
  let trial = (low_high_still + high_high_still)/2
  meas tran level find v(t_high_still) at=17.4n
  if level gt supply/2
    let high_high_still = trial
  else
    let low_high_still = trial
  end
  let step = step + 1
end

* SHIFTS AGAINST THE STILL SLICES
let shift_low = 1000*((low_low_step + high_low_step) - (low_low_still + high_low_still))/2
let shift_mid_up = 1000*((low_mid_up + high_mid_up) - (low_mid_still + high_mid_still))/2
let shift_mid_down = 1000*((low_mid_down + high_mid_down) - (low_mid_still + high_mid_still))/2
let shift_high = 1000*((low_high_step + high_high_step) - (low_high_still + high_high_still))/2
let shift = max(max(abs(shift_low), abs(shift_high)), max(abs(shift_mid_up), abs(shift_mid_down)))
echo "shift_low_mv = $&shift_low"
echo "shift_mid_up_mv = $&shift_mid_up"
echo "shift_mid_down_mv = $&shift_mid_down"
echo "shift_high_mv = $&shift_high"
echo "shift_mv = $&shift"
.endc
.end

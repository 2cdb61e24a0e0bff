Lofaz slice offset by successive approximation

* The search moves only the input source, with alter and no reset, so every step
* tests the same mismatch draw. The last two inputs are applied again at the end
* and must give the same decisions.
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
* Newton from the guess alone still failed for one sample, so the solver goes straight to gmin stepping
.option noopiter
vtap tap_s 0 {vtap}
rtap tap_s ref 100                           ; Thevenin resistance of a mid-ladder tap

* INPUT
vin vin_s 0 {vtap}
rin vin_s vin 50

* CLOCKS
* clk starts high, so the operating point is found with the feedback switches closed. Nothing
* moves before the first fall, so it comes at 0.5 ns rather than half a period.
vclk clk_s 0 PULSE({dvdd} 0 0.5n 50p 50p {period/2 - 50p} {period})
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
let level = 0
let supply = 0
let half = 0
let lclk_at = 0
let before = 0
let dplus = 0
let dminus = 0
let up = 0
let down = 0
let decision = 0
let made = 0
let trial = 0
let vtest = 0
let low = -0.032
let high = 0.032
let below = -0.032
let above = 0.032
let tested6 = 0
let tested7 = 0
let decided6 = 0
let decided7 = 0
let repeat_failures = 0

* SEARCH
* Eight halvings of +/-32 mV leave 0.25 mV. Two inputs bracket the threshold first, the tap
* and 4 mV on the side that the tap's decision names. A halving whose input lies outside the
* bracket is already decided and is not simulated, so the search ends in the same step as
* the plain one. Every simulated input is read at the third decision after its operating
* point, because the threshold still moves by up to 0.75 mV between the second and fourth.
let step = -2
while step < 8
  let made = 1
  if step = -2
    let trial = 0
  end
  if step = -1
    let trial = 0.004 - 0.008*decision
  end
  if step ge 0
    let trial = (low + high)/2
    if trial ge above
      let decision = 1
      let made = 0
    end
    if trial le below
      let decision = 0
      let made = 0
    end
  end
  if made
    let vtest = 0.6 + trial
    alter vin dc = $&vtest
    tran 20p 11.5n
    meas tran level find v(t) at=11.4n
    meas tran supply find v(avdd) at=11.4n
    let decision = level gt supply/2
    if decision
      let above = min(above, trial)
    else
      let below = max(below, trial)
    end
  end
  if step = 6
    let tested6 = trial
    let decided6 = decision
  end
  if step = 7
    let tested7 = trial
    let decided7 = decision
  end
  if step ge 0
    if decision
      let high = trial
    else
      let low = trial
    end
  end
  let step = step + 1
end

* REPEAT CHECK
let vtest = 0.6 + tested6
alter vin dc = $&vtest
tran 20p 11.5n
meas tran level find v(t) at=11.4n
meas tran supply find v(avdd) at=11.4n
if (level gt supply/2) ne decided6
  let repeat_failures = repeat_failures + 1
end
let vtest = 0.6 + tested7
alter vin dc = $&vtest
tran 20p 11.5n
meas tran level find v(t) at=11.4n
meas tran supply find v(avdd) at=11.4n
if (level gt supply/2) ne decided7
  let repeat_failures = repeat_failures + 1
end

* GAIN TO THE LATCH INPUT
alter vin dc = 0.61
tran 20p 11.5n
meas tran supply find v(avdd) at=11.4n
let half = supply/2
meas tran lclk_at when v(lclk)=$&half rise=3
let before = lclk_at - 20e-12
meas tran dplus find v(xslice.dp) at=$&before
meas tran dminus find v(xslice.dn) at=$&before
let up = dplus - dminus
alter vin dc = 0.59
tran 20p 11.5n
meas tran supply find v(avdd) at=11.4n
let half = supply/2
meas tran lclk_at when v(lclk)=$&half rise=3
let before = lclk_at - 20e-12
meas tran dplus find v(xslice.dp) at=$&before
meas tran dminus find v(xslice.dn) at=$&before
let down = dplus - dminus

let offset = 1000*(low + high)/2
let gain = (up - down)/0.02
echo "offset_mv = $&offset"
echo "repeat_failures = $&repeat_failures"
echo "a_alpha = $&gain"
.endc
.end

Latch decision time and power, 23 mV through 3.5 kohm, both polarities
* common mode of the preamp outputs in unity feedback, 0.36 to 0.37 V below avdd (preamp_loop)
.param overdrive=23m common={vdd-0.36}
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam overdrive={overdrive}

* SUPPLIES
vlatch avdd 0 {vdd}
vdriver dvdd 0 {vdd}

* CLOCK
* lclk rises at 1, 5, 9 and 13 ns and stays high for half the period
vclock ck 0 pulse(0 {vdd} 1n 60p 60p 1.94n 4n)
xdriver lclk ck dvdd 0 sg13g2_buf_2
cwire lclk 0 20f

* INPUT
* the sign flips during each reset, so every decision after the first one
* starts from the opposite state
vcommon cm 0 {common}
vplus sp cm pulse({-overdrive/2} {overdrive/2} 3.5n 100p 100p 3.9n 8n)
vminus sn cm pulse({overdrive/2} {-overdrive/2} 3.5n 100p 100p 3.9n 8n)
rplus sp inp 3.5k
rminus sn inn 3.5k

* LATCH AND LOAD
xdut inp inn lclk q qb avdd 0 lofaz_latch
cq q 0 25f
cqb qb 0 25f

.control
save v(lclk) v(q) v(qb) v(inp) v(inn) v(sp) v(sn) i(vlatch)
tran 2p 13n

* DECISION TIMES
meas tran clock_second when v(lclk)=$&half rise=2
meas tran q_rise when v(q)=$&half rise=1 from=5n to=9n
meas tran clock_third when v(lclk)=$&half rise=3
meas tran q_fall when v(q)=$&half fall=1 from=9n to=13n
let rise_ns = (q_rise - clock_second)*1e9
let fall_ns = (q_fall - clock_third)*1e9
let decision_ns = max(rise_ns, fall_ns)

* POWER OVER TWO TOGGLING CYCLES
meas tran charge integ i(vlatch) from=4.5n to=12.5n
let latch_power_uw = -charge*$&supply/8n*1e6

* KICKBACK DURING THE SECOND DECISION
let kick = v(inp) - v(sp)
let kick_diff = v(inp) - v(inn) - $&overdrive
meas tran kick_low min kick from=4.9n to=7n
meas tran kick_high max kick from=4.9n to=7n
meas tran kick_diff_low min kick_diff from=4.9n to=7n
meas tran kick_diff_high max kick_diff from=4.9n to=7n
let kick_mv = max(abs(kick_low), abs(kick_high))*1e3
let kick_diff_mv = max(abs(kick_diff_low), abs(kick_diff_high))*1e3

echo "decision_ns = $&decision_ns"
echo "decision_rise_ns = $&rise_ns"
echo "decision_fall_ns = $&fall_ns"
echo "latch_power_uw = $&latch_power_uw"
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
.endc
.end

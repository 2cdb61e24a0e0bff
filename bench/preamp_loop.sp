Lofaz preamp auto-zero loop
* Tian's double injection breaks both feedback switches at the drain side, so the
* switch, Cp and the preamp input stay on the loop as in the slice.

* SUPPLY AND BIAS
vavdd avdd 0 {vdd}
ibias avdd ibias 20u
xbias ibias nbias 0 lofaz_bias
* starting guesses for the bias diode and for the nodes of the isolated p-wells, without which
* the operating point fails at ss_cold (a few mismatch samples) and at ss_hot (the isolbox diodes)
.nodeset v(ibias)=0.5 v(nbias)=0.5 v(vin)=0.6 v(ref)=0.6

* PHASE 1 LEVELS
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

* INPUT AND TAP
vin vsrc 0 0.6
rin vsrc vin 50
vref ref_s 0 0.6
rref ref_s ref 100                            ; Thevenin resistance of a mid-ladder tap

* SLICE FRONT END
xsi vin xp p1 p1b p1 vin vin lofaz_switch wn=8u wp=16u
xsrp ref xp p2 p2b p2 ref ref lofaz_switch wn=8u wp=16u
xsnp ref xn p1 p1b p1 ref ref lofaz_switch wn=8u wp=16u
xsnn ref xn p2 p2b p2 ref ref lofaz_switch wn=8u wp=16u
xsdn vin xn 0 avdd 0 vin vin lofaz_switch wn=8u wp=16u
xwells vin ref avdd 0 lofaz_slice_wells
xcp1 gp xp cap_cmim w=7.1u l=7.1u
xcp2 gp xp cap_cmim w=7.1u l=7.1u
xcn1 gn xn cap_cmim w=7.1u l=7.1u
xcn2 gn xn cap_cmim w=7.1u l=7.1u
cbp xp 0 4f
cbn xn 0 4f
cwp gp 0 18f                                   ; top-plate wiring of the drawn slice
cwn gn 0 18f
xpre gp gn dp dn nbias avdd 0 lofaz_preamp
xfp fp gp p1 p1b p1 avdd 0 lofaz_switch wn=1u wp=6u
xfn fn gn p1 p1b p1 avdd 0 lofaz_switch wn=1u wp=6u

* LATCH LOAD IN RESET
* lclk is low for the loop analysis, then one latch cycle gives the reset kick
vlclk lclk 0 PULSE(0 {vdd} 1n 50p 50p 1n 20n)
xlatch dp dn lclk q qb avdd 0 lofaz_latch
cq q 0 20f
cqb qb 0 22f                                  ; slight imbalance, so the latch decides
cwdp dp 0 3f
cwdn dn 0 3f

* LOOP BREAK
vip dp fp dc 0 ac 1
vin_ dn fn dc 0 ac -1
iip 0 dp dc 0 ac 0
iin 0 dn dc 0 ac 0

.control
set noaskquit
op
let vcm = (v(dp) + v(dn))/2
let vtail = v(xpre.tail)
echo "preamp_cm_v = $&vcm"
echo "tail_vds_v = $&vtail"

* voltage injection
ac dec 40 1e6 1e11
let v1 = (v(dp) - v(dn))/2
let i1 = (i(vip) - i(vin_))/2

* current injection
alter vip acmag=0
alter vin_ acmag=0
alter iip acmag=1
alter iin acmag=-1
ac dec 40 1e6 1e11
let v2 = (v(dp) - v(dn))/2
let i2 = (i(vip) - i(vin_))/2
let loop = -1/(1 - 1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
let gain = mag(loop)
let phase = 180/pi*cph(loop)
let freq = real(frequency)

* crossover by log interpolation
let n = length(gain)
let k = 1
let found = 0
while k < n
  if found = 0
    if gain[k] < 1
      let found = 1
      let w = log10(gain[k-1])/(log10(gain[k-1]) - log10(gain[k]))
      let fc = 10^(log10(freq[k-1]) + w*(log10(freq[k]) - log10(freq[k-1])))
      let pc = phase[k-1] + w*(phase[k] - phase[k-1])
    end
  end
  let k = k + 1
end
if found = 0
  echo "error: loop gain never crosses unity"
  quit 1
end
let pm = 180 + pc
let g0 = gain[0]
let fcg = fc/1e9
echo "loop_gain = $&g0"
echo "crossover_ghz = $&fcg"
echo "phase_margin_deg = $&pm"

* RESET KICK
* lclk falls at 2.1 ns. The sampling instant comes 1.35 ns later at 250 MS/s.
tran 10p 6n
meas tran g_kick find v(gp) at=2.2n
meas tran n_kick find v(gn) at=2.2n
meas tran g_sample find v(gp) at=3.45n
meas tran n_sample find v(gn) at=3.45n
meas tran g_final find v(gp) at=5.9n
meas tran n_final find v(gn) at=5.9n
let kick = 1000*abs((g_kick - n_kick) - (g_final - n_final))
let left = 1000*abs((g_sample - n_sample) - (g_final - n_final))
echo "kick_mv = $&kick"
echo "kick_left_mv = $&left"
.endc
.end

.subckt lofaz_switch a b on onb ngate nwell pwell wn=8u wp=16u
* sizes and bodies come from the instance
* ngate drives the main nmos alone: on for every gate but the input gate, whose nmos takes the
* bootstrapped line so that it sees about the supply as its drive at any input (lofaz_bootstrap);
* the pmos dummy stays on the clock, since the line's 2 V would overstress its oxide
* bottom-plate gates: both bodies on the driven side a, the nmos in an isolated p-well
* (isolbox one level up), which removes the body effect in mid-range at ss_cold
* feedback gates: nwell on avdd, pwell on vss
xmn a ngate b pwell sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xmp a onb b nwell sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}

* DUMMIES
* Half-size devices on the capacitor side, clocked in antiphase, take up the channel charge that
* the main pair releases onto a floating node: the feedback gate's top plate at the sampling edge.
* A bottom-plate gate never opens onto a floating plate, so there its dummies only add load.
xdn b onb b pwell sg13_lv_nmos w={wn/2} l=0.13u ng=1 ad={wn*0.17u} as={wn*0.17u} pd={wn+0.68u} ps={wn+0.68u}
xdp b on b nwell sg13_lv_pmos w={wp/2} l=0.13u ng=1 ad={wp*0.17u} as={wp*0.17u} pd={wp+0.68u} ps={wp+0.68u}
.ends

.subckt lofaz_switch a b on onb well avdd vss wn=8u wp=16u
* sizes and the pmos well come from the instance
* input and reference: wn=8u wp=16u, well on the driven side a, 2.7 kohm worst at ss_cold
* (0.55 V), against 19 kohm for wn=4u wp=8u with the well on avdd (doc/failures/switch_weak_spot.md)
* feedback: wn=1u wp=6u, well on avdd, 1.8 kohm at the 0.72 V preamp common mode, ss_cold
xmn a on b vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xmp a onb b well sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}

* DUMMIES
* Half-size devices on the capacitor side, clocked in antiphase, take up the channel charge that the main pair releases.
xdn b onb b vss sg13_lv_nmos w={wn/2} l=0.13u ng=1 ad={wn*0.17u} as={wn*0.17u} pd={wn+0.68u} ps={wn+0.68u}
xdp b on b well sg13_lv_pmos w={wp/2} l=0.13u ng=1 ad={wp*0.17u} as={wp*0.17u} pd={wp+0.68u} ps={wp+0.68u}
.ends

.subckt lofaz_bias ibias nbias vss
* DIODE
* two 2 um fingers at L = 1 um against fifteen in each tail, 150 uA at ratio 7.5
xmd ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* NBIAS LINE
* 1 pF cmim holds nbias against the tails' drain kick through Cgd of 15 tails
xcd nbias vss cap_cmim w=25.8u l=25.8u
xrf ibias nbias vss rppd w=1u l=7.4u b=0  ; 2 kohm with the decap filters the diode from the line
.ends

.subckt lofaz_preamp gp gn dp dn nbias avdd vss
* PAIR
* W20/L0.2 at 75 uA: gm/ID 18.6 at tt, 16.5 at ss_hot (gm/ID table, L = 0.2 um)
xm1 dp gp tail vss sg13_lv_nmos w=20u l=0.2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
xm2 dn gn tail vss sg13_lv_nmos w=20u l=0.2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u

* TAIL
* fifteen 2 um fingers against the two of the bias diode, 150 uA
xmt tail nbias vss vss sg13_lv_nmos w=30u l=1u ng=15 ad=5.7p as=6.46p pd=35.7u ps=38.06u

* LOADS
* 5 kohm rppd (260 ohm/sq x 19 + 70 ohm heads), the most drop that leaves the tail 0.2 V at ss_cold
xrp avdd dp vss rppd w=1u l=19u b=0
xrn avdd dn vss rppd w=1u l=19u b=0
.ends

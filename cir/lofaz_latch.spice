.subckt lofaz_latch inp inn lclk q qb avdd vss
* TAIL AND INPUT PAIR
xm0 tail lclk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u         $ 3u saves 0.03 ns at ss_cold but adds 10 % kick
xm1 xp inp tail vss sg13_lv_nmos w=10u l=0.2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ sweep point 10u/0.2u tail 2u, 23 mV: 0.80 ns at ss_cold; 2.8 mV a device
xm2 xn inn tail vss sg13_lv_nmos w=10u l=0.2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* CROSS-COUPLED PAIR
xm3 on op xp vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u              $ 5.0 mV a device, reaches the input times 0.5 to 0.68
xm4 op on xn vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm5 on op avdd avdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u         $ regeneration at ss_cold; 3.9 mV times 0.07 to 0.43
xm6 op on avdd avdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* RESET
xm7 on lclk avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm8 op lclk avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm9 xp lclk avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm10 xn lclk avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SR LATCH
* The buffers keep the NAND inputs off on and op. A NAND input loads its node
* with a capacitance that depends on the stored state, which gave more than
* 10 mV of hysteresis towards the previous decision.
xbn sn on avdd vss sg13g2_buf_1
xbp sp op avdd vss sg13g2_buf_1
xnq q sn qb avdd vss sg13g2_nand2_2                                                             $ 25 fF of flip-flop and wire on q and qb
xnqb qb sp q avdd vss sg13g2_nand2_2
.ends

* Bench fixture, included by the benches that hold fewer than fifteen slices on one input: the
* bootstrap of the input gates, its line's wire, and the nmos of the other fourteen input gates
* on that line.
.subckt input_line vin bst p1e p1r_n avdd dvdd vss
xboot vin bst p1e p1r_n avdd dvdd vss lofaz_bootstrap
cwbst bst vss 90f                                  $ the line along the slice column, as in the top netlist
* The fourteen other input gates' nmos as one device of their summed width, body on vin as in
* their isolated p-wells. Its far side is left open: the other slices' Cp would kick vin by
* their previous level here, where in the macro they come back from fourteen different taps.
xgates vin bst xo vin sg13_lv_nmos w=112u l=0.13u ng=1 ad=38.08p as=38.08p pd=224.68u ps=224.68u
.ends

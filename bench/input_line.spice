* Bench fixture, included by the benches that hold fewer than fifteen slices on one input: the
* bootstrap of the input gates, its line's wire, and the nmos of the other fourteen input gates
* on that line, as in the macro.
.subckt input_line vin bst p1e avdd dvdd vss
xboot vin bst p1e avdd dvdd vss lofaz_bootstrap
cwbst bst vss 90f                                  $ the line along the slice column, as in the top netlist
* the fourteen other input gates' nmos as one device of their summed width, body on vin as in
* their isolated p-wells, over their fourteen Cp (2.1 pF), whose top plates the loops hold in p1
xgates vin bst xo vin sg13_lv_nmos w=112u l=0.13u ng=1 ad=38.08p as=38.08p pd=224.68u ps=224.68u
xco1 xo vss cap_cmim w=26.6u l=26.6u
xco2 xo vss cap_cmim w=26.6u l=26.6u
.ends

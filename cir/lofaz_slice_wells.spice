.subckt lofaz_slice_wells vin ref avdd vss
* Isolated p-wells of one slice's bottom-plate gates. Magic extracts neither the isolbox nor
* its well capacitance, so they sit outside the drawn slice and every bench adds them.
xwellin vin avdd vss isolbox w=8u l=10u        $ input gate and replica, 24 um of nmos
xwellref ref avdd vss isolbox w=8u l=14u       $ the tap's three gates, 36 um of nmos
.ends

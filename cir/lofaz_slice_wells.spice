.subckt lofaz_slice_wells vin ref avdd vss
* Isolated p-wells of one slice's bottom-plate gates. Magic extracts neither the isolbox nor
* its well capacitance, so they sit outside the drawn slice and every bench adds them.
xwellin vin avdd vss isolbox w=9u l=12u        $ input gate and replica
xwellref ref avdd vss isolbox w=9u l=16u       $ the tap's three gates
.ends

# The bench fixture for the other input gates kicked vin

## What we saw

The first fixture for the fourteen other input gates put their summed Cp (2.1 pF) behind one
wide nmos. The node kept the previous sample's level through p2, so each new p1 shared it
with vin. After a step of 58 mV, vin dipped 45 mV and took 0.7 ns to come back at ss_hot, the
slice's auto-zero did not settle, and `slice_decision` read a wrong decision there.

## Cause

In the macro the other slices' bottom plates return from fourteen different taps, whose
sum against vin is close to zero near mid-range, not from the previous input. The fixture
made a kick that the macro does not have.

## Fix

The fixture keeps only the fourteen gates' nmos on the line, with the far side open. vin's
own kick at the start of p1 is left to the benches that hold all fifteen slices (`ladder_kick`,
`adc_ramp`, `adc_power`, the agreement's sine).

# Clock-split alignment pair stopped the cold operating point

## What the runs showed

A cross-coupled inverter pair between the two halves of the clock split (clk_n and clk_p)
brought the complement skew down to 27 ps at tt, but the operating point at ss_cold no
longer converged and the transient run aborted.

## Fix

The pair was taken out. The split is matched by cell sizing alone, which leaves 33 ps of
complement skew at tt and 51 ps at ss_cold (`clkgen_timing`, schematic).

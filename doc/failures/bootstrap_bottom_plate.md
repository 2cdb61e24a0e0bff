# The boost capacitor's bottom plate at the edges of p1

## What the runs showed

- With the bottom plate left floating when p1e rose, the line's first charge came out of the
  top plate and dragged both plates down. The bottom plate fell to -0.48 V at ss_cold and the
  line took 1.3 ns to rise, because its own switch to vin (gate on the line) only turned on
  as the line rose. `slice_decision` on the drawn slice gave a wrong decision at both slow
  corners (4.6 ns, A alpha -0.42 at ss_cold).
- With an nmos on p1e driving the bottom plate to vin at once, the top plate rose ahead of
  the line, and the pmos that charges it (gate on the line) returned a tenth of the boost to
  avdd. The input gate's resistance rose from 169 to 241 ohm at ss_cold.
- With the reset of the bottom plate on a nand of p1e and its buffered copy, the reset came
  back 30 ps after p1e fell, while the line still held the switch to vin on. vin was pulled
  118 mV down through the two devices before the top plates froze, and the drawn slice's
  `slice_decision` decided wrong at ss_hot (4.61 ns).

## Cause

The bottom plate must follow vin in p1 and sit at vss in p2, and its switch to vin is driven
by the line itself. Each edge of p1 therefore needs an order: at the start the line takes
its first charge while the bottom plate is held, and at the end the switch to vin is off
before the reset pulls the plate down.

## Fix

The reset is p1e through a buf_1 and an inv_4, so it lets go one buffer after p1e rises and
comes back one buffer after p1e falls, once the falling line has turned the switch to vin
off. The reset device is 32 um, which holds the bottom plate within 50 mV while the line
charges. The drawn slice then signs off at every corner (0.83 ns at ss_hot, 0.90 ns at
ss_cold, A alpha 1.81 to 2.32, `signoff run signoff/lofaz_slice.toml` on 695c979).

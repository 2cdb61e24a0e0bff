# Attempt 2 on the tap error after the p2 kick: precharge from the phase requests

The same coarse ladder and gate, with pc made from the requests instead of the lines: NOR3
of clk, the p1 request and the p2 request. pc then starts about one stage after p1 falls
and ends about one stage after p2 rises, since both requests lead their lines by the same
two driver stages that pc has.

Prediction. At tt the gap from p1 falling to p2 rising is 0.27 ns, and pc is expected to
take about 0.1 ns of it, which leaves about 0.17 ns of precharge alone. With the 0.11 ns
time constant of attempt 1, e^-1.5, about 21 % of the step, is left when p2 rises, plus a
coarse dip of about 60 mV. A far slice is then about 0.21 x 470 + 60, 160 mV, from its
fine tap, and a mid-range one 0.21 x 250 + 60, 110 mV. The fine ladder's charge and error
fall to about 40 %: about 7 mV at tt and 11 mV at ff_cold. The row stays missed.

| Corner | Predicted | Measured |
|---|---|---|
| tt | 7 mV | 26.2 mV |
| ff_cold | 11 mV | 33.9 mV |

Measured. pc never switched. The p2 request rises one stage after p1 falls, not two stages
before p2, so NOR3 saw a window of about 0.1 ns and gave a runt pulse of 60 mV. The coarse
gate stayed open, with its dummies on, and the figure shows what about 50 fF more on each
bottom plate costs: 30 % more charge gave 48 % more error at tt, because the remainder at
0.5 ns sits on the slow tail of the decay.

Both attempts show that a precharge cannot run ahead of p2 with today's phases. pc and p2
are made from p1 falling through the same kind of driver chain, so any precharge phase
needs p2 to wait for it. Three time constants of the coarse gate and the coarse ladder's
own dip need 0.4 to 0.5 ns at tt, and about 0.6 ns at ss_cold. Taken from the compare phase,
that brings the latch window at ss_hot from 1.05 ns to below its 0.8 ns row. Kept lclk at
its time instead, the fine gate would close only 0.16 ns before the latch fires, and the
coarse ladder's error would reach the decision.

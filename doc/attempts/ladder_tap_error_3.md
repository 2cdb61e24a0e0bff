# Attempt 3 on the tap error after the p2 kick: bottom-plate gates without dummies

The four gates on the bottom plates (input and reference gates of Cp and Cn) lose their
half-size dummies. Those dummies buy nothing here. Each of these gates opens while the
other bottom-plate gate is about to drive the plate, and the top plate then floats, so the
charge a gate leaves on its plate never reaches the stored charge. The feedback gates keep
their dummies, since they set the sampling instant.

Prediction. The capacitance that the tap charges was taken from the kit's models at 0.6 V
(ngspice, tt, one device at a time):

| On Cp's bottom plate in p2 | fF |
|---|---|
| Cp in series with the preamp input | 60 |
| Input gate, nmos and pmos drains (off) | 21 |
| Input gate dummies, both on in p2 | 30 |
| Reference gate, nmos drain, and its dummies' junctions and overlaps | 15 |
| Wiring | 4 |
| Total | 130 |

The pmos junctions whose well is the tap itself are left out, since their charge circulates
between the plate and the tap. Attempt 2 added about 51 fF and raised the error 1.48 times,
an exponent of ln 1.48 / ln 1.39, about 1.2. Taking away about 41 fF (130 to 89 fF) then
gives 0.685^1.2, about 0.64 of today's error: about 11 mV at tt and 19 mV at ff_cold. The
row stays missed.

| Corner | Predicted | Measured |
|---|---|---|
| tt | 11 mV | 10.7 mV |
| ff_cold | 19 mV | 26.7 mV |

Measured. At tt the prediction held (17.7 to 10.7 mV). At ff_cold the figure moved only
from 29.0 to 26.7 mV. There lclk rises 0.38 ns after p2, so the 0.5 ns point falls inside
the latch's kickback, and the bottom plates are within 3 to 5 mV of their taps already at
0.3 ns. What is left at ff_cold is that small remainder through gates of about half the tt
resistance, plus the kickback, and neither depends much on the dummies. Without the
reference gates' dummies p2 and p2b carry less load, so p2 rose 80 ps earlier at tt and
55 ps earlier at ff_cold, and lclk with it.

Side of the half unit during the search
=======================================

The search keeps the largest code whose threshold lies below zero, so the held code lies
up to one step low. The half unit of the n-side array was enabled by cal, which lowered
every trial threshold by a fixed half step, and the p-side half unit was never enabled.
At positive codes the step of the p side compresses with the units enabled, and a half
unit on the n side does not, so the residual leans positive at large positive codes.

Cause
-----

With the fitted trim law and the model parameters of the README (means of the
clean-clone run of commit b39e78a), the residual at held codes +20 to +31 lies between
0.0 mV and the whole half step (1.64 mV at tt, 1.91 mV at ss_cold, 1.95 mV at ff_hot)
for the n-side half unit, because the p-side step there is 0.9 mV to 1.3 mV at tt
against a half step of 1.64 mV. This is arithmetic on the model's law over offsets 2 uV
apart, not a simulation of the core.

Fix
---

The calibration logic drives each array's half unit on its own pin (half_p, half_n).
While cal is high, a positive trial code c enables c - 1 units and the p-side half unit,
and any other trial enables its magnitude and the n-side half unit, so the search
compares the threshold at c - 1/2 with zero on the side that it trims. Both half units
are off from the edge at which cal falls. The same arithmetic then gives residuals of
-0.65 mV to 0.67 mV at tt, -0.69 mV to 0.59 mV at ss_cold and -0.80 mV to 0.59 mV at
ff_hot at codes +20 to +31, with the half unit taken from the same means as 0.50, 0.54
and 0.58 of an n-side unit.

The real-number model takes the half unit as a fraction of a unit of its own side
(half_fraction), and the logic bench checks that the model's threshold at every held
code lies within half of the larger step next to it (make logic-bench, model and RTL).
The benches of the core were not run on this change in the logic.

Looser solver tolerance moved a held code
=========================================

To bring the whole-circuit transients nearer the plan's 0.7 s of one core per simulated
ns, the sign-off's ngspice options were loosened from reltol 1e-4 to 1e-3 for one run
of every bench at tt. The search ran 1.7 times faster, the trim thresholds did not move,
and the steps and model thresholds moved by at most one step of their bisections and the
delay penalty by 0.35 ps, but residual sample 6 held code
-1 instead of -2, so its offset moved from -2.06 mV to +1.44 mV, and two drift samples
moved by 1.5 mV and 2.5 mV (`signoff sim signoff/slicer.toml` with every bench at tt,
against the clean clone's values of commit 4810c33).

Cause
-----

In that sample the threshold between codes -2 and -1 lies near the midpoint that the
search tests with the half unit, so the last decision of the search has little
overdrive, and the error of the looser solver is enough to turn it. The search alone
at reltol 1e-5, 3e-5, 1e-4 and 3e-4 holds -2, and at 1e-3 holds -1. The same happens
when ngspice keeps its default truncation tolerance trtol of 7 beside the calibration
logic (`set xtrtol=7`), while 3 holds -2. Loosening both at once (reltol 3e-4 with
trtol 3) turned two of the 36 residual samples, tt sample 6 and ss_cold sample 2.

Fix
---

reltol stays at 1e-4. The whole-circuit benches set trtol to 3 (ngspice cuts it to 1
when the circuit holds XSPICE A devices, and the core benches run at 7). Over the 36
residual samples of the three corners the search then holds the same code as before in
every sample, with 2975 s of CPU against 4381 s for the 36 searches side by side on
eight cores. The bisections set the input and the code with `alter` in place of
`alterparam` and `reset`, which gives the same figures without reading the netlist
again for every decision.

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
logic (`set xtrtol=7`), while 3 holds -2. Trtol 7 was tried on two samples. Loosening
both at once (reltol 3e-4 with trtol 3) turned two of the 36 residual samples, tt
sample 6 and ss_cold sample 2.

Fix
---

reltol stays at 1e-4. The whole-circuit benches set trtol to 3 (ngspice cuts it to 1
when the circuit holds XSPICE A devices, and the core benches run at 7). Over the 36
residual samples of the three corners the search then holds the same code as before in
every sample, with 2975 s of CPU against 4381 s for the 36 searches side by side on
eight cores. The bisections set the input and the code with `alter` in place of
`alterparam` and `reset`, which gives the same figures on the trim, steps and delay
benches at tt without reading the netlist again for every decision. The clean clone's
``.ci/run`` of commit 6be6385 took 11,407 s of CPU against 17,618 s for that of commit
4810c33 (note on clean-clone CI runs).

Maximum time step
-----------------

Every transient is written ``tran 10p ...``, and ngspice takes the print step of 10 ps as
the maximum time step when none is given. A longer maximum step was tried on the search
of residual tt sample 1 (run folder of ``signoff sim signoff/slicer.toml residual
--corner tt --samples 2`` on commit 4fa5bb4, the search alone run again by hand):

.. list-table::
   :header-rows: 1

   * - Maximum step, trtol
     - Newton iterations
     - Accepted and rejected time points
     - Held code
   * - 10 ps, 3 (as committed)
     - 43,580
     - 11,238 and 1,580
     - -2
   * - 20 ps, 3
     - 38,485
     - 8,702 and 2,223
     - -2
   * - 100 ps, 3
     - 37,080
     - 7,868 and 2,491
     - -2
   * - 100 ps, 5
     - 31,831
     - 6,604 and 2,066
     - -2
   * - 50 ps, 7
     - 28,334
     - 5,909 and 1,673
     - -2

Against the committed 10 ps, 20 ps to 100 ps took 12 % to 15 % fewer Newton iterations,
and 100 ps with trtol 5 27 % fewer. Loading the device models takes about 1.7 ms of each
iteration, so the time follows the iterations. A looser absolute current tolerance
(abstol 1e-10) cut the iterations by 2 %, and a looser charge tolerance (chgtol 1e-13)
by 58 % but turned the held code to -3.

The search alone of all 36 residual samples of the clean clone of commit 9ffcd06, run
side by side on eight cores, turned two held codes with a maximum step of 100 ps, tt
sample 7 from -1 to -2 and tt sample 8 from -2 to -3, with trtol 3 (2627 s of CPU) and
with trtol 5 (2130 s), and kept the other 34. The same two searches hold -1 and -2 with
trtol 1 and a 2 ps maximum step, with trtol 1, a 10 ps step and reltol 1e-5, and with
trtol 3 and a 5 ps step, but -2 and -3 with trtol 1 and a 100 ps step. The maximum
step, not the truncation tolerance, turns them. Where in the search the longer steps
lose the decision was not traced. The 10 ps maximum step stays, so at this accuracy
the time of a whole-circuit run follows the number of extracted devices.

Other attempts
--------------

Two more changes were tried before commit 6be6385 and not applied. The KLU solver gave
the same run time, and a 50 ps maximum time step gained 14 % on the trim bench at tt.

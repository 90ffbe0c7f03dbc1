Residual of the model against the transistors
=============================================

The row residual_difference (a row of the project's own) holds the model's residual at
its own held code, less the transistors' residual at theirs, within plus or minus 0.5 mV
at the model's corners and samples. It is not met.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Model
     - Samples outside plus or minus 0.5 mV
   * - ``signoff run signoff/slicer.toml --only spec`` on a clean clone of commit 9e1e395
     - one half fraction for both sides, taken from the n-side half step at code 0
     - tt sample 3, -1.59 mV (transistors 2, model 1); ss_cold sample 3, +1.54 mV
       (transistors 3, model 4); ff_hot sample 1 gave no value, because its offset lay
       beyond the model bench's bracket of plus or minus 25 mV at code 0
   * - the model alone, run again on the parameters of those two samples with its noise
       set to zero
     - as above, without noise
     - the same two samples, with the same codes
   * - the model alone on the same two samples, with the half fraction swept from 0.8
       to 1.4
     - as above
     - tt sample 3 agrees for a fraction up to 1.10 (its p-side half step, bisected on
       the same run folder, is 1.04 of the fitted p unit, against 1.16 taken from the n
       side); ss_cold sample 3 holds 4 at every fraction tried
   * - ``signoff sim signoff/slicer.toml model --corner ff_hot`` on the commit that
       measures both half steps and draws the input switches in four fingers
     - a half fraction for each side, each from its own half step at code 0
     - ff_hot sample 1, -1.15 mV (transistors -9, model -10); the other three within
       0.24 mV

A sample beyond the bracket
---------------------------

In the clean clone of 9e1e395, ff_hot sample 1 held code 19: its offset lay beyond the plus
or minus 25 mV over which the model bench bisected the threshold at code 0, and beyond the
screening ramp of -24 mV to +24 mV, so the bench stopped and three rows had no value at
that sample. The brackets had been set from the offsets of earlier samples rather than
from the trim range. The bench now bisects code 0 over plus or minus 50 mV (8 steps, one
more than before, at the same 0.39 mV) and screens with a coarse ramp of 21 decisions over
-48 mV to +48 mV and a fine ramp of 15 decisions of 1.2 mV about its transition, both wider
than the trim range of about 41 mV to 46 mV. With the p-side half step (5 bisection steps)
a run takes 257.5 ns against 249 ns before: the two brackets added 13.5 ns and the two
ramps take 47 ns against the 52 ns of the single ramp.

Cause of the residual's miss
----------------------------

The half unit is drawn as a unit (note on the trim law of the drawn core), so the search
leaves the residual within one local step of zero, and a held code one code apart moves
the residual by a whole step of 1.2 mV to 2 mV. The transistors and the model then agree
only where every decision of the search has more margin than the error of the model's
threshold at that trial. The model bench bisects the offset at code 0 to 0.39 mV, the
shifts at codes 3 and -3 to 0.22 mV and the half steps to 0.16 mV within the budget of its
simulated time, so a trial that lies within about 0.2 mV of the offset can go either way.

A second error lies in the circuit. The search decides with the inputs tied to the
calibration common mode through the shunt gates and the 50 ohm stand-ins, while the
bisections take the threshold from the data sources through the series gates. In
ss_cold sample 3 of the clean clone of 9e1e395 the threshold at code 3 with the p-side
half unit, bisected on the same run folder, lay 0.27 mV on the side that keeps the bit,
yet the transistors' search rejected it: the threshold in calibration differed from the
one in data by more than 0.27 mV in that sample. The model has one offset for both. The
input switches were built to give both modes one impedance (note on the offset that
differs between calibration and data), which left less than 0.1 mV between the modes in
two samples of an earlier core; this sample shows more on the present one.

Status
------

The model bench now measures the p-side half step as well and gives each side its own
half fraction, which the model, the screening tool and the yield take. The row stays in
the pending list with its figures. Meeting it would need the model's parameters to about
0.05 mV, which costs some 20 more bisection steps a run, and an offset measured in
calibration, which needs the calibration common mode split on the extracted core.

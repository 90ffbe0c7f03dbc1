Residual offset over further mismatch samples
=============================================

The residual row holds twelve fixed samples at each corner. To see draws that the sign-off
does not use, the residual bench was run on 30 samples of seed 2026 at ss_cold and at
ff_hot (``signoff sim signoff/slicer.toml residual --corner ss_cold --samples 30 --seed
2026``, and the same at ff_hot), on the extracted core before and after the repair of the
trim law (note on the trim law of the drawn core). The seed gives both cores the same
draws of their common devices.

.. list-table::
   :header-rows: 1

   * - Core
     - Corner
     - Residual offset
     - Held codes
     - Samples beyond 2.5 mV
   * - before, commit df155bf
     - ss_cold
     - -2.31 mV to 1.69 mV
     - -6 to 3
     - none
   * -
     - ff_hot
     - -2.69 mV to 1.69 mV
     - -8 to 5
     - two
   * - after, commit ff1c3bf
     - ss_cold
     - -1.81 mV to 2.19 mV
     - -8 to 8
     - none
   * -
     - ff_hot
     - -1.44 mV to 1.69 mV
     - -21 to 18
     - none

The two samples of the former core beyond 2.5 mV:

.. list-table::
   :header-rows: 1

   * - Sample
     - Held code
     - Residual
     - Step it landed on
   * - ff_hot 20260019
     - +1
     - -2.56 mV
     - from +1 to +2, where bit 1 replaced bit 0 and injected 2.6 times as much, a step
       of about 4 mV
   * - ff_hot 20260030
     - -4
     - -2.69 mV
     - from -4 to -3, where bits 0 and 1 replace bit 2 and inject more per unit, a step
       above 4 mV

Both failing steps came from the unequal charge per unit, which the tiled array removes.
On the repaired core no sample of either corner lies beyond 2.5 mV, and the largest
magnitude is 2.19 mV. The held codes spread further, because the pair at lower
gm/Id gives the first stage less gain and the second stage's offset counts more.

Input switches of four fingers
------------------------------

After the input switches were redrawn in four fingers (commit 24a58b6, the circuit of the
clean clone of 23671a8), the residual bench ran on 12 samples of seed 41 at ss_cold
(``signoff sim signoff/slicer.toml residual --corner ss_cold --samples 12 --seed 41``), on
the extracted core. The residual lay within -1.69 mV to 1.19 mV, with held codes from -5
to 3, and no sample beyond 2.5 mV. No run at ff_hot was made on this core.

Units 0.18 um wide
------------------

With every trim unit 0.18 um wide (commit 30b7b1e, the circuit of its clean clone), the
residual bench ran on 12 samples of seed 43 at ss_cold (``signoff sim
signoff/slicer.toml residual --corner ss_cold --samples 12 --seed 43``), on the extracted
core. The residual lay within -0.94 mV to 2.06 mV, with held codes from -5 to 3, and no
sample beyond 2.5 mV. No run at tt or ff_hot was made with that seed.

With the gate straps 0.29 um tall (commit 4d931c7, geometry of b846a65), the residual
bench ran on 8 samples of seed 43 at ss_cold (``signoff sim signoff/slicer.toml residual
--corner ss_cold --samples 8 --seed 43 -j 8``), on the extracted core. The residual lay
within -0.94 mV to 2.06 mV, with held codes from -5 to 3, and no sample beyond 2.5 mV.
Samples 9 to 12 of that seed were not run on this core.

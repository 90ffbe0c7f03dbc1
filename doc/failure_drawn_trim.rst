Trim of the first drawn core
============================

The first drawn core passed DRC and LVS, but its trim bench stopped at the carry from 7
to 8: the threshold at code 8 lay below that at code 7. Bisections of the extracted
core at tt and ss_cold gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Step 0 to 1
     - Carry 7 to 8
     - Carry 15 to 16
     - Range to +31
   * - tt
     - 2.59 mV
     - -0.63 mV
     - -2.81 mV
     - 40.1 mV
   * - ss_cold
     - 5.41 mV
     - -1.09 mV
     - -3.13 mV
     - 42.9 mV

Cause
-----

Two loads of the drawing were far above the schematic's estimates. The integration nodes
carried 15.1 fF of wiring each in the first cut of the first stage and the arrays,
against 2 fF assumed, and the gate net of each bit carried 1.3 to 1.4 fF of wiring for
each unit in bits 0 and h, 1.1 fF in bits 1 and 2, 0.8 fF in bit 3 and 0.55 fF in bit 4,
against 0.2 fF assumed for all. A unit injects more the slower its gate edge, so the low
bits, whose drivers carry a fixed piece of output wiring, became stronger than their
weight and the carries went negative.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - Trim on the extracted core
     - Residual at ss_cold, 12 samples
   * - di redrawn (10.7 fF), drivers of bits 2, 3 and 4 at 0.8, 0.6 and 0.45 of their
       width per unit, ckd inverter 6.4 um and 3.2 um
     - ranges 42.6, 45.9 and 43.2 mV, half ratio 0.57 to 0.61, step 0 to 1 at
       ss_cold 5.27 mV, carries positive
     - -0.19 mV to 4.06 mV, 2 samples outside
   * - transfer pair of the second stage 4 um to 3 um, ckd inverter 7.8 um and 3.9 um,
       bit 4 at 0.4, half-unit driver at 1.27
     - ranges 48.9, 50.0 and 52.2 mV, half ratio 0.61 to 0.66, step 0 to 1 at
       ss_cold 5.04 mV
     - -0.81 mV to 3.56 mV, 2 samples outside
   * - drivers of bit 0 and of the half unit drawn beside their units, their gate
       nets from 1.34 fF to 1.04 fF and 1.14 fF (kept)
     - see the README
     - 0.06 mV to 3.69 mV, 1 sample outside

Trim figures from the trim bench at tt, ss_cold and ff_hot, residuals from the residual
bench at ss_cold, both with ``signoff sim`` on the extracted core.

Bisections of edited extracted netlists showed where the rest lies: taking 60 % of the
wiring off the gate nets of bit 0 and of the half unit cuts the step 0 to 1 at ss_cold
from 5.5 mV to 4.5 mV, and taking a further 3.2 fF off each di to 3.5 mV. Neither is
reachable without redrawing the unit's gate contact, the units or the input pair. The
driver strength of the half unit moves its ratio only from 0.77 (0.76 of its width) to
0.65 (twice its width), and a narrower first-stage tail shrinks the step and the half
step alike.

Status
------

Not met at ss_cold. The search holds a code whose threshold lies within
[(r - 1) s, r s), where s is the local step and r the half ratio, so at ss_cold
(s = 5.0 mV, r = 0.66) the residual reaches 3.3 mV before mismatch. Sample 2 at ss_cold
holds 3.69 mV and has 32 bit errors in the slice bench. Every other sample at every
corner is within -2.06 mV to 3.56 mV. The step near code 0 at the slow cold corner,
which the compression of the trim sets (note on trim compression), has to come down to
about 3.5 mV, which needs a redrawn unit row with less wiring on di and on the low gate
nets.

Changes kept
------------

- The first stage and the arrays were redrawn with the di strap between two facing unit
  rows, gate lines crossing it at right angles and the precharge moved clear of the ck
  wiring. The wiring of di_p and di_n in the core fell from 16.9 fF to 10.7 fF. Most of
  the rest is the coupling of the devices' own contacts.
- Each bit's driver is scaled by its drawn gate load instead of by its weight alone:
  against bit 0, bit 2 has 0.8, bit 3 0.6 and bit 4 0.4 of the width per unit, and the
  half unit's driver is 1.27 times as wide.
- The lighter load on ckd shortened the injection window and cut the range to 37 mV at
  tt, so the ckd inverter of the clock buffer went from 9 um and 4.5 um to 7.8 um and 3.9 um, and the transfer pair of the
  second stage went from 4 um to 3 um, which takes load off di and costs no delay.

The driver scales and the ckd size were chosen from bisections of the extracted core with
the device widths edited in the extracted netlist (codes 0, 1, 7, 8, 15, 16 and 31 at tt,
ss_cold and ff_hot), then drawn and checked with the benches. The figures of the present
core are in the README.

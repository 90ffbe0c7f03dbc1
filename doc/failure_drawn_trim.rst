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

The half unit on edited netlists
--------------------------------

A fourth study looked for a half unit that the drawing could take. Its thresholds at
code 0, with the half unit alone and at code -1 were bisected in 10, 9 and 9 steps (0.02
mV) on the extracted netlist of the clean clone of commit 9ffcd06, with the steps
bench's testbench and one device or coupling capacitor of the n-side half unit edited
in each run:

.. list-table::
   :header-rows: 1

   * - Half unit
     - Half step and ratio, ss_cold
     - tt
     - ff_hot
   * - as drawn
     - 3.18 mV, 0.69
     - 1.65 mV, 0.67
     - 1.79 mV, 0.63
   * - its gate net's 54 aF to di_n cut to 34 aF
     - 2.96 mV, 0.65
     -
     -
   * - that coupling cut to zero
     - 2.62 mV, 0.57
     - 0.99 mV, 0.40
     - 0.98 mV, 0.35
   * - cut to zero, and its driver at the width of bit 0's
     - 2.52 mV, 0.55
     - 0.90 mV, 0.37
     - 0.95 mV, 0.33
   * - the di finger at 0.20 um length
     - 2.99 mV, 0.65
     - 2.05 mV, 0.84
     - 2.46 mV, 0.87
   * - the di finger at 0.28 um length
     - 3.09 mV, 0.67
     - 2.55 mV, 1.04
     - 3.27 mV, 1.16
   * - the two fingers in series, their shared diffusion off vdd
     - 2.66 mV, 0.58
     - 2.16 mV, 0.88
     - 2.74 mV, 0.97

The bit 0 step is 4.58 mV, 2.45 mV and 2.82 mV at the three corners. With the couplings
of both bit 0 and the half unit to di_n cut to zero, the ratio at ss_cold stays 0.69:
there one finger gives 0.69 of the step of two, so the shift grows more slowly than the
number of fingers even within bit 0.
The coupling of the gate net to di is a large share of the half step at tt and ff_hot
and a small one at ss_cold, and a longer or stacked finger has more gate charge, which
counts most at tt and ff_hot. No edit brings the half step at ss_cold below 2.5 mV with
the ratio at tt and ff_hot kept within 0.4 to 0.6, so none was drawn.

A pedestal on both sides
------------------------

The steep first unit is what sets the step next to code 0, so the same testbench was
run with a pedestal of units enabled on both sides at once, which leaves the threshold
near zero and puts every code on the flatter part of the curve. The pedestal was
emulated by enabling the same bit on both sides of the extracted core, and each
threshold was bisected in 13 steps over plus and minus 40 mV or 60 mV:

.. list-table::
   :header-rows: 1

   * - Pedestal on each side
     - Corner
     - One unit more on one side
     - 29 units more
     - Half unit
   * - none (the core before the pedestal)
     - ss_cold
     - 4.58 mV
     - 47.4 mV
     - 3.18 mV
   * -
     - tt
     - 2.46 mV
     - 46.8 mV
     - 1.65 mV
   * -
     - ff_hot
     - 2.82 mV
     - 50.0 mV
     - 1.79 mV
   * - two units (bit 1)
     - ss_cold
     - 2.13 mV
     - 42.7 mV
     - 1.38 mV
   * -
     - tt
     - 2.18 mV
     - 43.4 mV
     - 1.44 mV
   * -
     - ff_hot
     - 2.50 mV
     - 45.8 mV
     - 1.60 mV

A pedestal of two units halves the step next to code 0 at ss_cold and keeps the half
unit at 0.64 to 0.66 of it at every corner, for 7 % to 10 % of the range. A pedestal of
one unit (bit 0 on both sides) gave a half step of 1.44 mV, 1.47 mV and 1.68 mV at
ss_cold, tt and ff_hot, and 3 % to 7 % less range for 30 units. With one unit added on
di_n on top of it (a copy of bit 0's unit on bit 0's gate net) the step was 2.17 mV,
2.39 mV and 2.74 mV. Tying the half units of both sides on and turning the p-side one
off during the search, which needs no new device, does not serve: the half step then is
the first finger's full 3.2 mV at ss_cold against a unit step of 2.6 mV.

The pedestal unit, drawn
------------------------

One unit fitted without moving anything else: the outer end of the upper unit row held a
dummy slot, above the half unit. It now holds a pedestal unit on each array, always
enabled, whose gate is driven by an inverter of ckd drawn above the row (a pmos of
0.45 um as wide as a unit driver's clock pmos, and an nmos of 0.15 um), with ckd and vss
brought up Metal4 at the outer edge. The range rose by 6 % to 10 %. The extra load of the
inverter on ckd, which slows its edge and so lengthens the injection window, is the
likely cause and was not simulated apart. The schematic of the trim array carries the
same devices. DRC and LVS pass on the whole core. Runs of ``signoff sim
signoff/slicer.toml`` on commit e332e5f, trim and steps at the three corners, residual
(12 samples) and slice (3 samples) at ss_cold, delay at the three corners and power:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (tt, ss_cold, ff_hot)
     - With the pedestal unit
   * - Step 0 to -1
     - 2.46, 4.65, 2.77 mV
     - 2.62, 2.70, 2.85 mV
   * - Half step and half ratio
     - 1.66, 3.22, 1.78 mV, 0.67, 0.69, 0.64
     - 1.66, 1.78, 1.84 mV, 0.63, 0.66, 0.65
   * - Largest of the six steps
     - 2.46, 4.73, 2.77 mV
     - 3.01, 2.70, 3.09 mV
   * - Range to +31 and to -31
     - 48.4 and 48.7, 49.5 and 49.5, 51.4 and 52.0 mV
     - 53.1 and 53.6, 52.5 and 52.8, 55.8 and 56.3 mV
   * - Mean step
     - 1.57, 1.60, 1.67 mV
     - 1.72, 1.70, 1.81 mV
   * - Residual offset at ss_cold, 12 samples
     - 0.06 to 3.69 mV
     - -2.19 to 1.69 mV
   * - Bit errors at ss_cold, 3 samples
     - 36 in sample 2
     - none
   * - Clock-to-Q and penalty
     - 264.2, 417.8, 205.2 ps and 12.3, -9.9, 10.9 ps
     - 269.1, 396.4, 207.9 ps and 16.3, 10.1, 12.3 ps
   * - Power at tt
     - 400.8 uW
     - 422.3 uW

The step next to code 0 at ss_cold fell from 4.65 mV to 2.70 mV and the half step from
3.22 mV to 1.78 mV, so the search now ends within about -0.9 mV to 1.8 mV of zero there
before mismatch. The steps at the carry from 15 to 16 grew to 2.8 mV to 3.1 mV at tt
and ff_hot, where bit 4 now gives more than its weight (not traced further), and the
mean step rose towards the 2 mV limit (1.81 mV at ff_hot).

Status
------

Met at every corner in the sign-off (README). The half ratio, 0.63 to 0.66, is still
above the 0.6 of the project's own row, and the largest step above the 2 mV of the
stretch row.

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

Trim compression near code 0
============================

The steps of the trim are largest next to code 0 and fall towards the ends, so the
steps 0 to 1 exceed 2 mV although the mean step meets the LSB limit. The trim bench
prints the largest of six steps as ``max_step_mv``, a stretch row at 2 mV.

.. list-table::
   :header-rows: 1

   * - Trim array
     - Corner
     - Step 0 to 1
     - Step 15 to 16
     - Mean step
     - Step 0 to 1 over mean
   * - one 0.15 um by 0.28 um device a unit (before)
     - tt
     - 2.35 mV
     - 1.50 mV
     - 1.60 mV
     - 1.47
   * - two 0.15 um by 0.14 um fingers a unit (kept)
     - tt
     - 2.82 mV
     - 1.27 mV
     - 1.59 mV
     - 1.77
   * -
     - ss_cold
     - 3.12 mV
     - 1.00 mV
     - 1.56 mV
     - 1.99
   * -
     - ff_hot
     - 2.37 mV
     - 1.70 mV
     - 1.56 mV
     - 1.52

Figures from the trim bench on the schematic without mismatch. A scan of the unit length
in a deck of the core alone (0.13, 0.14 and 0.16 um at tt) moved the step 0 to 1 from
2.63 mV to 2.94 mV and the range from 48.0 mV to 52.4 mV, with the ratio of the step 0 to
1 to the mean near 1.7 throughout, so the length of the unit does not set the
compression.

Cause
-----

A unit adds its gate charge to di on one side while the first stage integrates. The
threshold is the input at which the pair's extra current on the other side makes up
for it before the second stage decides. With q the injected charge over the charge that
di gives up before the decision, the threshold follows q / (2 + q), whose slope halves
by q = 0.8. The full array reaches q of about 1.5 at tt, which gives the measured ratio
of 1.77, since the step next to code 0 over the mean step is (2 + q) / 2. The units of
two short fingers, which the half unit needs, inject more charge for the same range than
the former single 0.28 um device, so they raised q.

Status
------

Not met. Lowering q for the same range needs a first stage with more input voltage per
unit of charge, a pair at lower gm/Id, which costs area of the matched pair or noise,
and that change was not tried. A pedestal of units enabled on both sides puts every
code on the flatter part of the curve. One pedestal unit on each array is now drawn:
on the extracted core the step next to code 0 at ss_cold fell from 4.65 mV to 2.70 mV,
while the steps at the carry from 15 to 16 grew to about 3 mV at tt and ff_hot (note on
the trim of the first drawn core). The stretch row stays unmet with its figure.

Half unit of the trim array
===========================

The half unit, enabled with cal so that the search ends on a half step, was a single
0.15 um by 0.13 um device beside units of 0.15 um by 0.28 um. Bisecting the core with
the half unit alone against bit 0 alone gave a half step of 0.50, 0.63 and 0.33 times
the step of bit 0 at tt, ss_cold and ff_hot.

Cause
-----

The step of a unit is set mostly by the charge that its gate edge couples into di while
the first stage integrates, not by the current it adds. A device of another length has
another gate charge and another overlap, and they change differently over the corners.
Two units in series, the first fix tried, gave 1.53 times the bit 0 step at tt, because
the stack has twice the gate area of a unit.

Fix
---

A unit is now two 0.15 um fingers of 0.14 um length on one gate, with a shared drain on
di. The half unit is one such finger on di and a second finger on the same gate whose
drain is tied to vdd, so its gate net, its driver and its edge are those of a unit and
only half of its charge reaches di. The trim bench gives a half ratio of 0.527, 0.542
and 0.540 at tt, ss_cold and ff_hot on the schematic, against 0.4 to 0.6.

The shorter units raised the compression near code 0 (note on trim compression).

Trim window at ss_cold
======================

In an earlier cut of the clock buffer and trim array, the trim bench at ss_cold gave a
threshold that did not move monotonically with the first codes, so the first decision of
the search could go the wrong way.

Cause
-----

The injection window is the time from the ck edge to the rise of an enabled NAND output
past vdd - |Vtp|. It must be set by that NAND delay alone. Any other delay between ck and
ckd adds to it, and at ss_cold such a delay and the pair's slower integration changed
the injected charge in a way that did not track the step.

Fix
---

ckd is made from the same pass-gate phase as ckb, so the window is one NAND delay after
ck. The input pair was set to 12 um by 0.2 um and the unit trim device to 0.15 um by
0.2 um, which puts the step near 1.6 mV at tt. The trim bench at ss_cold and ff_hot now
gives a range above 40 mV on each side and a step below 2 mV (see the README's table of
results).

Planted fault with a floating gate
==================================

The clean clone's `.ci/run` of commit 0f8d811 failed its faults check. Under the planted
fault trim_bit4_narrow the trim bench found no operating point at ss_cold ("timestep too
small" at the first time point), so the run gave no value and the fault counted as not
caught, although the other corners failed trim_range_pos.

Cause
-----

The patch leaves the eight units of bit 4 in the upper row out of their slots. The track
that joins the two groups of bit 4 in the lower row starts from the upper row's pads, so
it was dropped too, and four units kept a floating gate. A node without a dc path has no
unique operating point. The patch also claimed that the units kept their drains on di,
which the drawing did not do. LVS of the faulted layout against a schematic with eight
dummies and four units on an open gate net matches.

Fix
---

The trim bench gives every node a 1e12 ohm leak to ground (`.option rshunt`), which moves
no figure of the intact core (the same ranges and steps at tt and ss_cold), and the patch
now says what it draws. The fault then fails trim_range_pos at every corner, 12.9 mV to
24.6 mV (clean clone's `.ci/run` of commit bec7e4b).

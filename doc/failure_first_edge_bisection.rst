Bisection on the first clock edge
=================================

A trim bench that decided on the first clock edge of 1 ns transients ran in about half
the time, but its range at tt fell from 49 mV to 41 mV against the two-edge bench.

Cause
-----

At the operating point before the first edge the tail of the first stage floats near
0.81 V, against 0.44 V in steady operation, and the top node of the second stage starts
from its own operating point. The first decision is made from a state that never
recurs, and the trim step differs there.

Fix
---

Every bisection decides on the second edge (2.25 ns transients), after one full
precharge and decision.

Timing of the calibration logic
===============================

The first run of the kit's stock flow on the calibration logic routed without violation
but missed setup at the slow corner (1.08 V, 125 C, 5 % derate) by 0.75 ns. The worst
paths ran from the vote count, the last pair of decisions, the bit index and the held
code into the array registers.

Cause
-----

Every register is clocked at 800 MHz, and the logic advances on every second edge with a
clock enable. The decision counted last is captured one clock period before the edge that
decides the bit, and the vote, the selection between the two prepared codes and the
negation of a negative code were all computed in that one period. At the slow corner a
register's clock-to-Q and setup leave about three gate levels of 1.25 ns.

Fix
---

The votes are counted on every clock edge, so the last decision selects the result through
two gate levels. Both candidate array codes, the final code and flag, and the arrays'
codes after done are computed ahead in a separate module that synthesis keeps apart, and
the paths from the search state and the held code, which change only at deciding edges
ten clock edges apart, carry timing exceptions with their reasons in the constraints, as
do the force pins. The outputs match the old logic edge for edge over six million random
clock cycles with random resets, and the ngspice runs hold the same codes at the same
times. The flow then gives +0.102 ns setup and +0.086 ns hold slack with no routing
violation (clean clone's `.ci/run` of commit bec7e4b).

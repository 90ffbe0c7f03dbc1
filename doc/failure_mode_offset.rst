Offset that differs between calibration and data
================================================

With the first input switches the residual offset after calibration reached -3.9 mV at
tt (residual bench, 12 samples, sample 9) and +3.5 mV at ss_cold (sample 2), against a
limit of 3 mV and an expected spread of about half a step. For sample 9 at code +5 the
threshold was -0.92 mV with the inputs tied for calibration and -4.12 mV in data mode.

Cause
-----

When ck rises the tail of the input pair falls, and the pair's gate capacitance pulls xp
and xn down together by about 100 mV in data mode and 150 mV during calibration. The
size and decay of this common-mode kick follow the impedance at xp and xn, which was
about 1 kohm through the series gates and 50 ohm in data mode, and 2 kohm through the
shunt gates during calibration. Two errors follow:

- The deeper kick lowers the pair's gm during integration while the trim current stays,
  so the trim step was about 10 % larger during calibration (9.86 mV against 10.88 mV at
  code +5 with no mismatch).
- Mismatch of the PMOS halves of the gates turns the common-mode kick into a
  differential error. The series pair acts in data mode and the shunt pair during
  calibration, so each mode has its own error, which calibration cannot remove.
  Widening the gates helped only in part, because the length mismatch of the kit's
  model is an absolute figure.

Fix
---

Both modes now present one impedance. The shunt gates are copies of the series gates and
reach vcm through 50 ohm of rsil, standing in for the source resistance. Both pairs meet
at a node that goes to xp or xn through about 650 ohm of rppd, shared by both modes, so
its mismatch is calibrated out. The gates are 32 um PMOS and 16 um NMOS at 0.2 um, so
their resistance is a small share of the path. The mode difference for sample 9 and
sample 2 at codes -5, 0 and +5 fell below 0.1 mV in a bisection deck of the core.

The smaller kick raised the trim step by about 16 %, which took the step at ff_hot to
2.09 mV. The unit trim device was shortened from 0.2 um to 0.17 um at the time, and the
trim array was later rebuilt (note on the trim carry from 15 to 16). The cal pin now
drives about 150 fF of gate, which the calibration logic's output cell must be sized
for.

Force applied during the search
===============================

An early version of the calibration logic applied force_code to the arrays whenever
force was high. A tester that raised force before releasing rst_n made every decision of
the search see the same threshold, so all six bits were kept and the part held +31 with
flag set although its offset was in range.

Fix
---

While cal is high the arrays take the trial code, whatever force is. force selects
force_code only once done is high, and the code pins always show the held result. The
logic bench in ``tests/logic`` has cases of force at reset, in mid-search and after done.

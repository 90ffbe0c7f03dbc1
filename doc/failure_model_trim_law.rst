Trim law of the model
=====================

The real-number model first took its trim curve through the thresholds at codes 1 and 31
of each side, as shift(n) = unit x n / (1 + n / knee). On the extracted core at tt its
held code differed from the transistors' by one code in both mismatch samples run
(-3 against -2 and 4 against 3), each time one code further from zero.

Cause
-----

The bit 0 step of the drawn core is about 2.5 mV, but the step does not fall from there
as the hyperbola through code 31 assumes. Code 2 still moves the threshold by about
2.6 mV a unit, and the compression sets in only above a few units. The hyperbola through
code 1 placed code 2 some 0.3 mV short, so the model needed one more code to cross zero
wherever the offset lay near a boundary. Most samples hold codes within plus or minus 5,
where this matters.

Fix
---

The model bench now bisects codes +3 and -3 instead of +1 and -1, at the same cost, and
fits the hyperbola through codes 3 and 31. The same two samples then give the
transistors' held codes exactly (``signoff sim signoff/slicer.toml model --corner tt
--samples 2``).

Vectors lost between transients
===============================

In the trim bench a vector set during the first bisection was no longer there in the
second.

Cause
-----

A ngspice vector made with ``let`` after a ``tran`` belongs to that transient's plot,
and each new ``tran`` makes a new current plot, so the vector is out of reach after the
next transient. A vector that already exists in the constants plot is updated there
instead.

Fix
---

Every bench that runs several transients makes each vector that outlives a transient
before the first ``tran``.

Range of the screening ramp
===========================

The first screening ramp of the model bench ran from -16 mV to +16 mV in steps of
0.8 mV. At ff_hot the second mismatch sample has an offset of -17.0 mV, so every decision
of its ramp was one, the screening tool reported no transition, and the run gave no value
(`signoff sim signoff/slicer.toml model --corner tt,ss_cold,ff_hot`, before commit
0f8d811).

Cause
-----

The offsets of the samples are wider than the input pair alone gives. Their spread at
ff_hot is about 9 mV, against 3.6 mV from the pair's threshold mismatch, so a ramp of
twice the pair's sigma on each side is too narrow.

Fix
---

The ramp now runs from -24 mV to +24 mV in steps of 1.2 mV, 41 decisions, which costs
no more simulated time than 40 steps of 0.8 mV. The screened code stays within one code
of the held code in all twelve samples (clean clone's `.ci/run` of commit bec7e4b).

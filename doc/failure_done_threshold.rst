Fixed threshold on done
=======================

The slice and residual benches first found the end of the search where v(done) crossed
0.6 V. At ss_cold (1.08 V) and ff_hot (1.32 V) that is not the middle of the swing, so the
first counted clock edge could move by one period against the logic's own view of done.

Fix
---

Every bench reads its supply at the end of the transient and takes logic levels at half
of it, for done, the code pins and q alike.

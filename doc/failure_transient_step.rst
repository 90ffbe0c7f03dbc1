Transient step of the whole-circuit benches
===========================================

The first slice bench ran its transient with a 2 ps step and took far longer than the
2.5 minutes of one core that a whole-circuit run is allowed.

Cause
-----

The step given to ``tran`` also caps the internal time step in these decks, so the
solver took 2 ps steps through the long settled stretches between clock edges.

Fix
---

The whole-circuit benches use a 10 ps step and let the solver refine at the edges.
The decisions are read just before the following clock edge, where q has settled, so
the coarser output grid does not move a figure. The delay bench, which times single
edges, keeps a 2 ps step over its 6 ns transient.

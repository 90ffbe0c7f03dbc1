Gate straps of the input pair closer than the wide-metal space
==============================================================

M1.e of the kit: the space beside a Metal1 line wider than 0.3 um, over a parallel run of
more than 1.0 um, is at least 0.22 um. On the core drawn at commit 002da40 a KLayout check
run outside this project found one such pair at (43.58, 37.09): the two gate straps of the
first stage's input pair, each 0.31 um tall, 0.18 um apart over 8.88 um. The sign-off's
DRC, the kit's `run_drc.py` and `make layout-rules` all passed that core.

Cause
-----

The straps were drawn as tall as the kit's poly contact pad (0.3 um by 0.31 um), which
makes each a wide line, and were spaced by M1.b (0.18 um) alone. Both checks that ran took
the kit's form of the rule, a separation of Metal1 from its own wide part (`make
layout-rules` through `Region.separation_check`), and under KLayout 0.30.8 that form gives
no marker between two lines that are both wide; the kit's `run_drc.py`, Metal1 table, on two
0.31 um lines 0.18 um apart over 8.9 um reports nothing.

Fix
---

- The straps and the pads on them are 0.29 um tall, so that neither is a wide line, and
  0.20 um apart (M1.b 0.18 um). The Cont under each pad keeps 0.065 um of Metal1 on every
  side.
- `make layout-rules` measures M1.e, M1.f, Mn.e and Mn.f from the edges of the wide lines
  that lie on the metal's outline to every metal edge, and merges the markers of one place
  into one. Its tests include two wide lines 0.18 um and 0.21 um apart, which fail, and
  0.22 um apart, which passes; the earlier form fails the first of these tests.

After the fix `make layout-rules` gives a least space of 0.220 um beside a wide Metal1
line, the kit's `run_drc.py` (all tables but density, deep mode) reports nothing, and
`signoff run signoff/slicer_core.toml --only drc,lvs` passes both. The trim bench at tt on
the extracted core gives 45.41 mV and 46.50 mV and a mean step of 1.48 mV, the figures of
the core before the change to the last digit printed. In the clean clone's `.ci/run` of
commit b846a65 the straps moved other rows by a step or two of their bisection: the
kickback at xp and xn is 37.2, 23.5 and 49.4 mV at tt, ss_cold and ff_hot against 36.9,
23.3 and 49.1 mV, the largest step at tt 2.14 mV against 2.11 mV, and the residual
spans -1.56 to 1.94 mV at tt and -1.31 to 1.56 mV at ff_hot against -1.44 to 1.94 mV and
-1.31 to 2.06 mV; every row of the specification that was met is met.

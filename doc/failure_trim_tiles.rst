Trim array of drawn tiles
=========================

The trim array is drawn as one tile cell, a unit with its own NAND and gate net, placed 33
times in each array: 31 units, the half tile and the pedestal tile, the last two as
variants of the same cell. A tile is 1.67 um wide and reaches 2.9 um from the di strap.
The unit (two 0.15 um by 0.14 um fingers about the drain) sits next to the strap, its two
fingers are joined by a poly bar on the side away from di, and the gate net runs straight
down from that bar to the shared drain of the keeper and the clocked PMOS and on to the
drain of the clocked NMOS. The tile's two vdd lanes run on both sides of it. Two rows of
17 slots face each other across the strap, the upper row mirrored, with the bits placed as
before (``units_row``). The enables and the feet run in a channel below the lower row and
one above the upper row, joined by Metal3 lines beyond the outer end, and the feet of the
bits sit under the lower channel. ckd runs in a Metal2 strap through each row of tiles,
and one Metal4 riser, fed from the array's inner edge, feeds both straps at their middle.
The unit rows need 1.67 um per slot, against 1.16 um before, because a tile's NAND does
not fit under a unit of the old pitch, so the array is 35.32 um by 15.97 um and the core
90.76 um by 57.65 um.

The first drawing failed DRC, and its extraction showed an unbalanced clock coupling on di
and two tiles whose gate nets carried more wiring than the rest.

Cause
-----

- The pSD of the two unit rows left a gap of 0.27 um over the strap, against 0.31 um.
- The inner well tie's buried layer came within 0.56 um of the one under the first stage's
  tie, against 1.5 um, and met the buried layer generated under the tiles' well along
  0.92 um, below the minimum width of 1 um.
- The widened first stage (the input pair at L = 0.4 um) had taken its xn pin, and with it
  the di_n trunk to the second stage, to within 0.72 um of the ck riser, so di_n coupled
  1.32 fF to ck against 0.28 fF on di_p.
- The lane of a foot rising to the top track of the lower channel ended 0.34 um under the
  gate net of the tile above it, which raised that gate net's wiring by 3 %.

Fix
---

Each tile carries the pSD up to the strap. The inner well tie stays below the strap and
ends 0.24 um under it. The first stage keeps its xp and xn pins 2.46 um from its centre, as
before, so the di trunks are 2.52 um from the ck riser again, and ckd and ckb drop beside
trim_n's edge, ckd entering the first stage 1.34 um from the di_n trunk. The lower channel
starts one track lower.

The sign-off of commit 38e977e (``signoff run signoff/slicer_core.toml``, extracted by Magic,
capacitance only) gives:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
     - Of which to di
   * - di_p, di_n
     - 11.89 fF, 12.15 fF
     -
   * - ckd
     - 50.44 fF
     - 0.29 fF to di_p, 0.54 fF to di_n
   * - ck
     - 9.07 fF
     - 0.28 fF to di_p, 0.48 fF to di_n
   * - gate net of a unit tile (31 on each side)
     - 0.617 fF to 0.630 fF
     - 0.052 fF to 0.053 fF
   * - gate net of the half tile
     - 0.619 fF
     - 0.013 fF
   * - gate net of the pedestal tile
     - 0.559 fF
     - 0.051 fF

di carries 1.2 fF and 1.5 fF more wiring than the 10.7 fF of the core before. The longer
strap and the wider first stage are the likely cause and were not measured apart. The clock couplings on di are not balanced further.
The half tile's gate net meets di at one finger only, so its coupling is a quarter of a
unit's. The core signs off, with clock-to-Q at 281.8 ps, 414.9 ps and 228.0 ps at tt,
ss_cold and ff_hot. No trim bench has been run on this layout.

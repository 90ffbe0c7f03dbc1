Trim law of the drawn core
==========================

The drawn core before this change met every binding row, but its trim law decided the
residual offset. A bisection of its extracted netlist at codes -3 to +3 gave steps of 2.5,
4.1, 2.6, 2.6, 4.0 and 2.3 mV at tt without mismatch. Bit 1 injected about 2.6 times the
charge of bit 0, so the steps from 1 to 2 and from -1 to -2 were 4.0 to 4.1 mV, the carries
from 23 to 24 stepped back in every mismatch sample, and the full array compressed the
steps towards the ends of the range (the step next to code 0 was 1.75 times the mean step).
The half unit sat on the n side, so at positive codes it kept its full charge while the
local step shrank.

Cause
-----

A unit injects charge into di through its gate edge and through the current it conducts
before its gate has risen, so its charge follows the edge of its gate. Each bit had one
NAND scaled with the bit, and the drawn gate nets did not scale with it: per unit they
carried 1.04, 1.09, 1.06, 0.77 and 0.55 fF of wire in bits 0 to 4, the drivers of bits 2
to 4 had been weakened to 0.8, 0.6 and 0.4 of their width per unit to make up for it, and
the gate net of bit 1 coupled 0.57 fF into the gate net of bit 2. No weight per bit holds
such a net over the corners.

The compression follows the charge that all enabled units inject against the charge that
di gives up before the second stage decides. A unit of two 0.15 um fingers injected so
much that the full array reached about 1.5 of that charge.

Equal charge per unit
---------------------

Every unit now has a tile of its own: a NAND of its bit's enable and ckd drives the gate of
that unit alone, and the series NMOS on the enable is one foot per bit, as wide as its
tiles. The layout draws one tile cell and places it 33 times on each side, so every gate
net has the same wire. Four constructions were simulated on the schematic with the pair of
6 um by 0.4 um, 10 fF of estimated wire on each di and 0.5 fF on each gate net (decks of
the study, not committed):

.. list-table::
   :header-rows: 1

   * - Construction
     - Result at tt
     - Kept
   * - one gate net for all units, driven by one inverter of ckd, and a series PMOS per
       unit whose gate is the bit's enable
     - equal steps once each bit's enable inverter was scaled with the bit (carries 1.72,
       1.59 and 1.42 mV); but a unit whose clocked gate was held off gave 0.57 of a
       unit's step, so most of the trim was the switch's capacitance on di, and with the
       former pair the range was 35.9, 47.4 and 58.0 mV at ss_cold, tt and ff_hot
     - no
   * - a clocked inverter per unit whose NMOS source is the bit's foot, with no keeper
     - a disabled unit's gate floats up to 1.55 V during precharge and falls at
       evaluation, so every disabled unit injects as well: steps of 6 to 7 mV
     - no
   * - as above with a keeper PMOS on the enable per unit, which makes each tile a NAND
       with its series NMOS shared by the bit
     - smooth carries, and a law that first grows with the code and then compresses
     - yes
   * - tiles of two units, bit 0's tile with a dummy unit
     - bit 0 gave 0.45 mV against 1.58 mV for the two units of bit 1, and the step per
       unit grew with the number of enabled tiles; not traced further
     - no

On the extracted core the carries from 7, 15 and 23 now lie within the steps about them at
every corner (steps bench, README).

Compression
-----------

The step next to code 0 over the mean step is set by the charge of a unit against the
charge of di, and the range by the input voltage that moves di's charge by its own size.
The changes below were simulated on the extracted core, with the device sizes edited in
its netlist, unless the schematic is named.

.. list-table::
   :header-rows: 1

   * - Change
     - Step next to code 0, mean step, range to +31 (tt unless named)
     - Clock-to-Q at ss_cold
   * - pair of 12 um by 0.2 um, 8 um by 0.3 um and 6 um by 0.4 um, drivers per bit
       (schematic, 10 fF on di)
     - 2.1, 2.2 and 1.9 mV; ranges 44.6, 53.2 and 56.3 mV
     - 348, 354 and 363 ps (former latch)
   * - tiles, pair of 6 um by 0.4 um, ckd inverter and transmission gate at their former
       width and 1.5 times it (schematic)
     - steps grow from 1.5 to 2.2 mV at codes 4 to 8 at the former width; at 1.5 times
       1.6 to 1.8 mV at tt and ranges of 45.8, 45.3 and 44.9 mV at tt, ss_cold and
       ff_hot
     -
   * - first drawn tiles: units of two fingers, ckd at 1.5 times
     - 4.0 to 4.2 mV, 2.25 mV, 69.2 mV, so the mean step missed its 2 mV limit
     -
   * - as above with the ckd inverter 2 times as wide
     - 4.3 to 4.5 mV, 1.81 mV, 55.8 mV: a faster edge compresses more
     -
   * - units of one finger on di with a second finger on vdd
     - 1.92 to 2.02 mV, 1.41 mV, 43.2 mV; 2.18 mV and 45.5 mV at ff_hot
     - 485.4 ps
   * - as above with the pair at 4 um by 0.6 um
     - 1.55 to 1.74 mV, 1.39 mV, 42.5 mV
     - 515.1 ps
   * - as above with the pair at 6 um by 0.4 um and a tail 1.5 and 2 times as wide
     -
     - 520.3 and 560.3 ps
   * - units of one finger on di with a second finger on vdd, drawn (commit 5841e3c)
     - largest steps 1.89, 1.83 and 2.08 mV at tt, ss_cold and ff_hot, ranges 40.5,
       40.2 and 43.5 mV
     - 481.7 ps
   * - the same, ckd inverter at 0.88 and 0.8 of its width
     - at ss_cold and ff_hot: 1.99 and 2.12 mV with ranges of 44.7 and 46.9 mV; 2.26
       and 2.21 mV with ranges of 49.6 and 50.3 mV
     - 487.1 ps at 0.8
   * - units of one finger alone, ckd inverter at 1, 0.85 and 0.7 of 11.7 um
     - at ss_cold and ff_hot: 1.71 and 1.94 mV with ranges of 37.9 and 40.0 mV; 1.88
       and 1.94 mV with 43.3 and 43.7 mV; 2.55 and 2.15 mV with 54.6 and 51.0 mV
     -

The kept core has units of one 0.15 um by 0.14 um finger, the pair of 6 um by 0.4 um and a
ckd inverter of 9.9 um and 4.95 um (0.85 of 11.7 um). A lower gm/Id pair flattens the law
further but costs clock-to-Q, which the NAND SR latch has already taken to within 20 ps of
its limit at ss_cold.

The half unit
-------------

The logic now enables the half unit of the side being trimmed, so that a half unit that is
a fixed fraction of a unit tracks the local step at every code. With units of one minimum
finger no smaller device keeps a fixed fraction of a unit. Each half tile below was
simulated on the extracted core at tt, against a unit's step next to code 0:

.. list-table::
   :header-rows: 1

   * - Half tile
     - Half step over the unit step
   * - one finger, as a unit
     - 1.02
   * - its driver 4 and 8 times as wide
     - 1.06 and 1.10
   * - two fingers in series on its gate
     - 1.46
   * - the finger 0.13 um long
     - 0.97
   * - the finger's source left floating
     - 1.44 (1.18 at ss_cold)
   * - source and drain both on di
     - 1.66

None gives 0.4 to 0.6. The half tile is drawn as a unit's, so the row half_ratio stays
unmet at about 1.0. With a half unit of a whole step the residual at a positive held
code lies within one step below zero and at a negative one within one step above it, so
its bound is one local step, as it would be with no half unit at all.

Status
------

On the extracted core of commit ff1c3bf (steps, trim and delay benches at the three
corners, ``signoff sim``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Largest step from -3 to +3 and at the carries
     - 1.83 mV
     - 1.80 mV
     - 1.92 mV
   * - Smallest of those steps
     - 1.16 mV
     - 1.16 mV
     - 1.21 mV
   * - Range to +31 and to -31
     - 41.0, 42.1 mV
     - 43.2, 44.0 mV
     - 43.5, 44.6 mV
   * - Mean step
     - 1.34 mV
     - 1.41 mV
     - 1.42 mV
   * - Half step over the local step at -25, 0 (n and p) and +25
     - 0.97, 1.02, 1.01, 1.01
     - 0.97, 1.02, 1.00, 1.02
     - 1.08, 1.02, 1.00, 0.99
   * - Clock-to-Q, worst of codes -31, 0 and +31
     - 315.9 ps
     - 484.9 ps
     - 250.9 ps

Every step is within 2 mV and both ranges at least 41.0 mV. The half ratio is listed in the
pending list with its figure. The threshold at code 0 lies 0.7 mV to 1.2 mV above zero
without mismatch, and the steps on the n side are about 4 % larger than on the p side:
the first stage still couples xp, xn, ck and the tail a little unevenly to di_p and di_n.

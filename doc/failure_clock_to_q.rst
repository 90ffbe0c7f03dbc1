Clock-to-Q at ss_cold
=====================

The first cut had a clock-to-Q of 422 ps at tt and 784 ps at ss_cold, against a limit of
500 ps (delay bench). At ss_cold the path from the 50 % point of clk was 110 ps to ck,
108 ps to the fall of di, 122 ps to the common rise of out_p and out_n, 255 ps of
regeneration up to set_n, and 90 ps to q. A falling q added reset_n, qb and the second
NAND, about 80 ps more.

Cause
-----

At ss_cold the outputs of the second stage stall near 0.45 V, where the NMOS of the
cross-coupled pair has little gate drive, so the regeneration time constant is 110 ps
to 145 ps. The NAND latch also gives q two gate delays more when it falls than when it
rises.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - Clock-to-Q at ss_cold
     - Result
   * - First cut
     - 784 ps
     - delay missed
   * - PMOS pair of the second stage from 1.5 um to 2 um, NMOS pair from 0.8 um to
       0.6 um, NMOS-heavy input inverters in the latch
     - 704 ps, and 731.6 ps with the present input switches
     - kept, delay missed
   * - As above with the NAND devices of the latch doubled
     - 696 ps
     - not kept, the rising q became slower
   * - Wider second stage (PMOS 2.5 um to 4 um, tail 4 um to 8 um)
     - 509 ps to 589 ps
     - not kept, the step at ff_hot rose to 2.05 mV to 2.38 mV
   * - Faster clock buffer with ckb and ckd driven from clk
     - 477 ps
     - not kept, the range at ss_cold fell to 34 mV and the step at ff_hot rose to
       2.46 mV
   * - Latch that pulls q down from out_n directly, with keepers
     - 621 ps
     - not kept, the design keeps the NAND latch with input inverters

The step depends on when the second stage decides, so every faster second stage or
clock buffer tried above moved the trim out of its limits.

Fix
---

The third attempt changed the first stage, the second stage, the latch, the clock
buffer and the trim array together, judged on the delay bench at ss_cold and the trim
bench at all three corners:

- The transfer pair of the second stage went from 1 um to 4 um. Its gate load slows
  the fall of di, which leaves more differential at di when the outputs are released,
  and the gain from di as it releases is larger. Regeneration at ss_cold became much
  faster. The wider pair also made the step more alike over the corners.
- The PMOS pair of the second stage went to 7 um and its tail to 9 um, with the NMOS
  pair at 0.6 um.
- The tail of the first stage went from 2 um to 1.5 um, for a longer integration.
- The clock buffer was scaled up by 1.5 to 2, which cut clk to ck from 110 ps to 81 ps
  at ss_cold, with ckd falling about 17 ps after ck.
- The latch's input inverters are 0.3 um PMOS and 1.2 um NMOS. In each NAND the late
  input drives the device next to the output, and the stack is 1.5 um.
- The trim array's drivers were rebuilt (note on the trim carry from 15 to 16), and
  its units lengthened to 0.28 um, which set the step back inside its limits.

The attempts of this step, in the order tried, with the fall delay at ss_cold from a
breakdown deck of the core (within about 8 ps of the delay bench):

.. list-table::
   :header-rows: 1

   * - Change
     - Delay at ss_cold
     - Trim or power
   * - second stage tail 6 um, PMOS pair 4 um
     - 665 ps
     -
   * - as above with the transfer pair at 2 um
     - 591 ps
     -
   * - as above with the transfer pair at 3 um
     - 574 ps
     - range 35.9 mV at ss_cold, not met
   * - as above with the clock buffer scaled
     - 543 ps
     - range 43.0 mV at ss_cold, step 1.37 mV at ff_hot
   * - as above with the latch of the fix
     - 533 ps
     -
   * - tail 8 um, PMOS pair 6 um, first stage tail 1.5 um
     - 497 ps
     -
   * - tail 10 um, PMOS pair 8 um, transfer pair 4 um
     - 477 ps
     - range 34.1 mV at ss_cold with 0.17 um units, 43.6 mV with 0.28 um units, power
       427 uW
   * - tail 9 um, PMOS pair 7 um (kept)
     - 480 ps
     - power 419 uW with the former trim array

With the trim array of the note on the trim carry from 15 to 16 and 0.28 um units, the
delay bench gives 483.94 ps at ss_cold, 324.43 ps at tt and 253.14 ps at ff_hot, with a
code penalty of at most 12.43 ps, and the power bench gives 435.1 uW at tt. The margin
at ss_cold is 16 ps on the schematic.

Margin for the drawn core
-------------------------

The drawn di, out, ck and ckb nets were expected to add more than the 16 ps left at
ss_cold, so the latch was rebuilt before the core was drawn. Each output is now pulled
up through its own set side and pulled down directly by the opposite output of the
second stage, so a falling q is one gate after out_n instead of three. Weak keepers
(0.3 um PMOS, 0.15 um NMOS) hold the state while both outputs of the second stage sit
low in reset. The trim array and the second stage were not changed for this.

.. list-table::
   :header-rows: 1

   * - Latch
     - ss_cold
     - tt
     - ff_hot
   * - NAND latch with input inverters (before)
     - 483.9 ps
     - 324.4 ps
     - 253.1 ps
   * - Direct pull-down with keepers (kept)
     - 375.4 ps
     - 253.6 ps
     - 199.9 ps

Figures from the delay bench on the schematic (``signoff sim signoff/slicer.toml delay
--corner X``). The code penalty is at most 12.9 ps, the power at tt 430.7 uW, and the
held q droops by at most 10 % while the same decision repeats (1.187 V at ff_hot). The
margin at ss_cold is 124.6 ps on the schematic. A direct pull-down was tried once before
with the former second stage (621 ps, table above); it pays off only now that the second
stage regenerates fast enough for the latch to be the larger part of the delay. The
drawn core left enough margin to return to the NAND latch that the specification names,
with inverters and NAND gates of other sizes (note on the output latch).

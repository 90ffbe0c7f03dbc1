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
clock buffer tried here moved the trim out of its limits. The delay row stays open, and
the next attempt must change the first stage, the trim array and the second stage
together.

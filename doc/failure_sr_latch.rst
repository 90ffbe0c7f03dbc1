Output latch
============

The specification names a NAND SR latch, and the datasheet described one, but the core
was drawn with another latch. Each of its outputs was pulled up through its own input
inverter and pulled down directly by the opposite output of the second stage, with weak
keepers (0.3 um PMOS, 0.15 um NMOS) that held q while both outputs of the second stage
sat low in reset. It met every row and is kept below as the alternative that was
measured.

Cause
-----

The direct pull-down was adopted before the core was drawn, when clock-to-Q at ss_cold
had 16 ps of margin on the schematic and the drawn wiring was expected to take more
(note on clock-to-Q at ss_cold). It takes a falling q one gate after out_n, where a NAND
latch takes three. The extracted core then left 104 ps at ss_cold, which is enough for
the latch that the specification names.

Fix
---

An inverter on each output of the second stage gives set_n from out_p and reset_n from
out_n, and these drive two cross-coupled NAND2 gates whose outputs are q and qb. Both
outputs of the second stage sit low in reset, so set_n and reset_n are high and the NAND
gates hold the state. A rising out_p makes q high through set_n, two gates after out_p.
A falling q takes reset_n, qb and q, two gates more than with the direct pull-down, so
the devices were sized for the falling q at ss_cold. Every length is 0.13 um.

.. list-table::
   :header-rows: 1

   * - Device
     - Width
     - Reason
   * - Inverter NMOS
     - 2.4 um, 2 fingers
     - set_n and reset_n fall early in the rise of out_p and out_n
   * - Inverter PMOS
     - 0.8 um, 2 fingers
     - keeps the inverter of the losing side off while both outputs rise together
   * - NAND PMOS on set_n or reset_n
     - 2.0 um, 2 fingers
     - pulls the output up
   * - NAND PMOS on the opposite output
     - 0.3 um
     - only holds the output, and loads the opposite output little
   * - Upper NMOS of the stack, on the opposite output
     - 1.0 um, 2 fingers
     - the late input, placed next to the output
   * - Lower NMOS of the stack, on set_n or reset_n
     - 1.2 um, 2 fingers
     - the early input

The widths were searched on a breakdown deck of the core at code 0, which repeats the
delay bench's transient on the schematic leaves with 1 fF on each inner net of the latch
(not committed). Wider NAND devices load q and qb more than they speed them up. Both
outputs of the second stage rise together before one of them regenerates, up to 0.39 V
at ss_cold and 0.58 V at ff_hot. With the 0.3 um PMOS of the former inverters, the
inverter on the losing side then switched partly, set_n fell to 0.44 V at ss_cold and
0.76 V at ff_hot, and a falling q had to wait for set_n to recover. On that deck the
falling q took 228.8 ps at ff_hot with 0.3 um and 208.3 ps with 0.8 um, and 406.8 ps
and 412.2 ps at ss_cold. With 0.8 um, set_n and reset_n stay above 0.9 V at the three
corners.

The cell is drawn as one row of 10.4 um by 5.9 um (6.1 um by 6.3 um before). From the
centre out, each side holds the stack's upper NMOS with the hold PMOS, the NAND devices
on set_n or reset_n, and the inverter. The core's floorplan is unchanged and the core is
0.4 um lower. LVS matches 136 devices after netgen merges parallel fingers, as before,
and the extraction holds 396 transistors against 386.

Results
-------

Clock-to-Q is the worst of codes -31, 0 and +31 at 5 mV beyond the threshold, given as
rising q and falling q where both were read.

.. list-table::
   :header-rows: 1

   * - Latch and netlist
     - tt
     - ss_cold
     - ff_hot
   * - Direct pull-down, schematic leaves
     - 230.3 / 225.2 ps
     - 345.9 / 337.9 ps
     - 178.1 / 174.8 ps
   * - Direct pull-down, extracted core
     - 269.1 ps
     - 396.4 ps
     - 207.8 ps
   * - NAND latch, schematic leaves
     - 231.6 / 263.9 ps
     - 349.4 / 400.3 ps
     - 178.9 / 214.1 ps
   * - NAND latch, extracted core
     - 266.4 / 306.7 ps
     - 389.0 / 457.0 ps
     - 205.9 / 238.0 ps
   * - NAND latch, extracted core, slicer_core configuration
     - 306.2 ps
     - 456.5 ps
     - 237.5 ps
   * - Delay penalty at code ±31, direct pull-down, extracted
     - 16.3 ps
     - 10.1 ps
     - 12.3 ps
   * - Delay penalty at code ±31, NAND latch, extracted
     - 17.0 ps
     - 13.6 ps
     - 12.4 ps

The falling q is the worse polarity at every corner, and the margin at ss_cold is 43 ps
against 104 ps. At the crossings of the ranges:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Direct pull-down
     - NAND latch, rising / falling q
     - Penalty, direct and NAND
   * - sf, 1.2 V, 27 C
     - 261.7 ps
     - 259.3 / 303.1 ps
     - 15.4, 16.2 ps
   * - fs, 1.2 V, 27 C
     - 274.8 ps
     - 272.1 / 310.1 ps
     - 15.8, 16.5 ps
   * - ff, 1.08 V, 105 C
     - 266.0 ps
     - 262.3 / 308.4 ps
     - 15.9, 15.3 ps
   * - ss, 1.32 V, -40 C
     - 261.3 ps
     - 257.4 / 296.6 ps
     - 15.1, 15.0 ps
   * - ss with bcs passives, 1.08 V, -40 C
     - 396.3 ps
     - 389.2 / 455.2 ps
     - 9.4, 12.8 ps
   * - ff with wcs passives, 1.32 V, 105 C
     - 208.8 ps
     - 206.9 / 238.7 ps
     - 12.4, 12.5 ps

Power at tt is 429.7 uW against 422.3 uW. The slice bench at tt made no bit error in
its three samples (held codes 1 to 3).

Runs
----

.. list-table::
   :header-rows: 1

   * - Figures
     - Run
     - Tree
   * - Direct pull-down, schematic leaves
     - ``signoff sim signoff/slicer.toml delay --corner tt,ss_cold,ff_hot -j 2 --schematic``
     - commit df155bf
   * - Direct pull-down, extracted, and its crossings
     - the README's clean-clone ``.ci/run`` and ``make crossings``
     - commits b39e78a and e332e5f
   * - NAND latch, schematic leaves
     - as for the direct pull-down
     - uncommitted tree of branch latch, with the schematic of commit 97c39d1
   * - NAND latch, extracted, slicer configuration
     - ``signoff sim signoff/slicer.toml delay --corner tt,ss_cold,ff_hot -j 2``
     - commit 97c39d1
   * - NAND latch, slicer_core configuration
     - ``signoff run signoff/slicer_core.toml``, SIGNOFF PASS
     - commit 97c39d1
   * - NAND latch, crossings
     - ``signoff sim signoff/crossings.toml delay --corner sf,fs,ff_low_hot,ss_high_cold,ss_passives_fast,ff_passives_slow -j 2``
     - commit 97c39d1
   * - Power and slice
     - ``signoff sim signoff/slicer.toml power --corner tt`` and ``slice --corner tt --samples 3``
     - commit 97c39d1

No other row of the sign-off was rerun with the NAND latch.

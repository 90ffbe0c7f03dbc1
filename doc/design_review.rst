Design review
=============

The review of the plan found the faults below before any circuit existed. Each fault is
answered by a change in the design and by a bench, a row or a run that shows the change
working. The status is that of the first landing, in which every analog block is a
first-cut schematic and no block is drawn. Figures name the bench that made them, run
with ``signoff sim`` on the circuit of commit 2cd1202 with each row's mismatch samples,
and all of them come from schematics with estimated wire loads.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Fault and change
     - Test or run
     - Status
   * - R1
     - A trim bit switched by ck injects only while ck lies between the two device
       thresholds, a window that nearly closes at ss_cold and doubles at ff_hot. Each bit
       gate is now driven by a NAND of its enable and ckd, so the injection lasts one gate
       delay, which tracks the PMOS current.
     - trim bench at tt, ss_cold and ff_hot (rows trim_range_pos, trim_range_neg,
       trim_lsb), and a trim run at sf and fs outside CI.
     - Met on the schematic. Trim bench: ranges of 48.9, 44.8 and 56.3 mV to +31
       and steps of 1.58, 1.44 and 1.81 mV at tt, ss_cold and ff_hot. Outside CI
       at sf and fs the ranges are 51.4 and 47.1 mV, and at ss with 1.32 V and
       -40 C 42.3 mV (README).
   * - R2
     - A trim set at 27 C moves with the window over temperature. The gate-delay window,
       a budget of 10 % step change over temperature and small codes keep the shift
       within the limit.
     - drift row (10 samples at tt), and the trim bench at -40 C and 105 C.
     - Met on the schematic. Drift: -2.5 mV to 2.0 mV over 10 samples at tt. The step at
       tt moves by -4.8 % at -40 C and +8.2 % at 105 C.
   * - R3
     - If only enabled bits loaded the clock, the ck edge would slow with the code. The
       NAND drivers load ckd alike at every code.
     - delay_code_penalty row, with the ck rise time printed at codes -31, 0 and +31.
     - Met on the schematic. The ck rise time is 24.0 ps at tt and 31.6 ps at
       ss_cold at all three codes, within 0.02 ps, and the penalty is at most
       12.4 ps.
   * - R4
     - At code 31 the untrimmed side integrates more slowly, and the slow corner adds
       delay. The penalty is budgeted as t_int x/(2 - x) and the delay as 430 ps at
       ss_cold.
     - delay and delay_code_penalty rows at ss_cold.
     - Met on the schematic: 483.9 ps at ss_cold and 324.4 ps at tt, penalty 4.7
       ps at ss_cold, after the third attempt (note on clock-to-Q at ss_cold).
       The margin is 16 ps, which the drawn blocks must keep (second review,
       case 1).
   * - R5
     - The search keeps the largest code whose threshold is below zero, so its result
       lies up to one step low. The half-unit bit of the n-side array is enabled by cal
       alone, which centres the result once cal falls.
     - residual_offset row, and a logic bench case that the half bit follows cal.
     - Residual met on the schematic: -1.54 mV to 1.08 mV over 12 samples at each corner,
       after the input switches were given one impedance in both modes (note on
       the offset that differs between calibration and data). The logic bench
       case is not built yet (pending).
   * - R6
     - Small unit devices leave the 7 to 8 and 15 to 16 carries off by up to one step.
       Unit devices are sized for about 3 % charge sigma.
     - residual_offset row, and a 63-code sweep under mismatch as a make target.
     - Residual met as in R5. The sweep bench and its make target exist, but the
       sweep has not been recorded on this circuit (pending). A bisection at
       codes 7, 8, 15 and 16 at tt without mismatch gives steps of 1.82 mV at 7
       to 8 and 1.46 mV at 15 to 16, against a mean step of 1.58 mV.
   * - R7
     - Force acting during the search made every decision alike and held +31. Force
       now acts only after done, the arrays take the trial code while cal is high, and
       the code pins show the held result.
     - logic cases of force at reset, in mid-search and after done.
     - The Icarus test of the logic (make logic-test) has force at reset and
       after done, and passes. The mid-search case waits for the logic bench
       (pending).
   * - R8
     - cal fell inside an evaluation at the edge that raised done. cal now falls one
       logic cycle before done, and the slice bench counts from the first ck edge after
       done.
     - slice bench, and a logic check of the order of cal and done.
     - Met. The slice bench counts from the first ck edge after done, with no
       bit error at any corner, and the Icarus test checks the order of cal and
       done.
   * - R9
     - At the pins the kickback during the search is only what leaks through the off
       series gates, so a row on the pins could not fail. The row's figure is the peak
       of v(xp) - v(xn) during the search, with the pins' peak during data beside it.
     - kickback bench.
     - Bench built. The stretch row is not met: 20.2 mV at tt and 21.2 mV at ss_cold during the search, at
       the precharge edge; at the pins during data 1.9 mV to 2.0 mV. Listed as a stretch
       miss.
   * - R10
     - The rows add up to about 22 us of simulated time. The search takes two decisions
       per logic cycle, and planted circuit faults aim at the short benches.
     - CPU seconds per simulated ns and the CI wall time.
     - Measured: 0.48 s of one core per simulated ns on the slice bench, 116 s for its 244 ns. The whole CI run on a clean clone took 1246 s, under the 30-minute aim.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Fault
     - Test or run
     - Status
   * - 1
     - The clock-to-Q and power rows are bound to extracted transistors, and the clock
       buffer, regeneration and SR latch carry most of both. Drawn only with the core,
       their wiring could slow the delay past 500 ps while the bench still reports the
       schematic figure. second_stage, sr_latch and clock_buffer must be drawn with the
       core, and every row marked for extracted transistors run on their extracted
       netlists.
     - delay and power rows on the extracted netlists of first_stage, trim_array,
       second_stage, sr_latch and clock_buffer.
     - Not built yet. No block is drawn in this landing. The case is on the pending
       list as drawn_second_stage_latch_clock, with the rule in its reason. The
       schematic delay at ss_cold is 483.9 ps, a margin of 16 ps.

Design failures
---------------

Each design failure met in this landing has a note of its own with its cause and fix:
the trim window at ss_cold, the comparison in a ngspice let statement, the transient
step of the whole-circuit benches, force applied during the search, the fixed threshold
on done, clock-to-Q at ss_cold, the offset that differs between calibration and data,
the trim carry from 15 to 16, and noise referred to the input above the signal band.
Their figures come from the benches they name, on the schematic as it stood when the
failure was met. Not every one of those states was committed, so those figures are not
reproduced by the present circuit.

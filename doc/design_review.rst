Design review
=============

The review of the plan found faults R1 to R10 before any circuit existed, the review
of the schematic slicer and of the drawn-core plan found R11 to R17 and the second
review's case 1, and the review of the drawn slicer and of the receiver plan found R18 to
R26. R27 came from a later run of the device voltages, R28 from a run of the trim at -40 C. Each fault is answered by a change
in the design and by a bench, a row or a run that shows the change working. The status of R1 to R10 is that of the first
landing, run with ``signoff sim`` on the schematics of commit 2cd1202 with estimated wire
loads. The status of R11 to R17 and of case 1 is that of the drawn core, whose figures
are those of the README's table (extracted column, the clean clone's run of commit
6be6385) unless a run is named. The logic, model and flow cases of R5, R7 and R8 are
those of the same run.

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
       case that the half unit follows cal and leaves the residual within half a
       unit step passes (make logic-bench).
   * - R6
     - Small unit devices leave the 7 to 8 and 15 to 16 carries off by up to one step.
       Unit devices are sized for about 3 % charge sigma.
     - residual_offset row, and a 63-code sweep under mismatch as a make target.
     - Sweep recorded on the extracted core (make sweep, four samples at tt): the
       carries from 7 to 8 and 15 to 16 are positive, but every sample steps back
       by 0.17 mV to 0.70 mV at 23 to 24 or -23 to -24 (pending as
       trim_monotonic). The residual row is in R17.
   * - R7
     - Force acting during the search made every decision alike and held +31. Force
       now acts only after done, the arrays take the trial code while cal is high, and
       the code pins show the held result.
     - logic cases of force at reset, in mid-search and after done.
     - Met. The logic bench around the model passes its cases of force high
       from reset, raised in mid-search, raised after done and force_code -32
       (make logic-bench, row logic_bench), as does the Icarus test of the logic
       (make logic-test).
   * - R8
     - cal fell inside an evaluation at the edge that raised done. cal now falls one
       logic cycle before done, and the slice bench counts from the first ck edge after
       done.
     - slice bench, and a logic check of the order of cal and done.
     - Met. The slice bench counts from the first ck edge after done, and the
       logic bench checks that cal falls exactly two clk periods before done
       rises with the arrays unchanged between.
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
     - Measured at the first landing: 0.48 s of one core per simulated ns on the
       schematic slice bench. The present CI run is in R12.

Review of the schematic slicer and of the drawn-core plan
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Fault and change
     - Test or run
     - Status
   * - R11
     - Clock-to-Q at ss_cold had 16 ps of margin before any wire was drawn. The expected
       drawn loads went into the schematic first, and the latch now pulls q down
       directly from the opposite output of the second stage.
     - delay row in both configurations, on the extracted core.
     - Met. 375.4 ps at ss_cold with the new latch on the schematic before the loads,
       422.1 ps with the estimated loads (commit fa65e80). The NAND latch that the
       specification names later replaced the direct pull-down, with 457.0 ps at
       ss_cold on the extracted core (note on the output latch). The present figures
       are in the README; at the crossings the worst is 476.5 ps (ss with bcs passives,
       1.08 V, -40 C, `make crossings` on commit b846a65).
   * - R12
     - About 17.8 us of simulated time. Residual and drift now take the held code from
       sources after one search and bisect the offset (no ramp, no second search for
       drift), and the trim, delay and kickback benches were shortened.
     - .ci/run prints its wall and CPU time; the README's speed table.
     - 11.93 us of simulated time over all rows, samples, corners and faults, with the
       model bench (2.78 us) added and the trim bench split so that faults rerun only
       its range rows. The bisection benches give the same figures as the ramps within
       one step of their resolution on the same samples (README). The clean clone's
       CI of commit bec7e4b took 15,987 s of CPU, about 1.3 s of one core per
       simulated ns. Commit 6be6385 sets trtol to 3 beside the calibration logic (ngspice
       had cut it to 1) and sets the bisections' input and code with alter, with the
       same held codes in every sample and every other value within one step of its
       bisection, except the bit errors of the failing ss_cold sample, the kickback and
       one regeneration time of the model bench (0.1 ps).
       Its clean clone's CI took 11,407 s of CPU, and two extracted slice runs pinned to
       two cores 0.97 s a ns, above the 0.7 s of the plan. A clean clone pinned to two
       cores took 98 minutes of wall time, within the 120 allowed (pending as
       ci_two_cores). The 120 minutes are met, the plan's 0.7 s a ns is not. A
       maximum time step of 20 ps to 100 ps in place of 10 ps took up to 15 % fewer
       iterations but turned two of the 36 residual samples' held codes, which the
       searches at a 2 ps or 5 ps step keep (note on the looser solver tolerance).
   * - R13
     - The trim step scales as 1/C_di. The arrays are folded beside the pair on one
       short strap, and the trim bench prints the capacitance of di_p and di_n.
     - trim rows on the extracted core, c_di_p_ff and c_di_n_ff printed.
     - Trim rows met on the extracted core. C_di is 31.4 fF and 31.6 fF at tt against
       26.5 fF on the schematic with estimated loads, about 5 fF more than the 3 fF
       allowed (pending as di_capacitance; 31.0 fF and 31.2 fF before the pedestal
       unit). The drivers and the ckd inverter were
       resized for the drawn loads (note on the trim of the first drawn core).
   * - R14
     - Leaves checked alone could leave the joins unchecked. slicer_core is drawn
       whole and listed with its layout, its leaves as subcells, extracted flat.
     - slicer_core:drc and slicer_core:lvs.
     - Met. DRC is clean and LVS matches the whole core (136 devices after netgen merges
       parallel fingers, 130 before the pedestal unit, 20 ports).
   * - R15
     - A fault on the schematic alone is not seen once the benches simulate the
       layout. The circuit fault patches the layout script and the schematic, with
       build = "make gds".
     - faults check of both configurations.
     - Met. Caught in the clean clone's run: trim_bit4_narrow (eight units of bit 4
       left out of their slots, four more with a floating gate) fails trim_range_pos
       at 14.5 mV to 27.1 mV, ckd_as_ckb (the ckd inverter at the size of ckb) fails
       trim_lsb at 2.70 mV to 2.91 mV, both rebuilding the layout, and
       trim_unit_drain_open fails LVS in signoff/slicer_core.toml. The logic fault
       (a majority of four) fails the logic bench.
   * - R16
     - The half unit did not track the units. It is now one finger of a unit on di and
       a second finger on vdd on the same gate.
     - steps.half_ratio at every corner, a row of the project's own.
     - Met on the schematic (0.53 to 0.56 with estimated loads). Not met on the
       extracted core, 0.63 to 0.66 with the pedestal unit and 0.64 to 0.69 before it
       (pending as slicer:spec:half_ratio). On edited
       extracted netlists, cutting the coupling of its gate net to di, a longer finger
       and two fingers in series each moved the ratio at ss_cold and at tt and ff_hot
       apart, so none was drawn (note on the trim of the first drawn core).
   * - R17
     - The trim is compressive near code 0. The trim bench prints the largest step near
       code 0 and at the carries, and the 63-code sweep is recorded.
     - steps.max_step_mv (stretch row of the project's own), the sweeps at tt and
       ff_hot.
     - Residual and function met, the stretch row not. On edited extracted netlists a
       pedestal of units enabled on both sides cut the step next to code 0 at ss_cold
       from 4.58 mV to 2.13 mV (two units), and one pedestal unit on each array is now
       drawn. On the extracted core the step next to code 0 at ss_cold fell from 4.65 mV
       to 2.70 mV and the half step from 3.22 mV to 1.78 mV. The residual offset is
       -2.31 mV to 1.69 mV over every corner and sample, and no slice sample makes a bit
       error (README). Before it one residual sample at ss_cold was 3.69 mV and one slice
       sample had 36 bit errors. The largest step is now 3.0, 2.7 and 3.1 mV at tt,
       ss_cold and ff_hot, at the carry from 15 to 16 at tt and ff_hot (notes on trim
       compression and on the trim of the first drawn core). The sweep under mismatch at
       tt still steps back at 23 to 24 (pending as trim_monotonic).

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
     - Met. All six leaves are drawn in slicer_core and every row of both
       configurations runs on its flat extraction. Power at tt is 422.3 uW with the
       pedestal unit (400.9 uW before it), and the delay is in the README.

Review of the drawn slicer and of the receiver plan
---------------------------------------------------

R18 to R22 come from a reading of the drawn slicer at its third landing, R23 to R26 from a
review of the receiver front end's plan. Their status is that of the present core, in the
README's extracted column, unless a run is named. R23, R24 and R26 belong to the receiver
front end, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Fault and change
     - Test or run
     - Status
   * - R18
     - sr_latch pulled each output down directly by the other second-stage output, while
       the specification names a NAND SR latch. It is now inverters on out_p and out_n
       into two cross-coupled NAND2 gates, and the former latch's figures are kept in the
       note on the output latch.
     - delay rows in both configurations, and the delay bench at the crossings.
     - Met. The falling q takes one gate more than the rising one and sets clock-to-Q,
       481.7 ps at ss_cold on the extracted core against 396.4 ps with the former latch
       (delay bench on commit 5841e3c, README for the present run). LVS matches the NAND
       latch.
   * - R19
     - The steps were uneven where the search lands (4.0 to 4.1 mV from 1 to 2) and the
       law compressed. Units now have equal charge (R20), a unit is one finger,
       the input pair runs at lower gm/Id (6 um by 0.4 um) and the ckd edge is set for
       the flattest law. The steps bench measures every step from -3 to +3 and the
       carries from 7, 15 and 23 on both sides.
     - steps.max_step_mv at every corner (a row of the project's own, no longer
       stretch), trim rows, make sweep.
     - Not met since the units are 0.18 um wide (R28): the largest step is 2.14, 2.05
       and 2.33 mV at tt, ss_cold and ff_hot (clean clone of b846a65, README), bound by
       the range at -40 C, and listed with its figures. The sweep under mismatch of
       commit 031b064 is monotonic, with one or two steps of each sample above 2 mV.
       Every attempt is in the notes on the trim law of the drawn core and on the trim
       range at -40 C.
   * - R20
     - Each bit's NAND was scaled with the bit and its drawn gate net was not, so bit 1
       injected 2.6 times bit 0 and the carries from 23 stepped back. Every unit now has
       its own NAND on its own gate net, in one tile cell placed 33 times on each side,
       with the series NMOS on the enable shared by the bit.
     - steps bench (carries), make sweep at tt with four samples (trim_monotonic).
     - Met: every carry lies within the steps about it without mismatch, and the sweep
       of four samples at tt is monotonic (make sweep on commit 031b064, README).
   * - R21
     - The half unit sat on the n side, so its share of the local step grew at positive
       codes. The logic now enables the half unit of the side being trimmed while cal is
       high, with c - 1 units on the p side for a positive trial c. No device smaller than
       a one-finger unit keeps a fixed fraction of it, so the half tile is a unit's.
     - steps.half_ratio at codes -25, 0 and +25, residual.
     - Not met: 0.96 to 1.08 at every corner, listed with six half tiles that were tried
       (note on the trim law of the drawn core). The residual then lies within one local
       step of zero.
   * - R22
     - The model's trim law is a smooth fit, so its yield could not show local steps of 4
       to 5 mV. The model bench now bisects the transistors' residual at their held code
       beside the model's residual at its own, and the yield draws a unit's charge spread
       measured by the sweeps under mismatch.
     - model.residual_difference_mv (a row of the project's own, within 0.5 mV at the
       model's corners and samples), make yield.
     - Not met: where the model holds a code next to the transistors', its residual
       differs by a local step (up to 1.59 mV), because the half unit is a whole unit
       (R21) and the search decides within the model's parameter resolution. Listed with
       the three models tried (note on the model's residual). The model now takes a half
       fraction for each side. The yield is in the README.
   * - R23
     - The three cores of the receiver kick each other's inputs at their clock edges,
       which the searches never see.
     - crosstalk bench of the receiver.
     - Not built yet.
   * - R24
     - The receiver's edge test placed its decisions from an assumed 70 ps aperture.
     - aperture bench, receiver bench.
     - Not built yet.
   * - R25
     - The plan's first trim law took the step from the unit's conduction. The law is
       rebuilt on the measured mechanism, with the pedestal shown to shorten the range.
     - none beyond R19.
     - Met by R19.
   * - R26
     - Three corners of the receiver run after the slicer's configuration would break
       CI's limits on both machines.
     - .ci/run wall and CPU time.
     - Not built yet. The slicer's own CI time is in the README.
   * - R27
     - Disabled trim feet floated beside enable tracks and were pumped past the kit's
       1.6 V. Every foot now runs between vss shields, apart from the enables.
     - soa bench, row device_voltage.
     - Met (README, results).
   * - R28
     - The trim range fell below 40 mV at -40 C with typical and fast transistors, which
       no configuration ran. Units are now 0.18 um wide.
     - trim_cold rows, crossings.
     - Met (README, results).

Design failures
---------------

Each design failure has a note of its own with its cause and fix: the trim window at
ss_cold, the comparison in a ngspice let statement, the transient step of the
whole-circuit benches, force applied during the search, the fixed threshold on done,
clock-to-Q at ss_cold (with a section on the latch of the drawn core), the offset that
differs between calibration and data, the trim carry from 15 to 16, noise referred to
the input above the signal band, the half unit, trim compression, the trim of the first
drawn core, vectors lost between transients, bisection on the first clock edge and the
trim law of the model, the timing of the calibration logic, the planted fault with a
floating gate, the range of the screening ramp, the output latch, the trim feet above
the device limit, the trim range at -40 C with typical and fast transistors, and the
gate straps of the input pair closer than the wide-metal space.
Their figures come from the benches they name, on the circuit as it stood when the
failure was met. Not every one of those states was committed, so those figures are not
reproduced by the present circuit.

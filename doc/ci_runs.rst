Clean-clone CI runs
===================

The figures of the sign-off are taken from ``.ci/run`` in a clean clone of the project.
The script prints its wall time and its CPU time on its last lines. The CPU time is the
user and system time of every process that the script waited for, ngspice included. The
time of one core per simulated ns compares a run with the plan's budget for the
extracted whole-circuit transients.

.. list-table::
   :header-rows: 1

   * - Commit
     - Conditions
     - Cores
     - Wall time
     - CPU time
     - Time of one core per simulated ns
   * - bec7e4b
     - empty HOME, nothing else running
     - 8
     - 2299 s
     - 15,987 s
     - about 1.3 s
   * - 4810c33
     -
     -
     - 2543 s
     - 17,618 s
     -
   * - 6be6385
     - empty HOME, ``taskset -c 2-7``, beside the two-core clone
     - 6
     - 2111 s
     - 11,407 s
     - 0.87 s slice, 0.91 s residual and drift, 1.02 s model
   * - 6be6385
     - ``taskset -c 0,1 .ci/run``
     - 2
     - 5854 s
     - 11,516 s
     -
   * - 9ffcd06 (documents and comments changed)
     - alone
     - 8
     - 1643 s
     - 11,327 s
     -
   * - 1a9aafd (notes and the pending list changed)
     -
     - 8
     - 1734 s
     - 11,929 s
     -
   * - e332e5f (pedestal unit)
     - beside ``make crossings`` and ``make sweep``
     - 8
     - 2744 s
     - 12,737 s
     -
   * - b39e78a (pedestal unit)
     - nothing else running
     - 8
     - 1663 s
     - 11,579 s
     -
   * - 21d00f3 (documents and plots changed)
     -
     - 8
     - 1745 s
     - 12,055 s
     -
   * - 8ba4c60 (the pedestal driver's code tidied, same geometry)
     -
     - 8
     - 1746 s
     - 11,981 s
     -
   * - df155bf (the drawn core with the former latch and trim)
     -
     - 8
     - 1684 s
     - 11,597 s
     -
   * - 9e1e395 (units of one finger in tiles, NAND latch; CI of the landing, exit 2)
     -
     - 8
     - 2875 s
     - 18,956 s
     -
   * - 23671a8 (input switches of four fingers, model bench with both half steps)
     - empty HOME, nothing else running
     - 8
     - 2289 s
     - 14,781 s
     - 1.45 s slice, 1.29 s residual, 1.11 s model, 0.93 s steps
   * - 031b064 (the bench list reordered, same circuit and benches)
     - empty HOME, ``taskset -c 0,1 .ci/run``, beside the crossings, the sweep and the
       schematic runs on the other six cores
     - 2
     - 8249 s
     - 15,983 s
     -
   * - e6dbce4 (trim feet between shields, feet next to the tiles; failed max_step)
     - empty HOME, nothing else running
     - 8
     - 5083 s
     - 34,289 s
     -
   * - 3fdf880 (enables next to the tiles; CI of the landing, passed)
     -
     -
     - 5272 s
     -
     -
   * - 30b7b1e (units 0.18 um wide, the cold crossings' configuration)
     - empty HOME, beside ``make sweep`` at nice 19 in another clone
     - 8
     - 3962 s
     - 25,852 s
     -
   * - 002da40 (documents and plots; CI of the landing, passed)
     -
     -
     - 4318 s
     -
     -
   * - b846a65 (gate straps of the input pair 0.29 um tall)
     - empty HOME, nothing else running
     - 8
     - 5981 s
     - 39,647 s
     -

The per-bench figures of 6be6385 are wall time per simulated ns of each single-threaded
whole-circuit run, taken from the times of the files in its run folder.

Values
------

The clean clone of commit 4810c33 gave the same value for every row as that of bec7e4b.
Commit 6be6385 set trtol to 3 beside the calibration logic and the bisections' input and
code with ``alter`` (note on the looser solver tolerance). Its clean clone on six cores
ended as before, with slicer_core SIGNOFF PASS, slicer SIGNOFF OPEN with the same rows
met, faults 3 of 3 caught and exit 0. The spec check of ``signoff/slicer.toml`` took
1875 s and its faults check 109 s. Every value equals that of 4810c33 except these:

- seven residual offsets by one step of 0.125 mV and two drift shifts by one step of
  0.25 mV, with the same held codes
- the bit errors of ss_cold sample 2, 36 against 32
- the kickback peaks, 40.9, 31.3 and 40.7 mV against 41.4, 32.2 and 41.5 mV
- the model's parameters at ss_cold and ff_hot, within one step of their bisections, and
  the regeneration time of ss_cold sample 4, by 0.1 ps
- the model's yield at ss_cold, 94.35 % against 94.34 %

The clone of 6be6385 pinned to two cores gave the same values for every row. The clone of
9ffcd06 gave the same values again, and that of 1a9aafd a byte-identical values.csv with
the same verdicts and exit 0.

Commit e332e5f added the pedestal unit, and its core has 386 extracted transistors
against 382. The clone of b39e78a, with the same circuit and benches, gave the same
values.csv as that of e332e5f byte for byte. The sign-off of e332e5f failed only on the
two pending rows that the pedestal unit had met. The clones of 21d00f3 and 8ba4c60 gave
the same values.csv as b39e78a byte for byte.

Two cores
---------

CI must end within 120 minutes on two cores. The clone of 6be6385 pinned to two cores
took 98 minutes, with 22 minutes to spare. No clone from 9ffcd06 to 23671a8 was run pinned
to two cores. Their CPU time on 8 cores stayed within 11,327 s to 12,055 s, or 12,737 s beside the
crossings and the sweep, about that of 6be6385, until the core of one-finger units
(below).

Runs pinned to two cores give the time of one core per simulated ns of a single bench.
Nothing else ran on the two cores of the slice runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Wall time
     - CPU time
     - Time of one core per simulated ns
   * - ``taskset -c 0,1 signoff sim signoff/slicer.toml model --corner tt --samples 2 -j 2``
     - bec7e4b
     -
     - 621.7 s
     - 1.35 s
   * - ``taskset -c 2,3 signoff sim signoff/slicer.toml slice --corner tt --samples 2 -j 2``
     - 6be6385
     - 238 s
     - 473.1 s of user time for two runs of 244 ns
     - 0.97 s

The plan's budget is tighter, at 0.7 s of one core per simulated ns on the extracted
whole-circuit transients, or about 70 minutes of CPU on 2 cores for its 12 us. Both are
missed by about 1.4 times, because CI takes 11,407 s to 11,516 s of CPU, about 190
minutes of one core. The miss is listed in ``signoff/pending`` as ci_two_cores.

Where the time goes
-------------------

The time goes into the device models of the extracted core, which has a device for
every finger (382 transistors and 8 resistors against 130 devices once LVS merges the
fingers, and 386 transistors against 136 devices with the pedestal unit). In a 22.5 ns
transient of the trim bench's circuit at tt, 17.5 s of its 19.3 s went into loading the
device models, about 1.8 ms for each of its 9806 Newton iterations (ngspice's
``rusage all``).

A looser tolerance or a longer maximum time step turned held codes (note on the looser
solver tolerance), so at the accuracy that the search needs the time of a whole-circuit
run follows the number of extracted devices. The 144 trim fingers of 0.15 um by 0.14 um
are 37 % of the 386 transistors. Fewer of them would need a unit of one finger, and the
half unit is one finger of the present two-finger unit (note on the half unit of the
trim array).

The core of one-finger units
----------------------------

The repair of the trim law gave every unit a tile of its own (a unit finger, its NAND and
its gate net), so the extracted core grew from 386 to 457 devices (449 transistors and 8
resistors), 268 of the transistors in the two arrays of tiles. The steps bench grew from
87 to 190 bisection steps and the model bench took the held-code residual. The CI of the
landing of 9e1e395 took 18,956 s of CPU, which failed the model's rows at one sample whose
offset lay beyond the model bench's bracket.

In a 30 ns transient of the slice bench's circuit at tt (run folder of a spec run of
9e1e395, 461 devices with the kit's buffer), 28.7 s of 31.5 s went into loading the device
models, 1.78 ms for each of 16,079 Newton iterations over 4781 time points (``rusage
all``). The input switches were 64 of the extracted transistors, eight PCells of eight
fingers. Merging their fingers in the same extracted netlist shortened a 100 ns
transient from 108.1 s to 96.6 s with two fingers a switch and to 91.5 s with one (three
runs side by side), and from 102.5 s to 91.1 s with four (two runs side by side), on a
machine loaded by a sign-off; the draws of mismatch moved with the device list, so each
netlist held its own code. The switches
are now drawn in four fingers (425 extracted devices, the core's size unchanged), and the
clone of 23671a8 took 14,781 s of CPU and 2289 s of wall time.

At the ratio of the 6be6385 clones, about 0.51 s of two-core wall time for each second
of CPU on eight cores, 14,781 s would take about 126 minutes on two cores, against 120.
The clone of 031b064, with the same circuit and benches, pinned to two cores took 8249 s,
137.5 minutes, and 15,983 s of CPU, 0.56 s of wall time for each second of CPU of the
eight-core clone, and gave a values.csv equal to that of 23671a8 line for line. Its spec
check took 8011 s and its faults 194 s. The eight-core wall time of 2289 s
misses the plan's 35 minutes by 189 s; its spec check took 2142 s, of which the last
490 s ran the three steps runs, started last, beside few others. The sign-off starts the
runs in the order of the rows that use them, the locked rows first, so the steps bench,
which only the project's own rows use, starts last. Commit 031b064 listed the benches of
``signoff/slicer.toml`` longest first; its clone pinned to two cores started the slice
and residual runs first all the same, so the order of the list was put back.

Each bisection step is a transient of 2.25 ns that starts from its own operating point.
In nine steps of the steps bench at tt (run folder of the clone of 23671a8, run again
alone on one core), the nine operating points took 1620 of 10,739 Newton iterations and
about 3.0 s of 22.3 s, 0.33 s each. A clean clone's CI runs about 2000 such steps (190 in
each steps run, 50 in each model run, 26 in each trim run, 24 in each delay run, 19 in
each drift run and 7 in each residual run), so the operating points take about 670 s of
its CPU.

Runs of the core with shielded trim feet
----------------------------------------

From commit e6dbce4 on, this machine ran each ngspice job about twice as long as the
machines of the earlier rows: the trim bench at tt took 98 s to 112 s of one core for
the netlists before and after the shielded feet, run side by side, so the longer times
of the rows from e6dbce4 to 30b7b1e are the machine's and not the layout's. The clone of e6dbce4
failed on the largest step, 2.15 mV at the carry from 15 to 16 at ss_cold, which the
next commit mended (note on the trim feet above the device limit). The clone of 30b7b1e
ended with slicer_core and trim_cold SIGNOFF PASS, slicer SIGNOFF OPEN on the pending
rows alone, faults 3 of 3 and 1 of 1 caught and exit 0, and so did the clone of b846a65.
The machine of the b846a65 row is slower again: the trim bench alone at tt on the
extracted core took 185 s of one core there (`signoff sim signoff/slicer.toml trim
--corner tt`), and the spec check of its clone 5610 s. No clone since 031b064 was pinned
to two cores.


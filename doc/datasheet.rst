Data slicer for a 1.6 Gb/s half-rate receiver
=============================================

The slicer samples one half of a 1.6 Gb/s half-rate serial link on IHP SG13G2. It is a
double-tail latch-type sense amplifier clocked at 800 MHz, so it decides every second bit
centre. Its input offset is cancelled at power-on by a successive-approximation search in
the calibration logic, which enables binary-weighted PMOS devices in parallel with the
precharge transistors of the first stage. An enabled device keeps charging its
integration node for one NAND delay after the clock rises, which delays that node as an
input offset would. No capacitor is added to the integration nodes. Every device is
sg13_lv.

Description
-----------

The input switches pass inp and inn to the sampler inputs xp and xn in normal operation
and tie both to vcm while cal is high. The first stage integrates the input difference
onto di_p and di_n, the second stage regenerates it, and a NAND SR latch holds q from one
rising clock edge to the next. The latch is a pair of cross-coupled NAND gates, each
driven through an inverter from one output of the second stage. Both outputs sit low
while clk is low, so both NAND inputs from the inverters are high and q keeps its value.
The trim arrays sit on di_p (positive codes) and di_n
(negative codes), 31 units each in bits of 1, 2, 4, 8 and 16 units, a unit being one PMOS
finger of 0.18 um by 0.14 um. Each array also has
a half unit. While cal is high, a positive trial code c enables c - 1 units and the half
unit on di_p, and any other trial its magnitude and the half unit on di_n. The search
keeps the largest trial code whose threshold lies below zero. The half unit is drawn as a
unit, because no smaller device keeps a fixed fraction of a one-finger unit, so once cal
falls and both half units are off the threshold lies within one local step of zero. One more unit on each side,
the pedestal, is enabled on every cycle. It leaves the threshold unchanged and starts
every code past the steep first unit of the trim curve, which keeps the step next to
code 0 near the others at the slow cold corner.

The analog core is drawn as one cell of 90.8 um by 58.2 um with a common-centroid input
pair and mirrored trim arrays (`layout/slicer_core.py`).

.. image:: slicer_core_layout.png

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
   * - inp, inn
     - in
     - data, 0.85 V common mode, from 50 ohm
   * - vcm
     - in
     - calibration common mode, 0.85 V
   * - clk
     - in
     - 800 MHz, full swing, 50 ps edges from 50 ohm
   * - rst_n
     - in
     - starts a search when released, asynchronous assert
   * - force, force_code[5:0]
     - in
     - tester override of the code, acting once done is high
   * - q
     - out
     - sliced data, valid from the clock-to-Q delay after a rising clk edge until the next,
       rated with one sg13g2_buf_1 input as its load
   * - code[5:0]
     - out
     - held code, two's complement, -31 to +31
   * - flag
     - out
     - the search ended at -31 or +31, so the offset may lie beyond the trim range
   * - done
     - out
     - calibration finished

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - Supply
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 105 C
   * - Clock
     -
     - 800 MHz
     -
   * - Input and calibration common mode
     -
     - 0.85 V
     -

Calibration
-----------

While rst_n is low, cal is high, the code is 0 and done and flag are low. After rst_n
rises the logic runs on every second clk edge and searches the code from its top bit
down. Each bit is tried for five logic cycles of 2.5 ns. The first is discarded while
the trim settles, and eight decisions of q are counted over the other four. Five or more
ones keep the bit, because q high with the inputs tied means that the threshold still
lies below zero. cal falls one logic cycle before done rises, so the first decision after
done is made with settled trim gates.

.. list-table::
   :header-rows: 1

   * - Event
     - Rising clk edge after rst_n is released
     - Time after the release at 800 MHz
   * - search, six bits of five logic cycles
     - 1 to 60
     - 75 ns
   * - cal falls
     - 60
     - 73.8 ns to 75.0 ns
   * - done rises
     - 62
     - 76.3 ns to 77.5 ns
   * - first decision on data
     - 63
     - 77.5 ns to 78.8 ns

The times depend on where in the clock cycle rst_n is released. The edge counts are those
of the model's testbench and of the transistor runs, whose done rises 81.5 ns after
power-on with rst_n released at 4 ns.

Once done is high, force selects force_code, limited to -31 to +31, for the trim arrays,
and the code pins keep showing the held result. force has no effect while cal is high. The
logic times force and force_code over two clock cycles, so for one cycle after the tester
changes them the arrays may hold a mix of the old and the new code. A new search needs a
new rst_n pulse.

For screening, a tester holds code 0 (force high, force_code 0) and applies a coarse
differential ramp from -48 mV to +48 mV in steps of 4.8 mV, one decision a clock cycle,
then a fine ramp of 15 decisions in steps of 1.2 mV about the coarse transition, and finds
the input at which q changes from 0 to 1. `tools/screen.py` reads the fine ramp's
decisions, one `input_mv q` line each, and prints the offset and the code that the search
must hold. In the sign-off's twelve samples the fine ramp reads within 0.8 mV of a
bisection of the same sample, and the screened code lies within one code of the held
code.

Characteristics
---------------

Every figure comes from the clean-clone run of commit b846a65 (`.ci/run`, which runs
`signoff run` on its three configurations and then `make yield`), unless another run is
named. Minimum and maximum are taken over the three corners, tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C) and ff_hot (1.32 V, 105 C), and over their mismatch samples. Typical is tt, its
median where it has samples. The row at -40 C takes its range over the four crossings of
`signoff/trim_cold.toml` instead. The source says whether a figure comes from the model,
the schematic or the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 10 23

   * - Characteristic
     - Minimum
     - Typical
     - Maximum
     - Unit
     - Source
   * - Residual offset after calibration, 12 samples a corner (limit ±3 mV)
     - -2.19
     - -0.13
     - 1.94
     - mV
     - extracted
   * - Residual offset within ±3 mV, 10,000 draws a corner
     - 99.97
     - 100.00
     - 100.00
     - %
     - model
   * - Untrimmed offset, 4 samples a corner
     - -12.3
     - 4.1
     - 22.9
     - mV
     - extracted, model bench
   * - Held code, 12 samples a corner
     - -19
     - 0.5
     - 6
     - code
     - extracted, residual bench
   * - Trim range, code 0 to +31 (limit at least 40 mV)
     - 45.4
     - 45.4
     - 49.2
     - mV
     - extracted
   * - Trim range, code 0 to -31 (limit at least 40 mV)
     - 46.5
     - 46.5
     - 50.3
     - mV
     - extracted
   * - Trim range at -40 C with tt and ff (bcs) transistors, 1.08 V and 1.32 V, to +31 and
       to -31 (limit at least 40 mV)
     - 42.1
     -
     - 45.1
     - mV
     - extracted, trim_cold
   * - Mean trim step (limit at most 2 mV)
     - 1.48
     - 1.48
     - 1.61
     - mV
     - extracted
   * - Largest step from code -3 to +3 and at the carries from 7, 15 and 23 (limit 2 mV)
     - 2.05
     - 2.14
     - 2.33
     - mV
     - extracted
   * - Smallest of those steps
     - 1.26
     - 1.26
     - 1.49
     - mV
     - extracted
   * - Half-unit step over the local step at codes -25, 0 and +25, farthest from 0.5
     - 1.01
     - 1.01
     - 1.02
     -
     - extracted
   * - Clock-to-Q at 5 mV beyond the threshold, codes -31, 0, +31, q loaded by one
       sg13g2_buf_1 input, clk edges of 50 ps (limit 500 ps)
     - 252.2
     - 315.6
     - 478.6
     - ps
     - extracted
   * - Clock-to-Q at code ±31 less at code 0 (limit 30 ps)
     - 4.5
     - 7.5
     - 7.5
     - ps
     - extracted
   * - Regeneration time constant, code 0
     - 12.0
     - 21.5
     - 58.5
     - ps
     - extracted, model bench
   * - Power at 800 MHz, worst of codes -31, 0, +31 (limit 500 uW)
     -
     - 473.2
     -
     - uW
     - extracted
   * - Offset shift at -40 C and 105 C after calibration at 27 C, 10 samples (limit ±5 mV)
     - -1.38
     - -0.63
     - 2.38
     - mV
     - extracted
   * - Input-referred noise, estimate from .noise over the integration window
     - 0.34
     - 0.43
     - 0.49
     - mV rms
     - first stage schematic, window of the extracted core
   * - Largest voltage across any sg13_lv device of the core, search and forced codes
       (kit limit 1.6 V)
     - 1.321
     - 1.427
     - 1.523
     - V
     - extracted, soa bench
   * - Kickback, peak of v(xp) - v(xn) during the search
     - 23.5
     - 37.2
     - 49.4
     - mV
     - extracted
   * - Kickback at the pins during data
     - 2.1
     - 2.1
     - 2.1
     - mV
     - extracted
   * - Capacitance of di_p and di_n at code 0
     - 27.7
     - 27.8
     - 27.9
     - fF
     - extracted
   * - Bit errors on 127 bits of 5 mV PRBS7 after calibration, 3 samples a corner
     - 0
     - 0
     - 0
     - bits
     - extracted
   * - Model held code less transistor held code, 4 samples a corner
     - -1
     - 0
     - 1
     - code
     - model against extracted
   * - Model residual less transistor residual, 4 samples a corner (own row, ±0.5 mV)
     - -1.60
     - 0.01
     - 1.87
     - mV
     - model against extracted
   * - Held code less screened code, 4 samples a corner
     - -1
     - 0
     - 0
     - code
     - extracted
   * - Calibration logic, setup and hold slack at 1.25 ns, slow and fast, 5 % derate
     - 0.0515
     -
     -
     - ns
     - routed logic, stock flow

The drawn core passes DRC and LVS and its clock-to-Q is 315.1, 478.1 and 251.7 ps at tt,
ss_cold and ff_hot in `signoff/slicer_core.toml`. A falling q is the slower polarity at
every corner, because it passes through one gate more of the NAND latch. With the common
mode split by 70 mV beyond the trim range the search holds +31 and -31 with flag set
(leaves' schematics, tt, `make out-of-range` on commit 30b7b1e).

Curves
------

The curves are written by `tools/plot_datasheet.py` and `tools/plot_residual.py` from the
logs of the sign-off run named under the characteristics, and by `make sweep` for the
sweep. The model curves pass through the points that the model bench measured on the
extracted core of each sample, which are marked.

.. image:: datasheet_threshold.png

.. image:: trim_sweep_tt.png

The sweep bisects every code of four mismatch samples at tt on the extracted core
(`make sweep` on commit 031b064, an earlier drawing of the core with units 0.15 um wide;
no sweep of a core with units 0.18 um wide has finished: run beside the sign-off of
30b7b1e, it did not finish within its 60 minutes a sample, and it was not run again). It is monotonic in every
sample, with steps of 0.73 mV to 2.39 mV against means of 1.26 mV to 1.40 mV; the largest
lie within eight codes of code 0, where the law compresses least.

.. image:: datasheet_delay.png

Clock-to-Q grows with the logarithm of one over the overdrive. The curve is the model's
law, the mean of both polarities, through the points at 5 mV and 20 mV of each sample. At
ss_cold it passes 500 ps near 2 mV. A falling q is slower: 478.6 ps at 5 mV at ss_cold,
so with the regeneration time constant of 57.5 ps the law puts its 500 ps point near
3.5 mV. This is an estimate, not a simulation. The delay limit holds at the 5 mV of the
specification and not at every input.

.. image:: yield_residual.png

Model
-----

`model/slicer_model.sv` is the real-number model that the calibration logic is run
against. It decides at each rising clock edge on

    threshold = offset + shift_p(units_p + half_fraction_p x half_p)
                       - shift_n(units_n + half_fraction_n x half_n),
    shift(n) = unit x n / (1 + n / knee),

where units_p and units_n are the enabled units of each array and each half fraction is
that side's half unit in units of its own array. The hyperbola through codes 3 and 31 of
each side carries the compression of the trim at larger codes. q follows the sign of the
input plus a Gaussian noise sample less the threshold, after a clock-to-Q of
delay_5mv + regeneration x ln(5 mV / |overdrive|). The model bench takes every parameter
from a simulation of the extracted core at the same corner and mismatch sample, runs the
transistor search in the same transient, and compares the held codes and the residuals.

Limitations
-----------

The following are measured and not met. They are listed in the project's pending list
with their figures:

- The half unit is 0.96 to 1.02 of the local step at codes -25, 0 and +25 on the
  extracted core, against 0.4 to 0.6, so the residual lies within one local step of zero
  instead of half of one.
- Where the model holds a code next to the transistors', its residual differs from
  theirs by a local step, 1.37 mV to 1.87 mV in three of twelve samples, against 0.5 mV.
- The largest trim step, next to code 0, is 2.05 mV to 2.33 mV against 2 mV, and 1.98 mV
  to 2.42 mV at the crossings of `make crossings` (commit b846a65), above 2 mV at five of
  its six. The units are sized
  for a range of 40 mV at -40 C with fast transistors, and the steps next to code 0 are
  1.3 to 1.45 times the mean step.
- Kickback at the sampler inputs during the search is 23.5 mV to 49.4 mV, against a
  stretch goal of 3 mV. At the pins during data it is 2.1 mV.
- Under mismatch one or two steps of each of four sweeps at tt pass 2 mV, by up to
  0.39 mV, on an earlier drawing of the core with units 0.15 um wide (commit 031b064);
  the present core was not swept.

Clock-to-Q is rated with one sg13g2_buf_1 input on q and clock edges of 50 ps. At ss_cold
the 500 ps delay fails with four sg13g2_buf_1 inputs on q, and with clock edges of 120 ps
or slower.

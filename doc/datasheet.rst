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
(negative codes), 31 units each in bits of 1, 2, 4, 8 and 16 units. Each array also has
a half unit. While cal is high, a positive trial code c enables c - 1 units and the half
unit on di_p, and any other trial its magnitude and the half unit on di_n. The search,
which keeps the largest trial code whose threshold lies below zero, then ends within half
a step of zero once cal falls and both half units are off. One more unit on each side,
the pedestal, is enabled on every cycle. It leaves the threshold unchanged and starts
every code past the steep first unit of the trim curve, which keeps the step next to
code 0 near the others at the slow cold corner.

The analog core is drawn as one cell of 60.9 um by 57.3 um with a common-centroid input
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
     - 800 MHz, full swing
   * - rst_n
     - in
     - starts a search when released, asynchronous assert
   * - force, force_code[5:0]
     - in
     - tester override of the code, acting once done is high
   * - q
     - out
     - sliced data, valid from the clock-to-Q delay after a rising clk edge until the next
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

For screening, a tester applies a slow differential ramp at code 0 (force high,
force_code 0) and finds the input at which q changes from 0 to 1. `tools/screen.py`
reads the decisions, one `input_mv q` line each, and prints the offset and the code that
the search must hold. In the sign-off's twelve samples the ramp reads within its 1.2 mV
step of a bisection of the same sample, and the screened code lies within one code of
the held code.

Characteristics
---------------

Every figure comes from the clean-clone run of commit b39e78a (`.ci/run`, which runs
`signoff run` on both configurations and then `make yield`), the core with the pedestal
unit, unless another run is named. The clock-to-Q, delay penalty and power rows come from
the delay and power benches on commit 97c39d1, whose core has the NAND latch with input
inverters (note on the output latch). The other rows were not rerun with that latch.
Minimum and maximum are taken over the three corners, tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C) and ff_hot (1.32 V, 105 C), and over their mismatch samples. Typical is tt, its
median where it has samples. The source says whether a figure comes from the model, the
schematic or the extracted core.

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
     - -2.31
     - -0.06
     - 1.69
     - mV
     - extracted
   * - Residual offset within ±3 mV, 10,000 draws a corner
     - 100.0
     - 100.0
     - 100.0
     - %
     - model
   * - Untrimmed offset, 4 samples a corner
     - -15.8
     - -2.0
     - 12.7
     - mV
     - extracted, model bench
   * - Held code, 12 samples a corner
     - -4
     - 0
     - 5
     - code
     - extracted, residual bench
   * - Trim range, code 0 to +31 (limit at least 40 mV)
     - 52.5
     - 53.1
     - 55.8
     - mV
     - extracted
   * - Trim range, code 0 to -31 (limit at least 40 mV)
     - 52.8
     - 53.6
     - 56.3
     - mV
     - extracted
   * - Mean trim step (limit at most 2 mV)
     - 1.70
     - 1.72
     - 1.81
     - mV
     - extracted
   * - Largest step next to code 0 and at the carries of 7 to 8 and 15 to 16
     - 2.70
     - 3.01
     - 3.09
     - mV
     - extracted
   * - Half-unit step over the bit 0 step
     - 0.63
     - 0.63
     - 0.66
     -
     - extracted
   * - Clock-to-Q at 5 mV beyond the threshold, codes -31, 0, +31 (limit 500 ps)
     - 238.0
     - 306.7
     - 457.0
     - ps
     - extracted, commit 97c39d1
   * - Clock-to-Q at code ±31 less at code 0 (limit 30 ps)
     - 12.4
     - 17.0
     - 17.0
     - ps
     - extracted, commit 97c39d1
   * - Regeneration time constant, code 0
     - 12.2
     - 22.5
     - 57.0
     - ps
     - extracted, model bench
   * - Power at 800 MHz, worst of codes -31, 0, +31 (limit 500 uW)
     -
     - 429.7
     -
     - uW
     - extracted, commit 97c39d1
   * - Offset shift at -40 C and 105 C after calibration at 27 C, 10 samples (limit ±5 mV)
     - -2.13
     - -1.13
     - 1.63
     - mV
     - extracted
   * - Input-referred noise, estimate from .noise over the integration window
     - 0.31
     - 0.40
     - 0.45
     - mV rms
     - first stage schematic, window of the extracted core
   * - Kickback, peak of v(xp) - v(xn) during the search
     - 21.7
     - 32.0
     - 33.7
     - mV
     - extracted
   * - Capacitance of di_p and di_n at code 0
     - 31.3
     - 31.5
     - 31.9
     - fF
     - extracted
   * - Bit errors on 127 bits of 5 mV PRBS7 after calibration, 3 samples a corner
     - 0
     - 0
     - 0
     - bits
     - extracted
   * - Model held code less transistor held code, 4 samples a corner
     - 0
     - 0
     - 1
     - code
     - model against extracted
   * - Held code less screened code, 4 samples a corner
     - -1
     - 0
     - 0
     - code
     - extracted
   * - Calibration logic, setup and hold slack at 1.25 ns, slow and fast, 5 % derate
     - 0.086
     -
     -
     - ns
     - routed logic, stock flow

The drawn core passes DRC and LVS and its clock-to-Q is 306.2, 456.5 and 237.5 ps at tt,
ss_cold and ff_hot in `signoff/slicer_core.toml` (commit 97c39d1). A falling q is the
slower polarity at every corner, because it passes through reset_n, qb and q. With the common mode split by 70 mV
beyond the trim range the search holds +31 and -31 with flag set (leaves' schematics, tt,
`make out-of-range`).

Curves
------

The curves are written by `tools/plot_datasheet.py` and `tools/plot_residual.py` from the
logs of the sign-off run named under the characteristics, and by `make sweep` for the
sweep. The model curves pass through the points that the model bench measured on the
extracted core of each sample, which are marked.

.. image:: datasheet_threshold.png

.. image:: trim_sweep_tt.png

The sweep bisects every code of four mismatch samples at tt on the extracted core
(`make sweep` on a clean clone of commit e332e5f, the core of the table). It compresses
towards both ends, its largest steps, 4.2 mV to 5.2 mV, lie within four codes of code 0,
and it steps back by up to 0.8 mV at the carries from 23 to 24 and from -24 to -23.

.. image:: datasheet_delay.png

Clock-to-Q grows with the logarithm of one over the overdrive. The curve was taken with
the former latch, which passed 500 ps at ss_cold below about 0.6 mV of overdrive. With
the NAND latch a falling q at ss_cold takes 443.4 ps at code 0 and 5 mV, so with the
regeneration time constant of that run (53.1 ps) the model's law puts the 500 ps point
near 1.7 mV. This is an estimate, not a simulation. The delay limit holds at the 5 mV of
the specification and not at every input.

.. image:: yield_residual.png

Model
-----

`model/slicer_model.sv` is the real-number model that the calibration logic is run
against. It decides at each rising clock edge on

    threshold = offset + shift_p(units_p + half_fraction x half_p)
                       - shift_n(units_n + half_fraction x half_n),
    shift(n) = unit x n / (1 + n / knee),

where units_p and units_n are the enabled units of each array and half_fraction is the
half unit in units of its own array (0.5 by default). The hyperbola through
codes 3 and 31 carries the compression of the trim at larger codes. q follows the sign of
the input plus a Gaussian noise sample less the threshold, after a clock-to-Q of
delay_5mv + regeneration x ln(5 mV / |overdrive|). The model bench takes every parameter
from a simulation of the extracted core at the same corner and mismatch sample, runs the
transistor search in the same transient, and compares the held codes.

Limitations
-----------

The following are measured and not met. They are listed in the project's pending list
with their figures:

- The half unit is 0.63 to 0.66 of the bit 0 step on the extracted core, against 0.4 to
  0.6, so the search ends within about -0.9 mV to 1.8 mV of zero at ss_cold before
  mismatch instead of within half a step either side.
- The 63-code sweep steps back by 0.05 mV to 0.80 mV at the carries from 23 to 24 and
  from -24 to -23 in each of four samples at tt, so the trim is not monotonic there.
- The largest step near code 0 and at the carries is 2.7 mV to 3.1 mV, against a
  stretch goal of 2 mV.
- Kickback at the sampler inputs during the search is 21.7 mV to 33.7 mV, against a
  stretch goal of 3 mV. At the pins during data it is 2.1 mV to 2.2 mV.
- The capacitance of di_p and di_n is 31.3 fF to 31.9 fF, about 5 fF above the load
  assumed on the schematic.

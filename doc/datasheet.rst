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
rising clock edge to the next. The trim arrays sit on di_p (positive codes) and di_n
(negative codes), 31 units each in bits of 1, 2, 4, 8 and 16 units. A half unit on di_n
is enabled while cal is high, so that the search, which keeps the largest code whose
threshold lies below zero, ends within half a step of zero.

The analog core is drawn as one cell of 60.9 um by 58.2 um with a common-centroid input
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
the search must hold.

Characteristics
---------------

CHARACTERISTICS

Curves
------

CURVES

Model
-----

`model/slicer_model.sv` is the real-number model that the calibration logic is run
against. It decides at each rising clock edge on

    threshold = offset + shift_p(units_p) - shift_n(units_n) - half x half_mv,
    shift(n) = unit x n / (1 + n / knee),

where units_p and units_n are the enabled units of each array. The hyperbola through
codes 3 and 31 carries the compression of the trim at larger codes. q follows the sign of
the input plus a Gaussian noise sample less the threshold, after a clock-to-Q of
delay_5mv + regeneration x ln(5 mV / |overdrive|). The model bench takes every parameter
from a simulation of the extracted core at the same corner and mismatch sample, runs the
transistor search in the same transient, and compares the held codes.

Limitations
-----------

LIMITATIONS

Benches that changed
====================

Residual and drift run one search from power-on, then hold the code from sources through
a selector in the testbench and bisect the offset. Drift bisects at 27 C, -40 C and
105 C in the same run. The benches they replaced ramped the input. On the same samples
at tt, on the schematic before the loads were raised, the ramp benches and the bisection
benches agree within one step of their resolution:

.. list-table::
   :header-rows: 1

   * - Bench
     - Sample 1
     - Sample 2
     - Sample 3
     - Resolution
   * - Residual, ramp
     - -0.293 mV
     - -0.918 mV
     - -0.793 mV
     - 0.125 mV
   * - Residual, bisection
     - -0.188 mV
     - -0.813 mV
     - -0.813 mV
     - 0.125 mV
   * - Drift shift, ramp
     - 3.00 mV
     - -0.25 mV
     -
     - 0.25 mV
   * - Drift shift, bisection
     - 2.91 mV
     - -0.09 mV
     -
     - 0.19 mV

The runs were ``signoff sim signoff/slicer.toml residual --corner tt --samples 3``, and
drift with 2 samples, against the decks of commit 5591426 in a copy of the
configuration.

Trim and steps
--------------

The trim bench was split in two so that the circuit faults, which rerun it at every
corner, rerun only the thresholds at codes 0 and ±31. The steps next to code 0, at the
carries and of the half unit moved into the steps bench, with the same brackets and one
fewer bisection step in some of them.

Since commit 6be6385 every bisection sets the input and the code with ``alter`` on the
sources instead of ``alterparam`` and ``reset`` (note on the looser solver tolerance).

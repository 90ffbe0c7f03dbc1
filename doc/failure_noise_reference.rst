Noise referred to the input above the signal band
=================================================

Once the input switches gained their common 650 ohm resistors, the noise bench printed
2.46 mV rms at tt against 0.27 mV before, although the noise density at 1 GHz had only
doubled, from 3.4 nV/rtHz to 6.8 nV/rtHz.

Cause
-----

The bench divided the output noise by the gain at each frequency and then weighted the
input-referred density by the window. The resistors and the pair's gate capacitance form
a pole at tens of GHz, so above it the pair's own noise was referred to the input through
a falling gain. The input-referred density grew to 174 nV/rtHz at 100 GHz, and the
sidelobes of the window's sinc response collected it.

Fix
---

The bench now weights the output noise by the window and refers the sum to the input by
the gain at 100 MHz, where the signal is. The estimate was then 0.47 mV rms at tt.

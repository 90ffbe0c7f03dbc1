The core before the pedestal unit
=================================

Commit e332e5f added a pedestal unit to each trim array, always enabled, so that every
code starts past the steep first unit (note on the trim of the first drawn core). The
figures below belong to the core before it, each from the run that it names. Those of
the present core are in the README.

Residual offset and bit errors
------------------------------

One sample at ss_cold held 3.69 mV and made 36 bit errors, because the step next to
code 0 was 4.7 mV there with a half ratio of 0.69 (note on the trim of the first drawn
core, and for the bit errors the clean clone's ``.ci/run`` of commit 6be6385). With the
pedestal unit the step is 2.7 mV, and every residual and function row is met.

Crossings
---------

At ss with bcs passives, 1.08 V and -40 C, the largest step was 4.65 mV and the
clock-to-Q 414.9 ps (crossings run on commit c378613, and again on commit 8b86c9d).
With the pedestal unit they are 2.77 mV and 396.3 ps there (commit e332e5f).

Sweep under mismatch
--------------------

The sweep of the core of commit 0f8d811 stepped back by 0.17 mV to 0.70 mV at the same
carries as the present core, from -24 to -23 and from 23 to 24. Its four samples'
thresholds at code 0 differ from those of the present core, so their mismatch draws
differ too.

Screening ramp
--------------

On commits bec7e4b and 6be6385, with other mismatch draws, the screening ramp read
1.5 mV to 2.7 mV higher than the bisection in all four samples at ss_cold, whose
decisions then seemed to carry some memory of the last ones. That cause was not
simulated apart, and it no longer shows in the sign-off of b39e78a.

Yield
-----

With the model's parameters of commit 6be6385 the yield at ss_cold was 94.35 %. The half
unit was then 0.86 of the model's first step there, so the residual leaned positive and
5.65 % of the draws ended above 3 mV, as one of the twelve transistor samples did. With
the pedestal unit the yield is 100.00 % at every corner (clean clone of commit b39e78a).

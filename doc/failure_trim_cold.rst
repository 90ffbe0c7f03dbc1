Trim range at -40 C with typical and fast transistors
====================================================

The specification asks for a trim range of at least ±40 mV at every corner, over 1.08 to
1.32 V and -40 to 105 C. With units of 0.15 um by 0.14 um the extracted core gave, with
no mismatch (`signoff sim signoff/trim_cold.toml trim` on commit 3fdf880 with that
configuration):

.. list-table::
   :header-rows: 1

   * - Transistors, supply, temperature, passives
     - Range to +31
     - Range to -31
     - Mean step
   * - ff, 1.08 V, -40 C, bcs
     - 37.21 mV
     - 38.03 mV
     - 1.21 mV
   * - ff, 1.32 V, -40 C, bcs
     - 37.48 mV
     - 38.57 mV
     - 1.23 mV
   * - tt, 1.32 V, -40 C
     - 37.75 mV
     - 38.85 mV
     - 1.24 mV
   * - tt, 1.08 V, -40 C
     - 39.67 mV
     - 40.76 mV
     - 1.30 mV

The three sign-off corners passed, tt at 1.2 V and 27 C by 0.5 mV. No configuration put
typical or fast transistors at -40 C: the sign-off has ss alone there, and the crossings
ran ss at -40 C, sf and fs at 27 C and ff at 105 C.

Cause
-----

A unit's charge on di is set by its gate area and the edge of its nand, while the input
that makes up for it is set by the pair's gain over the integration window. Cold and
fast NMOS raise the pair's gain and shorten the window, so the input-referred weight of
a unit falls: at 1.08 V and -40 C the range to +31 is 41.9 mV with ss, 39.7 mV with tt
and 37.2 mV with ff transistors. The unit and the ckd inverter had been sized for 40 mV
at the three sign-off corners only.

Attempts
--------

Each size was first run on copies of the extracted netlist of commit 3fdf880 with the
w and l of every unit, the half unit and the pedestal's two fingers edited, trim deck at
ff, 1.08 V, -40 C with bcs passives, the least of the crossings.

.. list-table::
   :header-rows: 1

   * - Unit channel
     - Range to +31
     - Range to -31
   * - 0.15 um by 0.14 um (before)
     - 37.21 mV
     - 38.03 mV
   * - 0.17 um by 0.14 um
     - 40.49 mV
     - 41.31 mV
   * - 0.18 um by 0.14 um (kept)
     - 42.13 mV
     - 42.95 mV
   * - 0.15 um by 0.16 um
     - 40.76 mV
     - 41.86 mV
   * - 0.15 um by 0.17 um
     - 42.95 mV
     - 44.04 mV
   * - 0.15 um by 0.18 um
     - 44.86 mV
     - 45.96 mV
   * - 0.17 um by 0.16 um
     - 44.86 mV
     - 45.68 mV

A wider and a longer channel give about the same range for the same gate area. A width
up to 0.3 um lies between the contact pads of the kit's minimum finger, so the tile keeps
its drawing, while a longer gate moves the unit's source contact.

A slower ckd edge also adds range. The same edited netlists with the units at 0.15 um and
the ckd inverter's two devices scaled, then the steps bench on those netlists at the
corners named:

.. list-table::
   :header-rows: 1

   * - Change
     - Range to +31 / -31, ff, 1.08 V, -40 C
     - Other ranges and mean steps
     - Largest step
   * - none (before; steps on the drawn core before commit 328250c)
     - 37.21 / 38.03 mV
     -
     - 1.83, 1.83, 1.98 mV at tt, ss_cold, ff_hot
   * - ckd inverter at 0.9 of 10.2 um and 5.1 um
     - 40.21 / 41.58 mV
     - 44.04 mV tt, 46.50 mV ff_hot
     - 1.95 mV tt, 2.05 mV ff_hot
   * - ckd inverter at 0.87
     - 41.86 / 42.95 mV
     - 49.51 mV ss_cold; mean step 1.80 mV at ss, 1.08 V, 105 C
     - 2.02 mV tt, 2.27 mV ss_cold, 2.08 mV ff_hot
   * - ckd inverter at 0.8
     - 46.23 / 47.32 mV
     - 50.06 mV tt, 51.97 mV ff_hot
     - 2.20 mV tt, 2.20 mV ff_hot
   * - ckd inverter at 0.7
     - 54.98 / 56.07 mV
     - mean step 1.98 mV at ff_hot
     - not run
   * - units 0.18 um wide (kept; drawn core)
     - 42.13 / 42.95 mV
     - below
     - 2.11 mV tt, 2.05 mV ss_cold, 2.33 mV ff_hot

Between 0.9 and 0.8 of its width the range grows by about 6 mV for each tenth, so the
ckd inverter would set the range by a steep edge, and it moves weight to the slow corners
(a mean step of 1.80 mV at ss with 1.08 V and 105 C at 0.87). The width scales every
unit alike, so it was kept, at 0.18 um, the least width tried that leaves about 2 mV
above 40 mV at the least crossing.

Fix
---

Every unit, the half unit and each finger of the pedestal has a channel 0.18 um wide and
0.14 um long. The drawn core gives the same ranges as the edited extraction at ff with
1.08 V and -40 C. The trim bench on the drawn core (commit dd4e944; signoff/trim_cold.toml
for the four cold crossings, the crossings configuration for the four hot ones, the
sign-off configuration for its three corners):

.. list-table::
   :header-rows: 1

   * - Transistors, supply, temperature
     - Range to +31
     - Range to -31
     - Mean step
   * - tt, 1.08 V, -40 C
     - 44.32 mV
     - 45.14 mV
     - 1.44 mV
   * - tt, 1.32 V, -40 C
     - 42.95 mV
     - 43.77 mV
     - 1.40 mV
   * - ff, 1.08 V, -40 C, bcs
     - 42.13 mV
     - 42.95 mV
     - 1.37 mV
   * - ff, 1.32 V, -40 C, bcs
     - 42.95 mV
     - 44.04 mV
     - 1.40 mV
   * - tt, 1.08 V, 105 C
     - 50.61 mV
     - 51.43 mV
     - 1.65 mV
   * - tt, 1.32 V, 105 C
     - 49.51 mV
     - 50.61 mV
     - 1.61 mV
   * - ss, 1.08 V, 105 C, wcs
     - 53.07 mV
     - 53.89 mV
     - 1.73 mV
   * - ss, 1.32 V, 105 C, wcs
     - 51.43 mV
     - 52.52 mV
     - 1.68 mV
   * - tt, 1.2 V, 27 C
     - 45.41 mV
     - 46.50 mV
     - 1.48 mV
   * - ss, 1.08 V, -40 C, wcs
     - 45.96 mV
     - 46.78 mV
     - 1.50 mV
   * - ff, 1.32 V, 105 C, bcs
     - 49.24 mV
     - 50.33 mV
     - 1.61 mV

Power at tt is 473.2 uW against 468.1 uW before (power bench at tt, commit dd4e944
against 3fdf880), clock-to-Q 315.6, 478.7 and 252.2 ps at tt, ss_cold and ff_hot, the
largest device voltage 1.427, 1.321 and 1.523 V, and the kickback at xp and xn during
the search 36.9 mV at tt and 49.1 mV at ff_hot against 37.8 mV and 48.2 mV before
(kickback bench at the two corners on both commits).

Cost
----

The steps grow with the unit. The largest step, next to code 0, is 2.11, 2.05 and
2.33 mV at tt, ss_cold and ff_hot against the project's own row of 2 mV, which the
trim range binds: the step next to code 0 is 1.3 to 1.45 times the mean step, and a
unit weighs 1.12 to 1.17 times as much at ff_hot as at ff with 1.08 V and -40 C, where
40 mV needs a mean step of 1.29 mV. None of the sizes above with a range over 40 mV
there held 2 mV at every corner run. The row stands in the list of open items with its
figures.

The model's residual follows the local step where the model and the transistors hold
neighbouring codes: the clean clone of commit 30b7b1e gave 1.37 mV at tt and 1.60 mV and
1.87 mV at ss_cold, where 1.08 mV and 1.15 mV were listed for commit 23671a8 and 1.59 mV
and 1.54 mV for 9e1e395; the largest, 1.87 mV, is 18 % above the largest listed before. The mismatch draws moved with the
sizes (the model bench at ss_cold on commit 3fdf880 drew offsets of 2.15, -9.96, 12.70
and -13.09 mV and held the transistors' code in all four samples, against 20.12, -10.74,
8.01 and -2.15 mV now), so no sample compares one for one. Both misses stay listed with
their figures.

The sizes and the ckd inverter were first compared on copies of the extracted netlist,
which gave the same ranges as the drawn core where both were run.

The four cold crossings stay as rows of the project's own in the configuration of the
trim at -40 C, which CI runs after the core's configuration, and `make crossings` runs
the trim bench at the four hot crossings of tt and ss.

Trim feet above the device limit
================================

The kit sets 1.6 V as the largest voltage between any two terminals of an sg13_lv device.
On the extracted core the soa bench found up to 1.831 V at tt, 1.664 V at ss_cold and
2.131 V at ff_hot (`signoff sim signoff/slicer.toml soa --corner tt,ss_cold,ff_hot` on
the core of commit 4c80cf0), on the foot nets of the trim bits. No row moved, because a
disabled unit's gate stays at vdd whatever its foot does.

Cause
-----

The foot of a bit joins the sources of its tiles' clocked NMOS to the drain of the bit's
enable NMOS. While the bit is disabled nothing drives it: the clocked NMOS charge it to
about vdd less a threshold while ckd is high and cannot pull it down. The layout ran the
enables and feet of bits 1 to 4 as Metal2 tracks at 0.42 um pitch in the order en1,
foot1, en2, foot2 and so on, so each foot lay between its own enable and the next bit's,
with about 10 fF to each against a few fF of its own. Every rising edge of a neighbour's
enable lifted a floating foot by about 0.6 V, and it stayed there. A foot beside its own
enable fails as well: a falling enable pulls the foot below ground until its NMOS turns
on again, about a threshold down, which puts 1.6 V to 1.75 V across the clocked NMOS
while ckd is high.

Attempts
--------

Each was run with the soa bench, first on copies of the extracted netlist with the
couplings edited and then on the drawn core, at tt and ff_hot.

.. list-table::
   :header-rows: 1

   * - Change
     - Largest device voltage
     - What was left
   * - PMOS from vdd to each foot, gate on the enable, extraction unchanged
     - 2.14 V tt, 2.23 V ff_hot
     - a foot held at vdd is lifted from vdd instead of from vdd less a threshold
   * - every coupling of a foot to another bit's enable moved to vss
     - 1.67 V tt, 1.75 V ff_hot
     - the own enable pulls its foot a threshold below ground
   * - drawn: the feet, one vss shield, then the enables
     - 1.46 V tt, 1.75 V ff_hot
     - at ff_hot a disabled foot rests near vdd and a neighbouring foot that charges
       lifts it by a further 0.45 V
   * - drawn: each foot followed by a vss shield, then the enables
     - 1.44 V tt, 1.54 V ff_hot
     - the half tile's foot, with no track and about 1.5 fF, reaches 1.36 V at ff_hot
       from the lane of bit 4's enable beside it; the latch's qb reaches 1.61 V at ss with
       1.32 V and -40 C; and in the sign-off the carries from 15 to 16 grew to 2.10 mV
       and 2.15 mV at ss_cold, against 2 mV (below)

Fix
---

Each channel of the trim array holds the four enables next to the tiles, where the
original channels had en1, and then the feet of bits 1, 2, 3 and 4, each after a vss
shield, and the jumpers at the outer edge keep the same order. Every foot of bits 1 to 4
has 21 fF to 27 fF to vss and at most 4.1 fF to any enable, its own. The tile beside the
half tile takes its enable from the middle of its slot, where its bit's foot NMOS is
contacted, and a vss lane runs in its place beside the half tile's foot. No device was
added to the trim array, and its schematic is unchanged. The array is 3.36 um taller and
the core 90.8 um by 58.2 um.

The feet also set the trim law. A unit's gate falls through its bit's foot, and a foot
that ckd lifts slows the fall, so the unit injects more. With foot 4 next to the tiles,
3.3 fF from the ckd straps gave 2.10 mV and 2.15 mV at the carries from 15 to 16 at
ss_cold in the sign-off of the first drawing, and the same netlist with that coupling
moved to vss gave 1.35 mV and 1.40 mV (steps bench at ss_cold, carries only). The
enables now face the ckd straps, as en1 did, and foot 4 keeps 0.72 fF to ckd. The taller
array lifts the clock buffer and lengthens the clock routes, which added 1.1 fF to ckd
and 0.5 fF to ck and made every step larger: with the inverter at 9.9 um and 4.95 um
the largest step at ff_hot was 2.016 mV. At 10.2 um and 5.1 um the range to +31 at tt is
40.49 mV and the largest step at ff_hot 1.984 mV (trim and steps benches on the working
tree before commit), against 41.04 mV and 1.95 mV before, so the inverter trades one of
the two rows against the other and both keep less margin than they had.

The soa bench then found the latch's qb at 1.606 V at ss with 1.32 V and -40 C, which
a rising q kicks above the supply while neither PMOS of qb drives it. qb now crosses to
the q side in Metal3, clear of q's Metal2 (0.49 fF from q against 0.63 fF), and the
set_n PMOS that pulls q up is 1.5 um instead of 2 um. At ss_cold the rising q is 60 ps
ahead of the falling one, and clock-to-Q moved from 486.3 ps to 484.8 ps (delay bench
on the working tree before commit 329b48b).

Power-up bench ramp
===================

Failure
-------

The power-up bench first ramped VDD, VDDD and IREF in 100 ns, as the
recovery bench does, with CLK rising with the supply and the decoder in
Icarus. ``make powerup`` stopped at slow_cold in the low range with "Timestep
too small" and "trouble with node iref" at 81 ns, inside the ramp, with steps
of at most 20 ns and again with at most 100 ns. The other five runs finished.

Cause
-----

The ideal IREF source ramps into the bias diode while the supply is still
rising, the same node that failed the first slow_cold operating points
(Operating point at slow_cold with mismatch). The recovery bench ramps the
same way without the decoder and with CLK low, and runs at every corner. The
difference that stops this deck was not isolated further.

Fix
---

The bench ramps the supplies and IREF in 1 us, which is still far faster than
a board supply, and every corner and range then ran. The power-up
application note takes its figures from this deck, and the recovery row keeps
its 100 ns ramp.

Gate fringe of the switch row's multi-finger devices
====================================================

Failure
-------

Once the row was redrawn with its shields and the gates swung from the off
level, the drawn row's ``row_charge`` read above 1.2 times the schematic
figure, although the shields had cut the coupling between common nodes from
6.57 to 0.086 fF (design note Dynamic spur on the drawn switch row). The
schematic row wrote each device as one multi-finger device (an MSB switch
``w=24u ng=12``) and read 3.234, 3.494 and 2.918 fC at typical, slow_cold and
fast_hot.

Cause
-----

The kit's model gives a multi-finger device the gate fringe capacitance of
its two outer edges only, while every drawn finger has fringe to its own
diffusion, which the extraction of the drawn row sees as device
capacitance. An AC deck of one MSB neutralizer at typical, gate at 0.9 V
and drain and source at 1.15 V (``build/work/explore/capng.sp``), read 11.8
fF from the gate as ``w=14.4u ng=12`` and 17.0 fF as twelve devices of
``w=1.2u ng=1``.

Fix
---

``circuits/switchrow.spice`` writes every device as ``m`` copies of its
drawn finger (``w=2u ng=1 m=12`` for an MSB switch), with the reason beside
it; the copies share one mismatch draw, which the steering does not depend
on. The layout script and the model bench read the finger width and ``m``,
and the switch-drive fault patches the new lines. The schematic row then
read 4.176, 4.467 and 3.832 fC, the limit was fixed anew at 5.3 fC (1.2
times 4.467, rounded down), and the drawn row read 4.261, 4.564 and 3.920
fC, within 2.2 % of the schematic; ``signoff run signoff/switchrow.toml``
ended in SIGNOFF PASS with its layout fault caught.

Binary latch trim on the drawn switch row
=========================================

Failure
-------

With the extracted switch row in the core, the glitch bench at typical read
skew_ps = 23.7 (low range) and 24.2 (high range), against 7.7 and 7.9 with
the schematic row (CI on commit 70569b2). The gate lines of the MSB and ISB
cells still crossed within 3 ps of each other, 329 to 335 ps after the
falling clock edge, while the 2 LSB cell crossed at up to 342 ps and the
1 LSB cell at up to 355 ps. The glitch rows were met with more margin than
before (0.110 and 0.308 pV s at most).

Cause
-----

The drawn row gives every gate line about the same wiring, 2.2 to 2.4 fF for
the binary cells (1.4 fF on gn19) and 4.7 to 6.0 fF for the MSB cells, from
``signoff extract signoff/switchrow.toml switchrow``. The binary switches and
their neutralizers present only about 8 fF of gate, so the wiring adds a
quarter to the load of the two smallest latches, while it adds little to the
MSB's.

Fix
---

The binary latches' delay trim (buffer) is lowered from 2.4 to 1.8 for the
2 LSB cell and from 1.8 to 1.2 for the 1 LSB cell. ``signoff sim
signoff/huesteer.toml glitch --corner typical --samples 0 --at high_range=1``
then read skew_ps = 10.3, glitch 0.132 pV s and carry 0.093 pV s. The 1 LSB
cell's gate lines now cross 9 ps late on a rising code and 6 ps early on a
falling one, because its two gate lines carry different wiring. At 1 LSB for
9 ps the area is under 0.004 pV s, so the trim was not taken further.

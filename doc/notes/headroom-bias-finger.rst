Headroom bench on the drawn bias
================================

Failure
-------

With the bias drawn, every headroom run stopped with "unknown subckt: xb cb
vbn vbc 0 finger" (``signoff sim build/crossing/huesteer.toml headroom``
at the crossing corners, on commit 3578f81). The row would have failed at
every corner in CI.

Cause
-----

The bench built its 1 LSB cell from the bias's ``finger`` subcircuit, which
lives in the bias's schematic. Once the bias has its layout key, signoff
simulates the bias from its flat extraction and no longer writes that
schematic, so the subcircuit is gone.

Fix
---

The bench types the finger's cascode and source itself, and a pytest case
holds their sizes to the unit's first finger, as one already does for the
bias's finger. ``signoff sim signoff/huesteer.toml headroom --corner
slow_cold --samples 0 --at high_range=0`` then read 6.44 mV at 0.8 times
IREF, as before the bias was drawn. The bench's 1 LSB latch takes the core's
new trim (buffer=1.2), which a DC operating point does not see.

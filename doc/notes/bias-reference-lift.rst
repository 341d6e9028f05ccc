Reference cascodes in triode at fast_hot
========================================

Failure
-------

After the unit's cascode was shortened to 0.2 um for headroom, range_ratio
at fast_hot fell to 3.923 (sample 6 of 10) against its 3.92 limit, and the
low-range full scale read 0.511 to 0.513 mA (``signoff sim
signoff/huesteer.toml fullscale --corner fast_hot``).

Cause
-----

The reference diode's cascode drains sat at the sources' gate voltage. At
fast_hot in the low range that is 0.28 V, while the source and the cascode
need about 0.19 and 0.15 V of vdsat, so no cascode bias can hold both
saturated. The reference cascodes had 28 mV across them in the low range and
49 mV in the high range, and the shorter cascode has less gain to hide it,
so the units ran 2.3 % (low) and 1.0 % (high) above their reference fingers.

Fix
---

The sources' gates take the lifted node vbnr, 29 kohm (rppd) below the
reference cascodes' drains. One finger's worth of current (7.8 uA in either
range: finger 8 in the high range, fingers 8 and 30 to 32 in the low range)
returns through that resistor, which puts the cascode drains 0.2 V above the
gates. Those fingers are an eighth of the diode in both ranges, so their own
cascodes' error cancels in the ratio. range_ratio now reads 3.953 to 4.000
over the three corners and 10 samples each, and the reference cascodes keep
at least 45 mV above their vdsat at every corner (``signoff sim
signoff/huesteer.toml fullscale``, and the headroom bench with probes).

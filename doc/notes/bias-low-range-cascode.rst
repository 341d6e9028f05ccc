Cascode bias in the low range
=============================

Failure
-------

With the cascode bias branch fixed at 4 I_LSB in either range, the unit's
source device sat at V_DS 0.18 V against a V_DSsat of 0.19 V in the low range
(typical), and the low-range unit current read 0.9% high against the
reference fingers.

Cause
-----

The cascode bias comes from one diode-connected device. Its gate voltage falls
with the square root of its current when the range changes by four, while the
cascode gate that the low range needs falls by less, because the cascode's
threshold does not scale with the current.

Fix
---

Four more source fingers join the branch in the low range, so it carries
4 I_LSB in the high range and 8 I_LSB in the low range. The source V_DS is now
0.35 V (high) and 0.29 V (low) at typical, and the low-range unit current is
0.4% high. The remaining error comes from the diode's drain sitting at its
gate voltage while the array's drains sit higher.

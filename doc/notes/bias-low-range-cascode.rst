Cascode bias in the low range
=============================

Failure
-------

With the cascode bias branch fixed at 4 I_LSB in either range, the unit's
source device sat at V_DS 0.18 V against a V_DSsat of 0.19 V in the low range
(typical), and the low-range unit current read 0.9% high against the
reference fingers. With the branch raised to 8 I_LSB in the low range, the
first whole sign-off run missed range_ratio at fast_hot: 3.904 at mismatch
sample 6, and 4 of its 10 samples under 3.92, while typical and slow_cold
stayed between 3.96 and 4.02.

Cause
-----

The reference diode is a low-voltage cascode, so its cascode drain sits at the
source's gate voltage. In the low range at fast_hot that is only 0.336 V, and
with the cascode gate raised for the typical corner the reference cascode
was left with 33 mV across it, deep in triode. The reference's source then
saw 0.30 V where the array's saw 0.37 V, and the low-range unit current read
1.9% high. The cascode's intrinsic gain at L = 0.5 um and V_DS near 0.15 V is
only about 7, so some of this error remains at every corner.

Fix
---

The branch carries 4 I_LSB in the high range and 6 I_LSB in the low range, a
compromise between the two failures. Against 7.8125 uA the low-range unit
current now reads +0.65% at typical, +1.2% at fast_hot and +0.7% at
slow_cold (single-unit probe, drain at 0.8 V), and range_ratio at fast_hot
reads 3.941 to 3.970 over its 10 samples (``signoff sim signoff/huesteer.toml
fullscale --corner fast_hot``). A reference whose cascode drain is lifted
above the source's gate voltage would remove the error.

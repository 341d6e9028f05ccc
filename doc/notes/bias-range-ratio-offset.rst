Range ratio below 4 without mismatch
====================================

Failure
-------

Without mismatch the range ratio reads 3.977 at typical, 3.971 at
slow_cold, 3.963 at fast_hot and 3.964 at ff, 1.08 V, 85 C (``fullscale``
bench, ``--samples 0``, the last from a concatenated copy of huesteer.toml
and signoff/crossing/corners.toml). Centring within 0.5 % of 4 needs 3.98 to
4.02, so every corner is 0.1 to 0.4 % short, and this is not yet fixed.

Cause
-----

At typical the high-range LSB is 7.792 uA against 7.814 uA in a reference
finger whose drain is on the IREF pin (-0.28 %), and the low-range LSB is
1.959 uA against 1.956 uA (+0.16 %). The reference drains sit at the IREF pin
(0.71 V high, 0.56 V low), while the unit drains sit at the switches' common
node, which is lower in the high range, where the switches carry four times
the current. Through the 0.2 um cascode the unit current moves by about
1.3 % per volt of drain voltage, which accounts for the two errors with
their signs.

The knobs that were tried move the ratio by 0.1 % or less: a 25 % longer
lift resistor, a four times wider range switch XMSW, and five instead of six
LSB in the low-range cascode bias branch.

Fix
---

The error is systematic and moves little over the corners (3.963 to 3.977),
so the low range takes a trim finger: a unit cascode on a source five times
the unit's length (2.5/20 um), about a fifth of a finger, joined to the
low-range fingers. It adds about 0.8 % to the low-range diode and so to the
ratio. Without mismatch the ratio then reads 4.012 at typical, 4.014 at
slow_cold, 3.993 at fast_hot, 3.994 at ff, 1.08 V, 85 C, 4.005 at ss,
1.08 V, 85 C and 4.015 at ff, 1.32 V, -40 C (``fullscale`` bench,
``--samples 0``, run ``build/work/lead/fs_trim20``), all inside 3.98 to
4.02. A longer cascode, which would remove the cause, would take headroom
that the IREF range has already used (Headroom over the IREF range).

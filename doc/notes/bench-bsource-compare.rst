Code decoding in the DC benches
===============================

Failure
-------

The fullscale bench read 1.87 mA at code 255 in the high range, 6% low, with
125 uA on IOUTN.

Cause
-----

The bench's behavioural code-to-line sources compared the decoded MSB count
with ">=". In ngspice a B-source comparison "x >= 15" is false when x is
exactly 15, so line 15 stayed low at code 255.

Fix
---

Every comparison in benches/codelines.spice tests against a half-integer
threshold with ">" instead. The fullscale bench now reads 1.997 mA
(``signoff sim signoff/huesteer.toml fullscale --corner typical --samples 0``).

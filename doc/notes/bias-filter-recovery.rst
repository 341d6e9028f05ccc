Bias filter recovery at slow_cold
=================================

Failure
-------

In the first whole sign-off run the recovery bench gave no figure at
slow_cold: 8 us after power-up the full-scale current still read 2.04 mA
against 1.97 mA, after an overshoot to 3.6 mA, and the record ended outside
the band.

Cause
-----

While the cascode bias is still low at power-up, the ideal reference source
drives iref up to 2.6 V and charges vbn far above its final value. vbn then
settles through its filter resistor, and the filter capacitance is not only
the 5 pF cap_cmim but also about 12 pF of gate in the unit array. With a
50 kohm rhigh resistor (85 kohm at -40 C) the time constant was about 1.5 us,
and 0.5 LSB needs more than six of them.

Fix
---

Both filter resistors are now rppd of 21 kohm by their drawn size (19.4 kohm
in the kit's model at 25 C), which stays within 2% over temperature, and the
bench then gave each step 10 us (50 us today, with the final value from an
operating point). At slow_cold the current
is back within 0.5 LSB 2.7 us after power-up and after a change of RANGE
(``signoff sim signoff/huesteer.toml recovery --corner slow_cold``). The
noise at 100 kHz is unchanged at typical, since the bias noise cancels at
mid-scale.

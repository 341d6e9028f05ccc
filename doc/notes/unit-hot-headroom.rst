Unit headroom at ss, 1.08 V, 85 C
=================================

Failure
-------

With the first unit (source 1.5/4 um, cascode 1.5/0.5 um) and an MSB switch
of 8/0.2 um, the headroom bench at slow_cold with the temperature raised to
85 C, high range, code 255 and the output at its lowest read the MSB cascode
85 mV below its vdsat, the 1-LSB cascode 105 mV below and the source 5 mV
below (``signoff sim signoff/huesteer.toml headroom --corner slow_cold --at
temp=85``, first run of the bench). At slow_cold itself the margins were
8 mV (source) and 7 mV (1-LSB cascode).

Cause
-----

The switch needs 0.60 V of V_GS at 125 uA there, so the common node sits at
0.47 V, while the source's vdsat is 0.36 V and the cascode's 0.26 V at
L = 0.5 um. The cascode's vdsat hardly falls with width at 7.8 uA, because
the device is in weak inversion there, but it does fall with length.

Fix
---

The source finger is 2.5/4 um (vdsat 0.30 V at ss, 85 C). Its gm/ID over the
square root of its area is the same as the old finger's at slow_cold, so its
mismatch is unchanged. The cascode is 2.5/0.2 um (vdsat 0.19 V), and every
switch is three times wider at the same length (24/0.2 um for an MSB cell,
V_GS 0.49 V at ss, 85 C). The lowest margin is now 21.7 mV (1-LSB cascode at
ss, 1.08 V, 85 C, high range) and 27.4 mV (source at slow_cold, low range),
and the full-scale supply sensitivity is 0.28 %/V at ss, 1.08 V, 85 C against
10 %/V before (``signoff sim signoff/huesteer.toml headroom``, all corners).
The project's rows ``headroom`` and ``headroom_hot`` hold the margin at 0 mV
or more.

Cost
----

The wider switches carry three times the gate-drain charge. In a low-range
full-scale step at typical the differential output first moves about 140 LSB
(27 mV) the wrong way, 0.3 ns after the falling edge, before it settles
within 0.5 LSB 1.47 ns after that edge, and each common node rises by about
170 mV for a moment (settling bench of the whole sign-off run on the
circuits of commit 6823427). No row judges that excursion yet; the glitch
impulse at the major carries is the figure that will.

Headroom over the IREF range
============================

Failure
-------

IREF is specified from 50 to 75 uA (0.8 to 1.2 times 62.5 uA). With the
headroom rows run at the three values, the bias of commit HEAD read
-5.9 mV at ss, 1.08 V, 85 C, high range and 75 uA (1-LSB cascode), and the
MSB cascode read -1.3 mV there (``signoff sim signoff/huesteer.toml headroom
--corner slow_cold``).

Cause
-----

The cascode margin falls with IREF twice over: the output sits 50 ohm times
the full scale below VDD, and vbc rises with the branch current, because the
diode XMB (1.15/2 um) is in strong inversion. At the cold end the unit source
is the limit instead (16.9 mV in the low range at 50 uA), so vbc cannot
simply be lowered by a fixed amount. The unit cascode cannot take the margin
by its size. It is in weak inversion at 7.8 uA, so a wider cascode hardly
lowers its vdsat (and the drawn unit needs the cascode and source at one
width), and a cascode shortened to 0.15 um raised its V_GS and cost the
source about 20 mV at slow_cold.

Fix
---

XMB is 1.25/2 um, which lowers vbc more at the hot end than at the cold end.
The margins at the ends of the IREF range are:

============================================  ========  ========
case                                          before    after
============================================  ========  ========
ss, 1.08 V, 85 C, high range, 75 uA           -5.9 mV   6.6 mV
ss, 1.08 V, 85 C, high range, 62.5 uA         21.7 mV   36.4 mV
slow_cold, low range, 50 uA                   16.9 mV   6.9 mV
slow_cold, high range, 50 uA                  30.8 mV   16.0 mV
============================================  ========  ========

Typical and fast_hot keep at least 53.9 mV. The two ends now share a margin
of about 7 mV, so more headroom needs a lower vdsat in the source, or a
switch with a smaller V_GS, rather than a different vbc.

Glitch of the 16-code carries
=============================

Failure
-------

After the carries 0 to 16 and 16 to 32 were added to the glitch bench, the
glitch row read 1.26 pV s (0 to 16) and 1.29 pV s (16 to 32) at typical in the
high range, against a limit of 1 pV s. The 1-code carries read 0.41 pV s or
less, and the low range 0.27 pV s or less. The figure was 2.14 pV s on the
circuit before the switch drive was resized, where the gate feedthrough added
to it.

Cause
-----

The glitch impulse is the area between the output and an ideal step at the
MSB pair's switching instant. Each output is loaded by 50 ohm and 2 pF, a
pole of 100 ps, so a clean step of N codes leaves an area of N code steps
times 100 ps even when the current moves at exactly that instant. For 16 codes
this is 16 x 0.779 mV x 100 ps = 1.25 pV s in the high range and 0.31 pV s in
the low range. The circuit's own share at 0 to 16 is about 0.02 pV s. The
1-code carries hold one code step of this lag (0.08 pV s), which is why the
figure was never large there.

Fix
---

The switch drive cannot move the current ahead of its own gates, and the lag
belongs to the load, not to the DAC. The 16-code carries are judged by a row
of their own, ``glitch_carry`` (at most 1 pV s), against the ideal step
passed through the load's pole, while ``glitch`` keeps its definition on the
1-code carries. On the records of the resized switch drive at typical, high
range, the carries then read 0.019 pV s (0 to 16) and 0.044 pV s (16 to 32),
and the 1-code carries 0.43 pV s at most (glitch post rerun on run
``build/work/drive/final_glitch``).

MSB latch delay after resizing
==============================

Failure
-------

With each latch's output stage sized in proportion to its switch (4 um
pull-downs and a 16 um pull-up for the 24 um MSB switch, 1 um and 4 um for the
6 um ISB switch) and the neutralizing devices in place, the MSB gate lines
still crossed about 30 ps after those of the smaller cells (333 ps against
303 ps after the falling clock edge at typical, high range). The glitch bench
read skew_ps = 34 and 0.72 pV s at 127 to 128 in the high range, against
0.44 pV s before the change, and 0.22 pV s in the low range. A wider MSB
output stage made it worse: 5 um and 6 um pull-downs crossed at 338 ps and
343 ps.

Cause
-----

The delay that separates the weights sits ahead of the output stage. In a
bench of single latches on the real clock buffer, each driving its own switch
into an ideal current source, the MSB crossing stayed between 350 and 360 ps
for pull-downs from 2 to 8 um and pull-ups from 8 to 32 um, while the ISB
crossed at 331 ps. Scaling the nand buffers and feedback inverters with the
output stage loads m and qp, and each step up in size added about 5 ps.

The low-range glitch of 0.004 pV s at 127 to 128 measured before the change
was not a sign of good timing. The late MSB gate coupled into the outputs
through C_gd and happened to cancel the skew's area in that range.

Fix
---

The latch has a separate parameter, buffer, which scales the nand buffers and
the feedback delay and is used as a delay trim. The MSB keeps buffer = 3 and
the smaller cells take a larger front end than their load needs (3.5 for the
ISB cells, 2.4 and 1.8 for the 2 LSB and 1 LSB cells), so that every pair's
gate lines cross with the MSB's. At typical the spread fell to 8 ps and the
127 to 128 glitch to 0.41 pV s (high range) and 0.15 pV s (low range).

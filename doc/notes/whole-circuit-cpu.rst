CPU time of the whole-circuit benches
=====================================

Failure
-------

The dac bench, 75 clock periods of the whole circuit with the decoder in
Icarus, had used more than 8 minutes of CPU at typical without finishing, and
the power bench (20 periods) took 3.7 minutes. The plan allows 4 and 2
minutes.

Cause
-----

ngspice lowers the transient truncation tolerance trtol from 7 to 1 whenever
an XSPICE device is present, and the deck's step of 20 ps also capped the
time step. Together they forced about 6,000 time points in 100 ns.

Fix
---

The configuration sets xtrtol to 7, which keeps the standard truncation
tolerance for the analog part, and the whole-circuit decks use a 0.1 ns
step, so the time step follows the edges. The power figure moved by 0.01%
(2.9442 to 2.9440 mW at typical, high range) and its CPU time fell to
2.3 minutes, when the deck of ``signoff sim signoff/huesteer.toml power
--corner typical --samples 0`` was simulated again directly in ngspice with xtrtol set. The dac bench still takes about 8.5 minutes a run, over the
plan's 4, so the six dac runs are the longest part of a sign-off run.

Second failure
--------------

Once the switches were three times wider, each latch had four more
inverters and the array was simulated from its extraction (with its 360
shorted dummy devices), each dac run took 26 to 29 minutes in a whole
sign-off run on eight cores, and the run took 46 minutes against the 30 that
CI aims at (``signoff run signoff/huesteer.toml`` on the circuits of commit
6823427).

Second fix
----------

The dac bench's coherent sine is 32 samples of 7 cycles instead of 64, which
the CPU plan names as the first cut. The six dac runs then took 13 to 15
minutes each and 86 CPU minutes together (``signoff sim
signoff/huesteer.toml dac``), and the function row still reads under 0.01 LSB
at every corner.

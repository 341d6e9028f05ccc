Static linearity bench
======================

Failure
-------

A DC sweep of the code from 0 to 255 through the core, with CLK low so that
the latches were transparent, took 2.3 minutes at typical with a two-inverter
stand-in for the latch and did not finish in 25 minutes with the real latch.
Most sweep points fell back to dynamic gmin stepping, at about 200 Newton
iterations each. The plan allows 0.3 minutes a run for 60 runs.

Cause
-----

Every code step flips at least one latch, and the latch's output stage is a
cross-coupled pair that snaps at its threshold. A DC solution cannot follow
that snap from the previous point, so each point is solved almost from
scratch. Sub-steps of the code, a transient ramp and other iteration limits
gave no better than 125 iterations a flip.

Fix
---

The bench holds the code and sweeps the loads' return voltage instead, once
with every cell on IOUTP (code 255) and once with every cell on IOUTN (code
0), and records the drain current of all 40 switches against the output
voltage. Nothing flips during a sweep. The post step composes all 256 codes
from these currents: a cell's current depends on the code only through the
voltage of the output that it drives, so at each code both output voltages
are solved with the 50 ohm loads and every cell's current, and the leakage
of every off switch, is read at them. One run now takes about 14 s of CPU at
typical with mismatch (``signoff sim signoff/huesteer.toml linearity``).

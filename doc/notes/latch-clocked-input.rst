Latch input stage
=================

Failure
-------

A gated set-reset latch (two NAND gates of d and clkb driving the output
stage) moved the held switch gate on every falling clock edge, even when d did
not change. At typical (tt, 1.2 V, 25 C) the gate that was already high fell
by 63 mV and the common node of the MSB pair by 37 mV at each opening, close
to the 50 mV limit with no code change at all.

Cause
-----

With that input stage the set and reset lines return high on every rising
clock edge and one of them falls again on every falling edge. The falling line
drives the 4 um pull-up PMOS of the output that is already high, and its
gate-drain capacitance couples the edge into the switch gate before the PMOS
conducts enough to hold it.

Fix
---

The input stage is a clocked inverter on d and on its complement, with a
clocked keeper, so m and mb move only when d changes. The output stage sees no
edge at an opening without a data change, and the gate moves by 2 mV there.
The latch now uses both clock phases: clkb opens the pull-down of the input
stage and clk its pull-up.

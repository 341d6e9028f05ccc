Latch output stack order
========================

Failure
-------

In an early version of the switch-drive latch, the gate that had just risen
stayed 25 mV below VDD for about 150 ps after the other gate fell, and the
common node of the MSB pair dipped by 35 mV at typical (tt, 1.2 V, 25 C).

Cause
-----

Each output is a three-input NAND with a stack of three NMOS devices. The
device gated by the set or reset input sat at the bottom of the stack. When
that input fell to turn the output on, the two devices above it were still on,
so the inner nodes of the stack were charged from the rising output through
them. The output pull-up then carried that charge as well as the switch gate,
and the gate lagged the rail until the delayed feedback cut the stack off. The
switch that stays on follows its gate, so the common node dipped with it.

Fix
---

The device gated by the latch input (m or mb) now sits next to the output. It
is the first input to turn off, so the inner nodes are cut off from the output
at once. The dip fell to 20 mV at typical.

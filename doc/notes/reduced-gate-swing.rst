Reduced gate swing
==================

Design
------

Each switch gate swings from VDD (on) down to a shared off level, ``voff``,
instead of down to VSS. The on-gate stays at VDD, so the cascodes keep
their headroom at ss, 1.08 V, 85 C. What holds an off switch off is the
swing below VDD, so ``circuits/offlevel.spice`` makes that swing from a
replica: an on switch at the switches' current density, fed by four
fingers of the bias, sets the common node, and an off switch of 4000 times
the width at a 25th of a finger's current sits on that node with its gate on
``voff``. A folded cascode compares the off replica's current with its
reference and drives a PMOS follower, so the off level follows IREF, RANGE,
process, supply and temperature, and every off switch passes a few
hundredths of a percent of its cell's current. The headroom bench reads the off share at 0.027
to 0.049 % of a cell over the three CI corners, both ranges and IREF from 50
to 75 uA (``signoff sim signoff/huesteer.toml headroom --corner
typical,slow_cold,fast_hot --samples 0 --at high_range=0,1 --at
iref_scale=0.8,1.2`` on commit 189327f), against 0.1 %. The swing is 0.21 V
(slow_cold, low range) to 0.36 V (fast_hot, high range).

The falling gates dump 0.4 to 0.6 pC into ``voff`` within about 150 ps, which
20 pF of MOS capacitance takes, and the follower returns the level within a
few nanoseconds. The loop has its dominant pole on the follower's gate and
reads 86 to 87 degrees of phase margin (offloop bench).

The alternative, narrower switches with their headroom recovered elsewhere,
was not taken. The switches are 24 um wide because the cascode and source
need 0.47 V under the common node at ss, 1.08 V, 85 C with the on-gate at
VDD. A narrower switch needs a larger V_GS, which comes straight out of that
headroom, and its gate charge shrinks only in proportion to its width, while
a reduced swing cuts the charge that each gate moves by a factor of three to
five at the same width.

Failures
--------

Segment skew
~~~~~~~~~~~~

The first latch with the reduced swing kept the ISB and binary latches'
sizes and trims of the full-swing latch. On the schematic switch row the
dac bench read -62.94 dBc at slow_cold in the low range (``signoff sim`` of
the dac bench with the row's layout key taken out of a copy of
``signoff/huesteer.toml``). A fit of the period averages' residual against
each segment's current step put the ISB cells 41 ps and the binary cells
about 115 ps away from the MSB cells, and the residual without those terms
read -70.7 dBc. A deck that steps one cell of each weight alone and reads
the output current's equivalent delay showed the same spread. The ISB and
binary latches' drive widths, copy widths and buffer trims were set on that
deck to within 10 ps of the MSB at slow_cold and fast_hot in both ranges,
and the same dac run read -71.14 dBc.

Gate overlap and the output voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the skew trimmed, the high range still read -66.58 dBc at slow_cold.
The first latch pulled a gate down only after its partner's copy had risen
and then passed through three gates, so both switches of a pair stayed on
for 250 to 350 ps at slow_cold. While both conduct, the cell's current
splits between two drains that sit at different output voltages, and the
split follows the code. The same run with both outputs held at VDD - 50 mV
read -77.43 dBc, and with an ideal off level -67.09 dBc, so the overlap was
the cause and the off level's bump was not.

Two changes were tried. Letting the pull-up go at once and holding the gate
with a keeper until the partner's copy arrives cut the overlap to about
90 ps, but the released pull-up kicked the gate 40 mV above VDD through its
gate-drain capacitance and the wrong-way peak rose to 9.8 % of the step
(settling, slow_cold, low range). The latch now takes the pull-down's gate
from the interlock nand at once and releases the pull-up one skewed inverter
later, so the gate is never left floating and both switches stay on for 20
to 90 ps. The common node's rise fell from 38 to 55 mV to 18 to 35 mV, the
one-MSB and full-scale delays agree within 15 ps, and the schematic row
read -74.01 dBc (low range) and -73.17 dBc (high range) at slow_cold.

Power
~~~~~

The first latch, with two nand gates and a three-input nand on each side,
drew more than the full-swing latch it replaced, and the power bench read
2.55 mW at fast_hot in the low range against the 2.6 mW row. The present
latch has one nand and one inverter on each side and reads 2.10 mW there and
1.71 mW at typical (``signoff sim signoff/huesteer.toml power --corner
fast_hot,typical --samples 0 --at high_range=0``).

The runs named here used the settling deck's 40 ns record and the dac deck's
two reset periods up to commit 06fa397, and the shorter decks after it.

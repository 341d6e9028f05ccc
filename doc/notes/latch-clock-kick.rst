Clock kick through the latch
============================

Failure
-------

In the settling bench in the low range, the differential output jumped at
every clock edge while the code was held at 255. At typical the excursion
reached -0.85 and +1.10 LSB after each falling edge of CLK and -0.43 and
+0.61 LSB after each rising one, and died out within about 0.3 ns. Because
the post takes the last exit from the 0.5 LSB band, the step up read 12.55 ns
and the step down 10.14 ns against 3.5 ns
(``signoff sim signoff/huesteer.toml settling --corner typical --samples 0
--at high_range=0``). In the high range the same kick, 0.31 mV at most, was
0.40 LSB and passed.

Cause
-----

The kick was traced in a copy of the settling deck with the code held at 255.
At each clock edge the inner nodes of the latch's clocked stacks whose data
device is off (pa, nb, pk and nl) float and swing by about 0.38 V. When the
clocked device next to m or mb turns on, that charge is shared with m and mb,
and the clocked devices' overlap capacitance adds to it, so m and mb jumped by
30 to 55 mV. m and mb drove the output nands directly, and the gate-drain
capacitance of the 4 um pull-ups carried the jump onto the switch gates. The
off gate, held low only through the stack of three 1 um devices, moved by
6.3 mV, and the on gate by 1.3 mV. The off gate couples into IOUTN through its
switch's gate-drain capacitance, and the on gate moves the common node and
IOUTP. VBN and VBC moved by less than 20 uV, so the bias filter plays no part.

Breaking the path in copies of the core confirmed this. The switch gates were
taken from ideal sources while each latch drove a dummy switch pair of the
same size, and the outputs were read at a falling edge of CLK.

.. list-table::
   :header-rows: 1

   * - switch gates driven by the latches
     - IOUTP excursion
     - IOUTN excursion
   * - both (the circuit)
     - -84 to +63 uV
     - -153 to +102 uV
   * - on gates only
     - -107 to +76 uV
     - under 1 uV
   * - off gates only
     - -22 to +22 uV
     - -120 to +84 uV
   * - neither
     - under 1 uV
     - under 1 uV

The kick does not shrink with wider switches. With the MSB switches three
times wider, the old latch kicked the low-range output by 1.59 LSB at typical.

Fix
---

The output nands now take m and mb through two inverters, a minimum one that
loads m lightly and a double one that drives the nand gates. With the code
held, m and mb still jump, but the switch gates move by less than 0.07 mV at a
clock edge and the output by 0.01 LSB at typical. The rising switch gate
reaches half swing 255 ps after the falling edge of CLK instead of 201 ps, and
the falling gate still starts only after the rising one has reached 95 % of
VDD. The gates cross at 1.186 V at typical and at 1.067 V at slow_cold, above
the VDD - 40 mV that holds the common node.

With the three-times-wider switches the settling bench gives these figures,
both steps within 0.01 ns of each other.

.. list-table::
   :header-rows: 1

   * - corner
     - settle_ns, low range
     - settle_ns, high range
     - cm_dip_mv, low range
     - cm_dip_mv, high range
     - largest kick, low range
   * - typical
     - 1.45
     - 1.06
     - 30.1
     - 34.2
     - 0.01 LSB
   * - slow_cold
     - 1.78
     - 1.47
     - 31.3
     - 25.1
     - 0.01 LSB
   * - fast_hot
     - 1.32
     - 0.76
     - 28.0
     - 36.3
     - 0.02 LSB

The runs were ``signoff sim signoff/huesteer.toml settling --corner CORNER
--samples 0 --at high_range=0,1``. The four inverters in each latch raise
the low-range power at typical from 1.18 to 1.28 mW.

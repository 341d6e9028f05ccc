Output noise at full scale
==========================

Failure
-------

With the code held at 255, the noise bench reads 260 pA/rtHz at 100 kHz in
the high range and 110 pA/rtHz in the low range, against 40 pA/rtHz for the
noise_fullscale stretch row. At 1 MHz the figures are 74 and 37 pA/rtHz, and
at 10 MHz 14.3 and 8.6 pA/rtHz. At code 128 the same runs read 19.9 and
10.6 pA/rtHz (``signoff sim signoff/huesteer.toml noise --corner typical
--samples 0``, with the noise_fullscale row in a copy of the configuration,
on the circuits of commit b78b8ba). The circuits of commit 72ae72a read 216
and 93 pA/rtHz at code 255.

Cause
-----

Noise on VBN and VBC moves every unit's current together. At code k it
reaches the differential output as (2k - 255)/255 of the full-scale current's
noise, so it cancels to 1/255 at mid-scale and passes whole at code 255. In
the high range the filter resistor XRN gives 236 of the 260 pA/rtHz, and the
other bias and array devices 110 pA/rtHz in quadrature. XRN's noise at VBN
falls by 3 dB near 280 kHz, where its 19.4 kohm meets the 5 pF cap_cmim and
the array's gates.

The resistor's noise is real in .noise. A run of the same deck with the
output taken at VBN gives 17.86 nV/rtHz from XRN between 1 and 10 kHz, within
0.2% of the thermal noise of the 19.43 kohm that the kit's rppd model has at
25 C, so its flicker term is negligible there.

Fix
---

None in this circuit. The recovery row needs the filter's pole above about
55 kHz, where the resistor's own noise still passes, so a plain RC cannot
reach 40 pA/rtHz. At 8 bits the quantization noise density is 451 pA/rtHz in
the high range and 113 pA/rtHz in the low range. Over a full-scale sine the
bias noise averages half its code-255 power, which raises the close-in floor
by about 0.7 dB in the high range and 1.7 dB in the low range. The bench
prints the code-255 figures so that the datasheet can give noise against
code, and the stretch row records the gap.

Attempts
--------

Three changes to the VBN filter were simulated in copies of the circuits of
commit 55a6fb3, each with ``signoff sim signoff/huesteer.toml noise --corner
typical --samples 0 --at high_range=0,1`` and ``signoff sim
signoff/huesteer.toml recovery --corner typical,slow_cold --samples 0``. The
figures are the noise at 100 kHz with the code at 255, high and low range, at
typical, and the longer recovery at typical and slow_cold.

.. list-table::
   :header-rows: 1

   * - filter
     - noise, high / low (pA/rtHz)
     - recovery, typical / slow_cold (us)
   * - as built: XRN 19.4 kohm, XCN 5 pF
     - 259 / 110
     - 3.85 / 4.03
   * - XCN 20 pF
     - 241 / 103
     - 6.36 / 7.19
   * - XRN 4.9 kohm, XCN 20 pF
     - 168 / 64
     - 1.98 / 2.07
   * - the same, and XRC 4.9 kohm, XCC 20 pF
     - 168 / 64
     - 1.87 / 2.11

A larger capacitor alone moves the pole but not the noise at 100 kHz, which
still lies below the pole. A quarter of the resistance halves XRN's share,
and the rest, about 120 pA/rtHz in the high range, comes from the mirror
devices, whose noise reaches VBN through the same filter and is multiplied
by the mirror ratio. The VBC filter adds nothing. Reaching 40 pA/rtHz at
100 kHz needs both shares 6.5 times lower, so a pole near 16 kHz, a time
constant near 10 us and a recovery to 0.5 LSB near 60 us, against the
recovery row's 20 us. The
row therefore stays unmet with a plain RC, and a filter whose resistor is
bypassed during power-up and a RANGE change would be the next step. The
third line's filter was not adopted, since it stays four times over the
goal and quadruples the bias's capacitor area, and every figure of this
manual would have to be taken again.

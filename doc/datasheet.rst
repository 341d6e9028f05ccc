huesteer
========

8-bit, 200 MS/s current-steering transmit DAC on IHP SG13G2
-------------------------------------------------------------

Description
-----------

huesteer is an 8-bit, 200 MS/s current-steering DAC for the I or Q path of a
low-IF transmitter. It is built from the sg13_lv devices of IHP SG13G2 and
runs from 1.08 to 1.32 V over -40 to 85 C. Its differential current outputs
each drive 50 ohm to VDD, with a full scale of 2 mA or 0.5 mA chosen by the
RANGE pin, so the DAC draws a quarter of the output current when the power
amplifier runs backed off.

The code is segmented 4+2+2. The four MSBs drive fifteen unary sources of 16
LSB through a row and column thermometer decoder, the two ISBs drive three
unary sources of 4 LSB, and the two LSBs drive binary sources of 2 and 1 LSB
through a delay-matched path. Every MSB source is split into four units, one
in each quadrant of the unit array, and the sources turn on in a Q-squared
random-walk order. A linear gradient cancels inside every source, and a
quadratic bowl leaves a fifth of the INL that a row-by-row order would. Each
of the twenty cells has its own latch, which moves its switch pair at the
falling edge of CLK and never turns both switches off.

Features
--------

- 8 bits at 200 MS/s, segmented 4+2+2, thermometer-coded MSBs and ISBs
- 2 mA or 0.5 mA differential full scale from a 62.5 uA reference, selected by RANGE
- DNL and INL of at most 0.29 and 0.41 LSB over 10 mismatch samples at every corner, without trim
- settling to 0.5 LSB within 1.5 ns (2 mA) or 1.8 ns (0.5 mA) of the clock edge into 50 ohm and 2 pF
- glitch impulse of at most 0.63 pV s at the major carries
- output noise of at most 20.4 pA/rtHz at mid-scale and 100 kHz
- 3.1 mW (high range) or 1.3 mW (low range) from VDD at 200 MS/s, output current included
- unit array of 119 by 109 um with a dummy ring and spare units

These figures are the worst of the electrical characteristics below (power at
typical only), from the whole sign-off run on commit f047722. Linearity,
settling and glitch come from the extracted array, noise is an estimate from
.noise on the extracted array, and power comes from the whole circuit.

Block diagram
-------------

::

  D[7:0] --> decoder (sg13g2_stdcell, VDDD) --> 20 lines --> 20 latches --> 20 switch pairs --> IOUTP, IOUTN
  CLK -----> clock buffer --> latch clocks ---------------------^                  ^
                   \--> decoder clock                                            | 20 cell currents
  IREF, RANGE --> bias (cascode mirror, cap_cmim filters) --> VBN, VBC --> unit array

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - type
     - description
   * - D[7:0]
     - digital input, VDDD
     - straight binary code, launched after the falling edge of CLK and
       sampled at its next rising edge
   * - CLK
     - digital input, VDD
     - 200 MHz clock, CMOS levels; the output moves at its falling edge
   * - RST_N
     - digital input, VDDD
     - active-low reset of the decoder, asserted asynchronously; it sets the
       code to 128
   * - RANGE
     - digital input, VDD
     - 1 for a 2 mA full scale, 0 for 0.5 mA; static while converting
   * - IREF
     - analog input
     - reference current of 62.5 uA, sunk by the DAC
   * - IOUTP, IOUTN
     - analog outputs
     - current outputs, each to 50 ohm to VDD; code k sinks k I_LSB on IOUTP
       and 255 - k on IOUTN
   * - VDD
     - supply
     - analog supply of the bias, array, switches, latches and clock buffer
   * - VDDD
     - supply
     - decoder supply, same range as VDD
   * - VSS
     - ground
     - common ground

Electrical characteristics
--------------------------

Every figure below comes from one whole sign-off run, ``make signoff``
(``signoff run`` on ``signoff/array.toml`` and ``signoff/huesteer.toml``) on
commit f047722, which ended in SIGNOFF PASS for both, except the power-up
figures, which come from ``make powerup`` on commit 5df1860. The corners are
typical (tt, 1.2 V, 25 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and
fast_hot (ff, 1.32 V, 85 C, passives bcs). Typ is the typical corner; min and
max are taken over the three corners and, where a row draws mismatch, over the
10 fixed-seed samples of each. IREF is 62.5 uA and each output drives 50 ohm
to VDD, with 2 pF where a figure is dynamic. The source column says what was
simulated: the extracted array (capacitance-only extraction of the drawn array,
with the bias, switches, latches and clock buffer as schematics), the
schematic, the whole circuit (the extracted core with the decoder in Icarus
and its line drivers as transistors) or the real-number model.

Static characteristics
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source
   * - resolution
     -
     -
     - 8
     -
     - bit
     -
   * - full-scale current
     - RANGE = 1
     - 1.982
     - 1.999
     - 2.006
     - mA
     - extracted array, 10 mismatch samples
   * - full-scale current
     - RANGE = 0
     - 0.4990
     - 0.5021
     - 0.5066
     - mA
     - extracted array, 10 mismatch samples
   * - high over low full scale
     - specification 3.92 to 4.08
     - 3.952
     - 3.982
     - 3.998
     -
     - extracted array, 10 mismatch samples
   * - DNL, largest of 10 samples
     - RANGE = 1 / RANGE = 0, without trim
     -
     - 0.149 / 0.240
     - 0.291
     - LSB
     - extracted array, 10 mismatch samples
   * - INL, endpoint line, largest of 10 samples
     - RANGE = 1 / RANGE = 0, without trim
     -
     - 0.211 / 0.344
     - 0.412
     - LSB
     - extracted array, 10 mismatch samples
   * - full-scale error against 255/256 of 32 or 8 IREF
     - RANGE = 1 / RANGE = 0, 200 MS/s, typical only
     -
     - 0.249 / 0.330
     -
     - %
     - whole circuit
   * - largest error against the endpoint line
     - held codes and a coherent sine at 200 MS/s, RANGE = 1 / RANGE = 0
     -
     - 0.0090 / 0.0055
     - 0.0096
     - LSB
     - whole circuit, no mismatch
   * - full-scale supply sensitivity
     - RANGE = 1, VDD and outputs 50 mV higher
     - 0.120
     - 0.120
     - 0.282
     - %/V
     - schematic, one cell of each weight
   * - full-scale supply sensitivity
     - RANGE = 0, the same
     - -1.835
     - -0.360
     - 0.145
     - %/V
     - schematic, one cell of each weight
   * - lowest vds - vdsat of a unit source or cascode
     - code 255, output at its lowest, RANGE = 1 / RANGE = 0
     - 27.4
     - 101.8 / 78.6
     -
     - mV
     - schematic, one cell of each weight
   * - the same at ss, 1.08 V, 85 C
     - RANGE = 1 / RANGE = 0
     - 21.7 / 83.0
     -
     -
     - mV
     - schematic, one cell of each weight

The supply sensitivity and headroom figures include ss, 1.08 V, 85 C beside
the three corners, and the min of the headroom at the three corners is
slow_cold in the low range.

Dynamic characteristics
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source
   * - update rate
     - CLK at 50 % duty
     -
     -
     - 200
     - MS/s
     - whole circuit
   * - settling to 0.5 LSB from the falling CLK edge
     - full-scale steps up and down, RANGE = 1
     - 0.751
     - 1.074
     - 1.483
     - ns
     - extracted array
   * - settling to 0.5 LSB from the falling CLK edge
     - the same, RANGE = 0
     - 1.347
     - 1.468
     - 1.791
     - ns
     - extracted array
   * - glitch impulse
     - 127 to 128, 63 to 64 and back, RANGE = 1
     - 0.365
     - 0.458
     - 0.627
     - pV s
     - extracted array
   * - glitch impulse
     - the same, RANGE = 0
     - 0.042
     - 0.042
     - 0.079
     - pV s
     - extracted array
   * - deepest dip of a switch pair's common node
     - full-scale steps, both ranges
     - 21.2
     - 25.8
     - 27.3
     - mV
     - extracted array
   * - SFDR
     - full-scale tone at 24.8 MHz (bin 127 of 1024), 200 MS/s
     - 64.6
     - 65.9
     - 66.1
     - dB
     - model, parameters from the extracted array
   * - output noise at 100 kHz
     - code 128, RANGE = 1, loads noiseless
     - 19.2
     - 19.9
     - 20.4
     - pA/rtHz
     - extracted array, estimate from .noise with the code held
   * - output noise at 10 MHz
     - the same
     - 12.8
     - 13.4
     - 13.7
     - pA/rtHz
     - the same
   * - output noise at 100 kHz
     - code 255, RANGE = 1
     - 236
     - 259
     - 281
     - pA/rtHz
     - the same
   * - output noise at 100 kHz
     - code 255, RANGE = 0
     - 99
     - 110
     - 120
     - pA/rtHz
     - the same
   * - full scale within 0.5 LSB after power-up
     - supplies and IREF ramped in 100 ns, CLK low, code 255
     - 3.58
     - 3.85
     - 4.03
     - us
     - extracted array
   * - full scale within 0.5 LSB after a change of RANGE
     - 1 to 0, CLK low, code 255
     - 3.09
     - 3.36
     - 3.70
     - us
     - extracted array

The output noise at code 255 misses the stretch goal of 40 pA/rtHz that the
project set for it (``noise_fullscale`` in ``signoff/pending``), because the
noise of the bias filter's resistor and of the mirror reaches the output whole
at full scale. The noise
of a clocked circuit cannot be simulated in ngspice, whose devices are silent
in transient, so every noise figure is an estimate from .noise with the code
held and the latches transparent.

Power
~~~~~

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - typ
     - unit
     - source
   * - VDD power, RANGE = 1
     - 200 MS/s, every latch toggling each period, output current, latches,
       clock buffer and bias, typical only (specification: at most 6.5 mW)
     - 3.117
     - mW
     - whole circuit
   * - VDD power, RANGE = 0
     - the same (specification: at most 2.6 mW)
     - 1.281
     - mW
     - whole circuit

The decoder's power on VDDD is not included, and was not simulated, because
the decoder runs in Icarus during the whole-circuit runs.

Model agreement
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - typ
     - max
     - unit
   * - INL from a 1 % linear gradient edge to edge
     - every direction and sign, specification below 0.05
     - 0.0199
     - 0.0199
     - LSB
   * - INL under a 1 % centre-to-corner bowl, over that of row-by-row order
     - specification at most 0.6
     - 0.2025
     - 0.2025
     -
   * - model full scale against the transistors'
     - both ranges, specification within 0.5
     - 4.5e-5
     - 4.5e-5
     - %
   * - model INL against the transistors'
     - both ranges, nominal and 3 mismatch samples, specification within 0.3
     - 5.9e-5
     - 1.8e-4
     - LSB

The model takes its parameters from transistor sweeps of the extracted array
and switches at the same corner and sample, and is compared there with a DC
sweep of every code on those transistors.

Timing
------

D[7:0] and RST_N are taken by the decoder's input registers on the rising
edge of its clock, which comes from the analog clock buffer. The twenty
latches are transparent while CLK is low, so the code taken at a rising edge
moves the output at the falling edge half a period later. The decoder is
timed by OpenROAD-flow-scripts at its slow and fast library corners with a
5 % derate against the constraints below, with worst setup and hold slack of
0.710 ns and 0.361 ns (flow run of the sign-off run on commit f047722).

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - max
     - unit
     - note
   * - CLK period
     - 5.0
     -
     - ns
     - 50 % duty, edges of 50 ps in the benches
   * - D and RST_N change after the falling edge of CLK
     - 0.2
     - 1.5
     - ns
     - the decoder's input constraints
   * - D and RST_N setup before the rising edge of CLK
     - 1.0
     -
     - ns
     - from the latest change, 1.5 ns after the falling edge
   * - D and RST_N hold after the rising edge of CLK
     - 2.7
     -
     - ns
     - to the earliest change, 0.2 ns after the next falling edge
   * - latency, rising edge that takes D to the falling edge that moves the output
     -
     - 0.5
     - CLK period
     -
   * - output within 0.5 LSB after that falling edge, RANGE = 1
     -
     - 1.483
     - ns
     - full-scale step, 50 ohm and 2 pF, extracted array
   * - output within 0.5 LSB after that falling edge, RANGE = 0
     -
     - 1.791
     - ns
     - the same

The setup and hold windows are the ones that the decoder was built and timed
against, not the least that it needs.

Typical performance
-------------------

The plots are drawn by ``huesteer/plots.py`` (``make datasheet``) from the
records of the whole sign-off run on commit f047722, and the layout by
``layout/render.py`` from the GDS that ``make layout`` builds.

.. image:: datasheet_inl_dnl_high.png

INL and DNL against code in the high range, for the sample of median INL at
typical and the worst sample at slow_cold, extracted array with mismatch.

.. image:: datasheet_inl_dnl_low.png

The same in the low range, where the unit's overdrive is smallest.

.. image:: datasheet_settling_high.png

Full-scale steps up and down at typical in the high range, 50 ohm and 2 pF on
each output, extracted array, and the error against the final value with the
0.5 LSB band.

.. image:: datasheet_settling_low.png

The same in the low range, where the neutralized gate feedthrough and the
settling of the load show four times larger in LSB.

.. image:: datasheet_noise.png

Differential output current noise at codes 128 and 255 in both ranges at
typical, loads noiseless, extracted array, estimate from .noise with the code
held.

.. image:: datasheet_spectrum.png

Output spectrum of the real-number model at typical, 1024 samples of a
full-scale tone at 24.8 MHz, parameters from the extracted array. The largest
spur lies at 80.3 MHz (bin 411).

.. image:: array_layout.png

The unit array, 119.4 by 108.9 um, with its dummy ring.

Application notes
-----------------

Reference current
~~~~~~~~~~~~~~~~~

IREF is a current that flows into the IREF pin from a source referred to
VDD, 62.5 uA nominal and from 50 to 75 uA. The full scale is 32 IREF with
RANGE high and 8 IREF with RANGE low, so it scales with IREF, and its
accuracy and temperature drift are those of IREF. The headroom rows hold at
0.8, 1.0 and 1.2 times the nominal IREF at every corner. The pin settles at
least 0.339 V below VDD (slow_cold, high range), so a PMOS mirror with that
much compliance can drive it, and during a power-up with 100 ns ramps it
stays at least 0.281 V below VDD from 200 ns after the ramp. Every other
figure in this manual was taken with an ideal 62.5 uA source in parallel
with 100 Mohm.

Range selection
~~~~~~~~~~~~~~~

RANGE changes the bias mirror ratio. It is a static pin, driven to VDD or
VSS. After it changes, the full scale returns within 0.5 LSB of its new value
in at most 3.75 us, and after power-up in at most 3.83 us, as the dynamic
characteristics give. The bias filter sets both times, so codes converted
before then carry a full-scale error. In the low range the output overshoots
to about 0.77 mA for about 1 us after a power-up, because the VBN filter
capacitor, which returns to VDD, is precharged by the supply ramp.

Power-up with CLK high
~~~~~~~~~~~~~~~~~~~~~~

While CLK is high the latches hold, so a part that powers up with CLK high
holds whatever state its latches took, and the output can sit anywhere from
code 0 to code 255 until the first falling edge of CLK. An earlier power-up
bench ramped VDD, VDDD and IREF in 1 us with CLK high and RST_N low, and let
CLK fall at 10 us (``make powerup`` on commit 5df1860, before the latches
and the bias were changed; not run since). The latches came up holding codes
0, 127, 128 and 255 at different corners and ranges. At the first falling
edge the output took the reset code 128 and was within 0.5 LSB of it after
at most 1.72 ns, so RST_N held low through power-up and one falling edge of
CLK set the output. The full scale itself then needs the recovery time above.
The power-up bench in CI now holds code 255 with CLK low and takes IREF from
a PMOS mirror.

Supply sensitivity
~~~~~~~~~~~~~~~~~~

The full scale moves with VDD by 1.37 %/V in the high range and 1.15 %/V in
the low range at typical, and by at most 2.34 %/V over the corners and IREF
range (slow_cold, high range, 50 uA), so a supply ripple of 10 mV moves the
full scale by at most 0.023 %. These are DC figures. The VBN filter
capacitor returns to VDD, so that a fast supply ramp precharges VBN, and
supply ripple above the filter's corner, a few kilohertz, reaches VBN at
about 5/17 of its size (the filter capacitor over the filter and array gate
capacitance) and modulates the full scale. VDD should be decoupled
accordingly.

Code-dependent noise
~~~~~~~~~~~~~~~~~~~~

The noise of the bias reaches the output in proportion to the difference of
the currents on IOUTP and IOUTN, so at mid-scale it cancels and at full scale
it passes whole. At 100 kHz the output noise is 20 pA/rtHz at code 128 and
259 pA/rtHz at code 255 in the high range (110 pA/rtHz in the low range), at
typical. The 8-bit quantization floor of the differential output, spread over
the first Nyquist zone at 200 MS/s, is 2 I_LSB / sqrt(12 x 100 MHz), which is
451 pA/rtHz in the high range and 113 pA/rtHz in the low range. A full-scale
sine carries on average half the code-255 noise power, so at 100 kHz it
raises the floor by 0.7 dB in the high range and 1.7 dB in the low range. The
bias noise falls with frequency past the filter's corner, near 300 kHz, and
drops below the mid-scale noise at 10 to 14 MHz, so it adds less than that in
a band of a few MHz.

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
- 2 mA or 0.5 mA differential full scale from a 62.5 uA reference (50 to 75 uA), selected by RANGE
- DNL and INL of at most 0.38 and 0.48 LSB over every mismatch sample run, without trim
- settling to 0.5 LSB within 1.68 ns (2 mA) or 1.69 ns (0.5 mA) of the clock edge into 50 ohm and 2 pF
- glitch impulse of at most 0.37 pV s at the major carries and 0.59 pV s at a 16-code carry, gate feedthrough neutralized
- largest spur of the period-averaged output -67 dBc or lower for a 64-sample sine on transistors
- output noise of at most 20.4 pA/rtHz at mid-scale and 100 kHz
- 3.7 mW (high range) or 1.9 mW (low range) from VDD at 200 MS/s, output current included, at most 4.3 and 2.3 mW
- unit array of 119 by 109 um with a dummy ring and spare units

These figures are the worst of the electrical characteristics below.
Settling and glitch come from the drawn core in the clean-clone CI on commit
db89790 and the crossing run on commit 0c5b9f4. The other figures come from
CI on commit 8f038bf and from the crossing and mismatch runs on commit
6823427, before the switch row and the bias were drawn and the switch gates
moved to the reduced swing. Linearity comes from the extracted array, noise
is an estimate from .noise on the extracted array, and power and the spur
come from the whole circuit.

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
     - reference current, 62.5 uA nominal and 50 to 75 uA, sunk by the DAC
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

Absolute maximum ratings
------------------------

The kit gives no table of absolute maximum ratings. Its process
specification (SG13G2 Process Specification, Rev. 1.2) states, for the
thin-oxide NMOS and PMOS that sg13_lv models, the condition V_GS of at most
1.65 V at 125 C (sections 2.1 NMOS and 2.2 PMOS), a drain breakdown of at
least 2.0 V (NMOS) and 2.2 V (PMOS) with the gate and body at the source
(Attachment A, condition A.f1), and a junction breakdown of 12 V. Every
device of the DAC is a sg13_lv device, and every pin reaches a gate or a
drain whose gate can sit at the other rail, so the gate-voltage condition
sets every voltage below. The drain breakdown is a process control limit,
not a rating.

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - max
     - unit
     - basis
   * - VDD, VDDD to VSS
     -
     - 1.65
     - V
     - each supply lies across the gates of its own inverters
   * - D[7:0], RST_N
     - VSS
     - 1.65
     - V
     - gates of the decoder's input cells on VDDD
   * - CLK, RANGE
     - VSS
     - 1.65
     - V
     - gates of the clock buffer and of the range decode on VDD
   * - IOUTP, IOUTN
     - VSS
     - 1.65
     - V
     - drains of the switches, whose gates are at VSS while off
   * - IREF
     - VSS
     - 1.65
     - V
     - drains of the reference cascodes, the range switch and the lift
       resistor
   * - temperature
     - -40
     - 125
     - C
     - the range over which the kit's temperature coefficients were
       extracted (section 1.2 Process Control), and the temperature of the
       gate-voltage condition

The kit gives no operating, junction or storage temperature, no voltage
below VSS for any node, no ESD or latch-up rating and no current limit for a
pin. Its metal current densities hold for 11 years at 105 C (section 2.15
Maximum Current Densities and Attachment A, condition A.v). The DAC has no
ESD protection of its own, because its pins are nets inside the chip, so any
pin that is taken to a pad needs the pad's protection. The MIM capacitors of
the bias filters break down at 15 V or more (section 2.12 MIM Capacitor).

Recommended operating conditions
--------------------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
     - note
   * - VDD
     - 1.08
     - 1.2
     - 1.32
     - V
     - analog supply
   * - VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
     - decoder supply, independent of VDD
   * - IREF
     - 50
     - 62.5
     - 75
     - uA
     - sunk by the pin from a source referred to VDD
   * - temperature
     - -40
     - 25
     - 85
     - C
     -
   * - CLK frequency
     -
     - 200
     - 200
     - MHz
     - simulated at 200 MHz, and held low in the static benches
   * - CLK duty cycle
     -
     - 50
     -
     - %
     - the only duty cycle simulated and timed
   * - RANGE
     - VSS
     -
     - VDD
     -
     - static while converting, driven to either rail
   * - load on each output
     -
     - 50
     -
     - ohm
     - to VDD, with 2 pF in the dynamic figures

VDD and VDDD can each be anywhere in their range, independently of the
other. Every CI run holds them equal. The split-supply corners of
``make crossing`` (VDD 1.08 V with VDDD 1.32 V at ss and 85 C, and the
reverse at ff and -40 C) are run once the switch row and the bias are drawn.
Every clocked bench drives CLK from VDD through 50 ohm with a period of
5 ns, 50 ps edges and 2.5 ns high at mid-swing, and the decoder was timed
with the same 50 % clock. No other frequency or duty cycle was simulated.
Every other bench holds CLK low, where the latches are transparent. The
latches hold their state through keepers and the decoder's registers are
static flip-flops, so the design sets no lowest clock frequency, but none
below 200 MHz was simulated.

Electrical characteristics
--------------------------

The figures below come from the whole sign-off run of the clean-clone CI
(``.ci/run``, which calls ``make check``) on commit 8f038bf, named CI below,
except where a row names another run. That circuit drove the switch gates
rail to rail, and its switch row and bias were schematics. The rows whose
source is the drawn core describe the circuit as it is now, with the switch
row and the bias drawn and the gates on the reduced swing. They come from
the clean-clone CI on commit db89790, named CI db89790, and from ``make
crossing`` on commit 0c5b9f4, named crossing 0c5b9f4, which adds the
settling and glitch benches at the two split-supply corners (verification
document, Reduced gate swing on the drawn core and Crossing corners). The CI
corners are typical (tt, 1.2 V, 25 C), slow_cold (ss, 1.08 V, -40 C,
passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). Typ is the
typical corner, or the median of its 10 mismatch samples where the row draws
mismatch. Min and max are taken over every corner, crossing corner and
mismatch sample that was run for the row, and the last column names those
runs. For the rows of CI on 8f038bf, the crossing corners
(``signoff/crossing/corners.toml``) and the 30-sample mismatch sweep were run
on commit 6823427, before the switch drive and the bias were changed, and
their figures stand in the min and max beside the CI's, named as crossing
6823427 and sweep 6823427 (verification document, Crossing corners and
Mismatch sweep). IREF is 62.5 uA and each output drives 50 ohm to VDD, with
2 pF where a figure is dynamic. The source column says what was simulated:
the extracted array (capacitance-only extraction of the drawn array, with
the bias, switches, latches and clock buffer as schematics), the drawn core
(capacitance-only extractions of the drawn array, switch row and bias, with
the latches, off-level block and clock buffer as schematics), the schematic,
the whole circuit (the extracted core with the decoder in Icarus and its
line drivers as transistors) or the real-number model.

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
     - source and runs
   * - resolution
     -
     -
     - 8
     -
     - bit
     -
   * - full-scale current
     - RANGE = 1
     - 1.979
     - 2.000
     - 2.005
     - mA
     - extracted array; CI, 10 mismatch samples at each corner
   * - full-scale current
     - RANGE = 0
     - 0.4940
     - 0.4977
     - 0.5021
     - mA
     - the same
   * - high over low full scale
     - specification 3.92 to 4.08
     - 3.985
     - 4.014
     - 4.037
     -
     - the same; without mismatch 3.993 to 4.015 at the CI corners and at
       ss and ff 1.08 V 85 C and ff 1.32 V -40 C (design note Range ratio
       below 4 without mismatch)
   * - DNL, largest of the samples
     - RANGE = 1 / RANGE = 0, without trim
     -
     - 0.086 / 0.142
     - 0.383
     - LSB
     - extracted array; CI, 10 samples at each corner (0.347 at most);
       sweep 6823427, 30 samples, low range (0.383 at slow_cold)
   * - INL, endpoint line, largest of the samples
     - RANGE = 1 / RANGE = 0, without trim
     -
     - 0.111 / 0.182
     - 0.476
     - LSB
     - the same (CI 0.464 at most; sweep 0.476 at slow_cold)
   * - full-scale error against 255/256 of 32 or 8 IREF
     - RANGE = 1 / RANGE = 0, 200 MS/s
     - 0.047
     - 0.264 / 0.559
     - 1.057
     - %
     - whole circuit; CI, three corners, no mismatch
   * - largest error against the endpoint line
     - coherent 64-sample sine at 200 MS/s, RANGE = 1 / RANGE = 0
     -
     - 0.0138 / 0.0073
     - 0.0145
     - LSB
     - whole circuit; CI, three corners, no mismatch
   * - full-scale supply sensitivity
     - RANGE = 1, VDD and outputs 50 mV higher
     - 1.06
     - 1.37
     - 2.34
     - %/V
     - schematic, one cell of each weight; CI, three corners and ss 1.08 V
       85 C, IREF 50 to 75 uA
   * - full-scale supply sensitivity
     - RANGE = 0, the same
     - -0.33
     - 1.15
     - 1.40
     - %/V
     - the same
   * - lowest vds - vdsat of a unit source or cascode
     - code 255, output at its lowest, IREF 50 / 62.5 / 75 uA
     - 6.4
     - 53.4 / 65.5 / 76.3
     -
     - mV
     - schematic, one cell of each weight on latches; CI, three corners and
       ss 1.08 V 85 C; the min is slow_cold, low range, 50 uA, and 6.6 mV at
       ss 1.08 V 85 C, high range, 75 uA
   * - VDD minus the IREF pin
     - IREF from a PMOS mirror on VDD, settled
     - 0.339
     - 0.500 / 0.641
     -
     - V
     - core; CI power-up bench, three corners, RANGE = 1 / RANGE = 0

The typical figures of the two full-scale currents, the DNL and the INL are
medians of the 10 samples at typical. Without mismatch, the headroom at
typical is 65.5 mV (low range) and 82.9 mV (high range), and the supply
sensitivity at slow_cold with 62.5 uA is -0.02 %/V (low) and 2.05 %/V
(high).

Output and reference pins
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source and runs
   * - output voltage, each output
     - RANGE = 1, IREF 50 to 75 uA
     - VDD - 0.120
     -
     - VDD
     - V
     - headroom rows, schematic unit and latches; CI, three corners and
       ss 1.08 V 85 C
   * - output voltage, each output
     - RANGE = 0, the same
     - VDD - 0.030
     -
     - VDD
     - V
     - the same
   * - output capacitance, output without current
     - code 0 on IOUTP or 255 on IOUTN, 10 and 100 MHz, both ranges
     - 0.798
     - 0.817
     - 0.838
     - pF
     - outcap bench; three corners
   * - output capacitance, output at full scale
     - code 255 on IOUTP or 0 on IOUTN, RANGE = 1, 10 MHz / 100 MHz
     - 0.882 / 0.875
     - 0.887 / 0.880
     - 0.893 / 0.885
     - pF
     - the same
   * - output capacitance, output at full scale
     - the same, RANGE = 0
     - 0.860 / 0.857
     - 0.864 / 0.861
     - 0.871 / 0.867
     - pF
     - the same
   * - IREF pin voltage
     - ideal 62.5 uA source, settled, RANGE = 1
     - 0.654
     - 0.709
     - 0.766
     - V
     - the same
   * - IREF pin voltage
     - the same, RANGE = 0
     - 0.480
     - 0.562
     - 0.644
     - V
     - the same
   * - VDD minus the IREF pin
     - the same, RANGE = 1 / RANGE = 0
     - 0.314 / 0.436
     - 0.491 / 0.638
     -
     - V
     - the same

The headroom rows hold with the output that carries the current at its
lowest, VDD less 255 I_LSB through 50 ohm, and the other output at VDD
(headroom bench of CI on commit 8f038bf). At 75 uA that is VDD - 119.5 mV in
the high range and VDD - 29.9 mV in the low range, or 0.960 V at slow_cold,
and at 62.5 uA it is VDD - 99.6 mV and VDD - 24.9 mV. An output below these
or above VDD was not simulated, so the compliance range is the band from the
full-scale drop to VDD, and the lowest vds - vdsat left in it is 6.4 mV
(static characteristics).

The capacitances and the IREF pin voltage come from the outcap bench, which
no row judges: ``signoff sim signoff/huesteer.toml outcap --corner
typical,slow_cold,fast_hot --samples 0 --at high_range=0,1 -j 2`` on commit
3578f81. The bench holds the code with CLK low, loads each output with 50 ohm
to VDD, drives one pin at a time with an AC current and takes the
capacitance from the imaginary part of the admittance, 1 / v(pin). It
simulates the core with the capacitance-only extractions of the drawn array,
switch row and bias, and the schematic latches and clock buffer. About 88 fF
of each output's figure is not in the layout: the extraction writes a zero
source area for the neutralizers, whose source and drain are one output, and
the device model then counts that diffusion a second time (design note
Neutralizers in the switch row's extraction). The schematic switch row with
an estimated 40 fF of rail read 0.509 to 0.643 pF (the same bench on commit
15cce0d). At 1 MHz the output at full scale reads 1.05 to 1.37 pF, and the
output without current reads as at 10 MHz. The IREF figures are taken with
the ideal source of the other benches, 62.5 uA in parallel with 100 Mohm,
and the pin sits closer to VDD than with the PMOS mirror of the power-up
bench (static characteristics).

Digital inputs
~~~~~~~~~~~~~~

D[7:0] and RST_N each drive the input pin A of one sg13g2_buf_1 of the
decoder, which is on VDDD (the flow's netlist inserts one buffer for each
input port). CLK drives the gates of two inverters of the clock buffer
(NMOS 2.96 and 5.92 um, PMOS 4.48 and 8.96 um, all 0.13 um long), and RANGE
drives the range decode inverter and three pull-down NMOS in the bias (NMOS
2.0 um and PMOS 1.0 um in all, 0.13 um long), both on VDD.

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source and runs
   * - input high level
     - D[7:0], RST_N
     - 0.7 VDDD
     -
     -
     - V
     - CMOS levels of the supply the pin is on
   * - input low level
     - D[7:0], RST_N
     -
     -
     - 0.3 VDDD
     - V
     - the same
   * - input high level
     - CLK, RANGE
     - 0.7 VDD
     -
     -
     - V
     - the same
   * - input low level
     - CLK, RANGE
     -
     -
     - 0.3 VDD
     - V
     - the same
   * - input capacitance of the cell
     - D[7:0], RST_N, pin A of sg13g2_buf_1
     - 2.12
     - 2.26
     - 2.45
     - fF
     - the kit's liberty files, slow (1.08 V, 125 C), typical (1.2 V,
       25 C) and fast (1.32 V, -40 C)
   * - routed wire to the cell
     - D[7:0], RST_N, inside the decoder
     - 1.9
     -
     - 4.7
     - fF
     - extracted parasitics of the routed decoder (flow run below)
   * - input capacitance
     - CLK, held low, 10 MHz
     - 28.4
     - 28.9
     - 29.5
     - fF
     - outcap bench; three corners
   * - input capacitance
     - RANGE = 0 / RANGE = 1, 10 MHz
     - 14.2 / 14.8
     - 14.2 / 14.8
     - 14.3 / 14.9
     - fF
     - the same

The levels are the usual CMOS fractions and were not characterised. Every
bench drives CLK and RANGE from rail to rail, and the whole-circuit benches
read D and RST_N through ideal thresholds at VDDD / 2, so no level between
the rails was simulated. A source of D and RST_N must swing to VDDD, and a
source of CLK and RANGE to VDD. RANGE's figure holds the drawn bias's own
wiring to its range inverter and switches, about 10 fF of it. The wiring of
the whole circuit between the pins and the decoder, clock buffer and bias is
not drawn yet and is not included.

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
     - source and runs
   * - update rate
     - CLK at 50 % duty
     -
     -
     - 200
     - MS/s
     - whole circuit
   * - settling to 0.5 LSB from the falling CLK edge
     - full-scale steps up and down, RANGE = 1
     - 1.24
     - 1.39
     - 1.68
     - ns
     - drawn core; CI db89790, three corners (1.68 at slow_cold); crossing
       0c5b9f4 with the split corners (1.24 at ff 1.32 V -40 C, 1.68 at ss
       1.08 V -40 C bcs)
   * - settling to 0.5 LSB from the falling CLK edge
     - the same, RANGE = 0
     - 1.00
     - 1.14
     - 1.69
     - ns
     - the same (CI db89790 1.48 at most; crossing 0c5b9f4 1.00 at ff
       1.08 V 85 C, 1.69 at ss 1.08 V 85 C)
   * - wrong-way peak of a full-scale step, over the step
     - RANGE = 1 / RANGE = 0
     - 0.34
     - 0.48 / 1.32
     - 1.96
     - %
     - extracted array, full-swing gates; CI, three corners
   * - glitch impulse at the major carries
     - 127 to 128, 63 to 64 and back, RANGE = 1
     - 0.266
     - 0.312
     - 0.367
     - pV s
     - drawn core; CI db89790, three corners (0.312 at most); crossing
       0c5b9f4 at the split corners (0.367 at ss, VDD 1.08 V, 85 C)
   * - glitch impulse at the major carries
     - the same, RANGE = 0
     - 0.048
     - 0.063
     - 0.070
     - pV s
     - the same (CI db89790 0.065 at most)
   * - glitch impulse of a 16-code carry
     - 0 to 16 and 16 to 32, against the step through the load's pole,
       RANGE = 1
     - 0.364
     - 0.423
     - 0.588
     - pV s
     - drawn core; CI db89790, three corners (0.588 at slow_cold); crossing
       0c5b9f4 at the split corners (0.475 at most)
   * - glitch impulse of a 16-code carry
     - the same, RANGE = 0
     - 0.0068
     - 0.015
     - 0.070
     - pV s
     - the same (CI db89790 0.070 at slow_cold)
   * - spread of the cells' switching instants
     - every code change of the glitch bench, both ranges
     - 3.6
     - 7.9
     - 12.5
     - ps
     - extracted array, full-swing gates; CI, three corners
   * - deepest dip of a switch pair's common node
     - full-scale steps, both ranges
     - 20.6
     - 28.4
     - 30.7
     - mV
     - extracted array, full-swing gates; CI, three corners
   * - highest rise of a switch pair's common node
     - full-scale steps, both ranges
     - 92
     - 120 / 147
     - 170
     - mV
     - extracted array, full-swing gates; CI, three corners
   * - largest spur of the period averages
     - 64-sample sine at 21.9 MHz (bin 7), delay and gain fitted, RANGE = 1
     - -75.5
     - -74.6
     - -73.6
     - dBc
     - whole circuit, full-swing gates; CI, three corners
   * - largest spur of the period averages
     - the same, RANGE = 0
     - -76.9
     - -72.7
     - -67.4
     - dBc
     - whole circuit, full-swing gates; CI, three corners
   * - SFDR of the model
     - full-scale tone at 24.8 MHz (bin 127 of 1024), 200 MS/s
     - 65.9
     - 66.2
     - 66.3
     - dB
     - model, full-swing gates; CI, three corners; an ideal 8-bit quantizer
       reads 65.8 dB on the same record
   * - output noise at 100 kHz
     - code 128, RANGE = 1, loads noiseless
     - 19.2
     - 19.9
     - 20.4
     - pA/rtHz
     - extracted array, full-swing gates, estimate from .noise with the
       code held; CI, three corners; crossing 6823427 (20.4 at ss -40 C bcs)
   * - output noise at 10 MHz
     - the same
     - 12.8
     - 13.4
     - 13.7
     - pA/rtHz
     - the same, CI
   * - output noise at 100 kHz
     - code 255, RANGE = 1
     - 236
     - 259
     - 290
     - pA/rtHz
     - the same; CI (279 at most); crossing 6823427 (290 at ff 1.32 V -40 C)
   * - output noise at 100 kHz
     - code 255, RANGE = 0
     - 98.8
     - 109
     - 124
     - pA/rtHz
     - the same; CI (119 at most); crossing 6823427 (124 at ff 1.32 V -40 C)
   * - full scale within 0.5 LSB after power-up
     - VDD, VDDD and IREF ramped in 100 ns, IREF from a PMOS mirror, CLK
       low, code 255, RANGE = 1 / RANGE = 0
     - 3.18
     - 3.46 / 5.29
     - 5.33
     - us
     - drawn core; CI db89790 power-up bench, three corners (5.33 at
       fast_hot, RANGE = 0)
   * - VDD minus the IREF pin from 200 ns after the ramp
     - the same
     - 0.276
     - 0.440 / 0.641
     -
     - V
     - the same (0.276 at slow_cold, RANGE = 1); the project's row holds it
       at 0.25 V or more
   * - full scale within 0.5 LSB after power-up, ideal IREF
     - supplies and IREF ramped in 100 ns, CLK low, code 255
     - 2.54
     - 3.27
     - 3.94
     - us
     - drawn core; CI db89790 recovery bench, three corners (3.58 at most);
       crossing 0c5b9f4 (2.54 at ff 1.32 V -40 C, 3.94 at ss 1.08 V 85 C)
   * - full scale within 0.5 LSB after a change of RANGE
     - 1 to 0, CLK low, code 255
     - 3.04
     - 3.47
     - 3.93
     - us
     - the same (CI db89790 3.84 at most; crossing 0c5b9f4 3.04 at ss
       1.08 V -40 C, 3.93 at ff 1.32 V -40 C)

The output noise at code 255 misses the stretch goal of 40 pA/rtHz that the
project set for it (``noise_fullscale`` in ``signoff/pending``), because the
noise of the bias filter's resistor and of the mirror reaches the output whole
at full scale. The noise of a clocked circuit cannot be simulated in ngspice,
whose devices are silent in transient, so every noise figure is an estimate
from .noise with the code held and the latches transparent. The low-range
spur of the period averages is the third harmonic (bin 21) at every corner,
and the largest, at slow_cold in the low range, is where the charge left
after neutralization counts four times more in LSB than in the high range.

Power
~~~~~

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - typ
     - max
     - unit
     - source and runs
   * - VDD power, RANGE = 1
     - 200 MS/s, every latch toggling each period, output current, latches,
       clock buffer and bias (specification: at most 6.5 mW at typical)
     - 3.698
     - 4.286
     - mW
     - whole circuit; CI, typical and fast_hot
   * - VDD power, RANGE = 0
     - the same (specification: at most 2.6 mW at typical)
     - 1.861
     - 2.263
     - mW
     - the same

The maximum is the fast_hot corner, where the supply is highest and the
latches draw the most. The decoder's power on VDDD is not included, because
the decoder runs in Icarus during the whole-circuit runs. It comes from the
power report of the decoder's flow instead.

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - slow
     - fast
     - unit
     - source and runs
   * - VDDD power, decoder
     - 200 MHz, random codes (each D bit toggling in half the clock
       periods), RST_N high, 10 fF on each cell line
     - 0.255
     - 0.396
     - mW
     - routed decoder with its extracted parasitics; flow run

The flow script (``flow/run_flow.py``, the stock OpenROAD flow) reports the
power of the routed decoder at its two timing corners, the slow library at
1.08 V and 125 C and the fast library at 1.32 V and -40 C, from the liberty
files and the extracted parasitics, and prints the totals as the flow
bench's ``power_slow_mw`` and ``power_fast_mw``. The activity is set on the
inputs (0.5 transitions a period with a duty of 0.5 on each D bit, none on
RST_N) and propagated through the logic, while the clock toggles every
period. Every cell line is loaded with the 10 fF set in the decoder's
constraints. The slow figure is 41 % registers, 51 % logic and 7 % clock
tree. With OpenSTA's default activity of 0.1 transitions a period on every
input the decoder draws 0.118 and 0.179 mW. The figures come from
``signoff sim signoff/huesteer.toml flow`` on commit dc362af with the
activity added to the script.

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
     - 0.0198
     - 0.0203
     - LSB
   * - INL under a 1 % centre-to-corner bowl, over that of row-by-row order
     - specification at most 0.6
     - 0.2030
     - 0.2051
     -
   * - model full scale against the transistors'
     - both ranges, specification within 0.5
     - 4.8e-5
     - 5.1e-5
     - %
   * - model INL against the transistors'
     - both ranges, nominal and 3 mismatch samples, specification within 0.3
     - 6.2e-5
     - 9.3e-5
     - LSB
   * - period-averaged output against the latch-driven core's
     - 12 codes (full-scale steps, major carries, the steps out of and into
       mid-scale of a sine at fs / 8), RANGE = 1 / RANGE = 0, project limit
       0.5; clean-clone CI on commit 70569b2. Over the 18 codes of CI on
       8f038bf: 0.199 / 0.284, at most 0.421
     - 0.200 / 0.285
     - 0.421
     - LSB

The model takes its DC parameters from transistor sweeps of the extracted
array and switches at the same corner and sample, and its timing from the
latch-driven core (clock buffer, latches, switches on the extracted array)
in each range. Figures from CI at the three corners, with 3 mismatch samples
at each for the DC rows (the gradient and bowl figures of the samples
included). The timing agreement's maximum is slow_cold in the
low range.

Timing
------

D[7:0] and RST_N are taken by the decoder's input registers on the rising
edge of its clock, which comes from the analog clock buffer. The twenty
latches are transparent while CLK is low, so the code taken at a rising edge
moves the output at the falling edge half a period later. The decoder is
timed by OpenROAD-flow-scripts at its slow and fast library corners with a
5 % derate against the constraints below, with worst setup and hold slack of
0.710 ns and 0.361 ns (flow run of CI on commit 8f038bf).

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
     - 1.24
     - 1.68
     - ns
     - full-scale step, 50 ohm and 2 pF, drawn core, 1.39 ns at typical (CI
       db89790, three corners; crossing 0c5b9f4 with the split corners)
   * - output within 0.5 LSB after that falling edge, RANGE = 0
     - 1.00
     - 1.69
     - ns
     - the same, 1.14 ns at typical

The setup and hold windows are the ones that the decoder was built and timed
against, not the least that it needs.

.. image:: datasheet_timing.png

The timing diagram is drawn by ``huesteer/plots.py`` (``--only timing``)
from the numbers of the decoder's constraints (``flow/decoder.sdc``), not
from a simulation. D and RST_N change between 0.2 and 1.5 ns after a falling
edge of CLK and are taken at the next rising edge. The decoder's cell lines
then change while CLK is high and the latches hold, and are settled 0.2 ns
before the falling edge, where the latches open and the switch gates and
the output move. The output step is drawn to show its place, and its
settling is the one in the table above.

Typical performance
-------------------

The plots are drawn by ``huesteer/plots.py`` (``make datasheet``) from the
records of CI on commit 8f038bf, except the glitch plot, whose run is named
below. The layout is drawn by ``layout/render.py`` from the GDS that
``make layout`` builds, with the pin names of the GDS labels and a scale
bar.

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
settling of the load show four times larger in LSB. The output overshoots by
about 7 mV, 14 % of the step, before it settles, which no row judges.

.. image:: datasheet_glitch.png

Differential output at the major carry from code 127 to 128 at typical in
the high range, 50 ohm and 2 pF on each output, extracted array, with the
ideal step that the glitch row measures against (one code, at the instant
the turning MSB cell's gate lines cross) and the difference, whose net area
to the next falling edge is 0.442 pV s. The record is that of
``signoff sim signoff/huesteer.toml glitch --corner typical --samples 0
--at high_range=1 -j 1`` on commit 15cce0d in a clean clone, which reads
0.454 pV s at its worst carry, as CI does, and the plot is drawn with
``python3 -m huesteer.plots RUN doc --only glitch``.

.. image:: datasheet_noise.png

Differential output current noise at codes 128 and 255 in both ranges at
typical, loads noiseless, extracted array, estimate from .noise with the code
held.

.. image:: datasheet_spectrum.png

Output spectrum of the real-number model at typical, 1024 samples of a
full-scale tone at 24.8 MHz, parameters from the extracted array. The largest
spur lies at 11.1 MHz (bin 57), and an ideal 8-bit quantizer reads 65.8 dB
on the same record.

.. image:: array_layout.png

The unit array, 119.4 by 108.9 um, with its dummy ring, its pins named
along the lower edge and a 20 um scale bar.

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
stays at least 0.276 V below VDD from 200 ns after the ramp (CI db89790).
With the ideal source the pin sits 0.480 to 0.766 V above VSS and at least
0.314 V below VDD (slow_cold, high range), as the outcap bench gives, so the
source needs that much compliance below VDD. Every other figure in this
manual was taken with an ideal 62.5 uA source in parallel with 100 Mohm.

Range selection
~~~~~~~~~~~~~~~

RANGE changes the bias mirror ratio. It is a static pin, driven to VDD or
VSS. After it changes from 1 to 0, the full scale returns within 0.5 LSB of
its new value in at most 3.93 us (crossing 0c5b9f4), and after a power-up
with IREF from a PMOS mirror in at most 5.33 us (CI db89790), as the dynamic
characteristics give. A change from 0 to 1 was not simulated. The bias
filter sets both times, so codes converted before then carry a full-scale
error. In the low range the output overshoots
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
range (slow_cold, high range, 50 uA), so a slow change of 10 mV in VDD,
below the filter's corner, moves the full scale by at most 0.023 %. These
are DC figures. The VBN filter capacitor returns to VDD, so that a fast
supply ramp precharges VBN, and supply ripple above the filter's corner, a
few kilohertz, reaches VBN at about 5/17 of its size (the filter capacitor
over the filter and array gate capacitance) and modulates the full scale.
The full scale's response to ripple above the corner was not
characterised. VDD should be decoupled accordingly.

Code-dependent noise
~~~~~~~~~~~~~~~~~~~~

The noise of the bias reaches the output in proportion to the difference of
the currents on IOUTP and IOUTN, so at mid-scale it cancels and at full scale
it passes whole. At 100 kHz the output noise is 20 pA/rtHz at code 128 and
259 pA/rtHz at code 255 in the high range (109 pA/rtHz in the low range), at
typical (CI on commit 8f038bf). The 8-bit quantization floor of the differential output, spread over
the first Nyquist zone at 200 MS/s, is 2 I_LSB / sqrt(12 x 100 MHz), which is
451 pA/rtHz in the high range and 113 pA/rtHz in the low range. A full-scale
sine carries on average half the code-255 noise power, so at 100 kHz it
raises the floor by 0.7 dB in the high range and 1.7 dB in the low range. The
bias noise falls with frequency past the filter's corner, near 300 kHz, and
drops below the mid-scale noise at 10 to 14 MHz, so it adds less than that in
a band of a few MHz.

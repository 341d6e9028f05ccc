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
- settling to 0.5 LSB within 1.5 ns of the clock edge into 50 ohm and 2 pF
- glitch impulse of at most 0.63 pV s at the major carries
- 20 pA/rtHz output noise at mid-scale and 100 kHz
- 3.1 mW (high range) or 1.3 mW (low range) from VDD at 200 MS/s, output current included
- unit array of 119 by 109 um with a dummy ring and spare units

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

ELECTRICAL_TABLE

Timing
------

TIMING_TABLE

Typical performance
-------------------

PLOTS

Application notes
-----------------

APPLICATION_NOTES

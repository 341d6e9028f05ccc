Design review
=============

Before design work the plan was checked against the specification alone for
faults that a concrete case can show, and it was changed where a finding held.
A second reading of the plan added cases S1 and S2. The table gives each
failing case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A rail-to-rail switch drive crossing at 0.6 VDD cuts off both switches
       of an MSB pair at slow_cold, where the common node sits near 0.45 V.
     - serious
     - The latch drives full swing with make-before-break outputs: each
       output falls only once the other has risen, so one switch always
       conducts. The common node may dip by 50 mV at most.
     - settling bench, figure ``cm_dip_mv`` (project row ``cm_dip``) at
       every corner
   * - R2
     - The decoder's lines and the D pins were not constrained against the
       latch clock, so a slow line could arrive after the latch opened.
     - serious
     - Decoder SDC with the clock buffer as source latency, output delays
       against the falling edge, input delays at the pins. Whole-circuit
       benches launch D on the falling edge of CLK.
     - dac and power benches launch D on the falling edge. The flow rows
       are not built yet and stand in signoff/pending.
   * - R3
     - A 40:1 mirror cannot be built from whole unit fingers.
     - serious
     - I_FS = 32 IREF (high) or 8 IREF (low) with IREF = 62.5 uA into a
       diode of 8 or 32 unit fingers.
     - fullscale bench (``range_ratio``), dac bench (``function_typical``)
   * - R4
     - Two planted faults could not trip their checks (a unit moved to
       another quadrant, two swapped decoder columns).
     - serious
     - The floorplan fault replaces the Q-squared order by the row-by-row
       baseline. The decoder bench compares all 20 lines bit for bit.
     - not built yet: both faults stand in signoff/pending. The decoder
       bench already compares every line.
   * - R5
     - .noise with the latches holding can solve to a metastable point with
       both switches half on, which reads far too low.
     - serious
     - The noise bench holds CLK low so the latches are transparent, and
       prints the DC differential current, which must be +1 LSB within 5%.
     - noise bench, figure ``dc_diff_lsb`` (project row ``noise_dc``)
   * - R6
     - The CPU budget omitted the faults and one flow run, and a 256-code
       whole-circuit ramp cannot be resolved at the default tolerance.
     - serious
     - method=gear and reltol=1e-4 everywhere, currents through zero-volt
       sources, and a whole-circuit bench of about 80 periods.
     - bench CPU times in the verification document
   * - R7
     - The drawn array's DRC and LVS had no configuration of their own.
     - serious
     - signoff/array.toml of kind analog for the drawn array.
     - not built yet, listed in signoff/pending
   * - R8
     - The settling row's clock edge was ambiguous.
     - minor
     - The output moves on the falling edge of CLK, which is the settling
       row's edge.
     - settling bench measures from the falling edge at the CLK pin
   * - R9
     - Headroom was budgeted at -40 C only.
     - minor
     - Sizing tables at ss, 1.08 V, 85 C, source V_DSsat sized there.
     - sizing tables (slow_hot); the crossing runs are not run yet
   * - S1
     - LVS cannot see units strapped to the wrong MSB source, because every
       source still has four identical units, and the model takes its map
       from the floorplan rather than from the layout.
     - serious
     - The layout's unit-to-source map is to be read from the drawn array
       and compared with the floorplan, with a planted swap of two units.
     - not built yet (no layout), listed in signoff/pending
   * - S2
     - The sum IOUTP + IOUTN does not depend on steering, so a leaking off
       switch would leave ``function_typical`` at 0% with a 4% low
       differential full scale.
     - serious
     - The latch turns the off switch fully off (gate at VSS), and the dac
       bench prints the differential full scale at codes 255 and 0.
     - dac bench, figure ``diff_fullscale_error_pct`` (project row
       ``diff_fullscale``), both ranges at typical

Design review
=============

Before design work the plan was checked against the specification alone for
faults that a concrete case can show, and it was changed where a finding
held. A second reading of the plan added cases S1 and S2, and the review of
the first circuit and of the plan for the drawn array and the model added
R10 to R15 and P1 to P4, each reproduced on the circuit or recomputed before
it was written down. R16 was found by the glitch bench. The review of the
signed-off circuit added R17 to R24 and P5 to P11, and found the cause of
R16. The review of the drawn switch row and bias added R25 to R31 and P12 to
P16; R25, R26, R28, P12 to P14 and the settling, power-up and glitch part of
R29 are in the table, and R27, the rest of R29, R30, R31, P15 and P16 are
not built yet. The table gives each failing case, its severity, the fix and
the test or run that covers it.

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
     - dac and power benches launch D on the falling edge, and the flow
       rows ``flow_violations``, ``slack_slow`` and ``slack_fast`` time the
       routed decoder against its own SDC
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
     - planted faults ``floorplan_order`` (caught by ``bowl_ratio``, which
       reads about 1.0 with it) and ``decoder_columns`` (caught by
       ``decoder_bench`` line by line)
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
     - drc, lvs and pex of the array in signoff/array.toml, and the planted
       fault ``layout_strap`` caught by lvs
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
     - sizing tables (slow_hot), the headroom bench at ss, 1.08 V, 85 C
       (project row ``headroom_hot``) and the crossing runs in the
       verification document
   * - S1
     - LVS cannot see units strapped to the wrong MSB source, because every
       source still has four identical units, and the model takes its map
       from the floorplan rather than from the layout.
     - serious
     - The map bench reads every slot's drain net and driving fingers from
       the drawn array and compares them with the floorplan.
     - map bench (project row ``map`` in signoff/array.toml) and the planted
       fault ``layout_swap``, which LVS passes and the map row catches. The
       model bench reads its unit-to-source map from the drawn GDS in every
       run.
   * - S2
     - The sum IOUTP + IOUTN does not depend on steering, so a leaking off
       switch would leave ``function_typical`` at 0% with a 4% low
       differential full scale.
     - serious
     - The latch turns the off switch fully off (gate at VSS), and the dac
       bench prints the differential full scale at codes 255 and 0.
     - dac bench, figure ``diff_fullscale_error_pct`` (project row
       ``diff_fullscale``), both ranges at typical
   * - R10
     - Bias noise reaches the output at every code but mid-scale: 216
       pA/rtHz at code 255 and 100 kHz (high range) against 19 at code 128.
     - minor
     - No fix in this circuit. A plain RC filter cannot reach 40 pA/rtHz
       while the bias recovers within 20 us. The bench prints the code-255
       figures and the datasheet plots noise against code.
     - noise bench, figures ``noise255_*`` in both ranges, stretch row
       ``noise_fullscale`` (missed, printed) and row ``noise_dc255``
   * - R11
     - The unit's cascode leaves saturation at ss, 1.08 V, 85 C (85 mV below
       vdsat, 105 mV in the 1-LSB cell), and the full scale moves by 10 % of
       itself per volt of VDD.
     - serious
     - Source 2.5/4 um with the old finger's matching, cascode 2.5/0.2 um,
       switches three times wider, and a lifted reference diode so the
       reference cascodes stay saturated at fast_hot.
     - headroom bench, project rows ``headroom`` (every corner) and
       ``headroom_hot`` (ss, 1.08 V, 85 C), figure ``supply_pct_per_v``
   * - R12
     - Each clock edge kicks the output by about 1 LSB in the low range, so
       the low-range step reads 12.5 ns against 3.5 ns.
     - serious
     - The latch's output stage takes its clocked nodes through two
       inverters, so their jump at each clock edge no longer reaches the
       switch gates (0.01 to 0.02 LSB left).
     - settling bench at ``high_range = 0``, project row ``settling_low``
   * - R13
     - The spectrum takes no window and checks no coherence.
     - minor
     - The spectrum refuses a record whose tone lies more than 0.01 bin off
       its bin, and names the spur's bin.
     - pytest cases with tones at 127.3, 127.05 and 126.98 bins (refused)
       and a coherent 8-bit tone with a -60 dBc harmonic (read right)
   * - R14
     - The linearity bench's ``lsb_ua`` was the differential LSB.
     - minor
     - The post prints the cell LSB as ``lsb_ua`` and the differential LSB
       as ``diff_lsb_ua``.
     - linearity post's pytest cases in both ranges
   * - R15
     - The recovery bench takes its final value from the last 0.5 us of a
       10 us window, so a slow tail reads as recovered.
     - minor
     - Windows of 50 us after power-up and after the RANGE change, each
       judged against an operating point in its own range.
     - recovery post's pytest cases with a 20 us tail (fails) and a clean
       2.2 us pole (passes)
   * - P2
     - Probes of vds and vdsat inside the extracted array vanish, and a
       minimum over all extracted devices would take in the dummies.
     - serious
     - The headroom row reads a bench of its own that holds the schematic
       unit, its switch and the bias.
     - headroom bench
   * - P1
     - Once the array is extracted, per-unit currents cannot be read, and a
       model built on the 20 cell currents agrees by construction with the
       linearity bench's composition of those currents.
     - serious
     - The model bench, in one ngspice session per corner and sample, sweeps
       every cell's current against the output voltage for the model's
       parameters and sweeps all 256 codes in DC through the array and
       switches, gates driven from the bench through 1 kohm, as the
       transistors' reference.
     - model bench, rows ``model_fullscale`` and ``model_inl`` (3 samples
       at every corner)
   * - P3
     - The CPU table was stale, and the model bench, the glitch bench, the
       extracted array and the faults take CI past 30 minutes on 8 cores.
     - minor
     - The table is rebuilt from measured times, the dac bench's sine is 32
       samples, and the model bench's mismatch runs leave out the step and
       the sine, which only the nominal runs judge.
     - CPU table in the verification document; the clean-clone CI on
       commit 55a6fb3 took 24.4 minutes on 8 cores
   * - P4
     - The work on the drawn array and the model was far over its time.
     - minor
     - The code-255 noise became figures and a stretch row, the transistor
       mismatch sweep shrank to 30 samples, and the long sweep is the
       model's.
     - ``make mismatch`` and ``make longrun``, recorded in the verification
       document
   * - R16
     - The MSB switch turns 41 ps (typical) to 56 ps (slow_cold) after the
       ISB and binary switches at 127 to 128, not 13.5 ps as estimated,
       because its latch drives four times the gate, and 15 LSB move against
       16 LSB for that time.
     - minor
     - The MSB's falling gate was pulled down by a stack of three 1 um
       devices sized for an 8 um switch. Each weight's latch now has its own
       output stage, and a delay trim on its buffers (parameter ``buffer``)
       lines the cells' gate crossings up to within 4 to 12 ps (design note
       MSB latch delay after resizing).
     - glitch bench, figure ``skew_ps`` and project row ``glitch`` in both
       ranges at every corner
   * - R17
     - A full-scale step first moves the wrong way by 82 % of its size in the
       low range (41 mV, 255 to 0 at typical) and 17 % in the high range,
       because the full gate swing of the three-times-wider switches couples
       through their gate-drain capacitance into the outputs. The glitch row
       cannot see it, because at 127 to 128 and 63 to 64 the widths switched
       on and off nearly cancel.
     - serious
     - Each gate also drives a device of 0.6 of the switch's width on the
       opposite output, with drain and source on that output, which takes
       out the charge that the switch's gate-drain capacitance and channel
       put in (design note Low-range dynamic spur at slow_cold). The on-gate
       stays at VDD and the make-before-break rule is kept.
     - settling bench, figures ``feedthrough_pct`` (project row
       ``feedthrough``, at most 25 % in both ranges at every corner) and
       ``cm_rise_mv``; glitch bench with the carries 0 to 16 and 16 to 32;
       dac bench, figure ``dynamic_spur_dbc`` (project row ``dynamic_spur``,
       at most -66 dBc in both ranges at every corner); planted fault
       ``switch_drive`` (the neutralizing devices tied to their own output),
       caught by ``feedthrough``
   * - R18
     - The model's SFDR equals an ideal quantizer's on the same record, its
       DC agreement is exact by construction, and its cell timing came from
       ideal gates through 1 kohm, which put the MSB cells ahead of the ISB
       cells while the latch-driven circuit has them behind. The low range
       reused the high range's timing.
     - serious
     - The model bench runs the latch-driven core (clock buffer, latches and
       switches on the extracted array) in both ranges, reads each cell's
       gate lines and its drain net's current through a sense source, and
       fits each group's delay, time constant and feedthrough charge per
       range (design note Model timing from the latch-driven core).
     - model bench, figure ``model_dynamic_lsb`` (project row
       ``model_dynamic``, at most 0.5 LSB in both ranges) and
       ``ideal_sfdr_db`` printed beside ``sfdr_db``
   * - R19
     - With 100 ns ramps the reference cascodes wait for the filtered VBC,
       so only the 29 kohm lift carries IREF, which drives the IREF pin to
       2.07 V while VDD is 0.87 V, and the run stops at slow_cold in the low
       range.
     - serious
     - The reference cascodes take their gate from VBCR ahead of its filter,
       and the VBN filter capacitor returns to VDD, so the supply ramp
       precharges VBN and IREF is not left to charge it through the lift
       (design note IREF compliance at power-up).
     - power-up bench in CI with 100 ns ramps and IREF from a PMOS mirror,
       project rows ``powerup`` (within 20 us) and ``iref_compliance`` (IREF
       pin at least 0.25 V below VDD from 200 ns after the ramp), both ranges
       at every corner; the unrepaired bias's run, which fails
       ``iref_compliance``, is recorded in its design note
   * - R20
     - Headroom falls to -5.9 mV at ss, 1.08 V, 85 C in the high range with
       IREF 20 % high, and the datasheet gave no IREF range.
     - serious
     - IREF is specified from 50 to 75 uA. The cascode bias diode XMB is
       widened from 1.15 to 1.25 um, which balances the cascode's margin at
       ss, 1.08 V, 85 C and 75 uA against the source's at slow_cold and 50 uA
       (design note Headroom over the IREF range).
     - headroom bench at 0.8, 1.0 and 1.2 times IREF, project rows
       ``headroom`` and ``headroom_hot``
   * - R21
     - The datasheet's min and max came from the three CI corners, while the
       crossing runs and the mismatch sweep read worse.
     - serious
     - Every min and max in the datasheet and the README is taken over every
       CI corner, crossing corner and mismatch sample that was run, and names
       its run.
     - datasheet tables, each limit with its run
   * - R22
     - The range ratio sat 1 % low at ff, 1.08 V, 85 C without mismatch and
       3.4 sigma from its limit at slow_cold.
     - minor
     - A trim finger of about a fifth of a unit finger joins the low-range
       diode, because the offset is systematic: the unit drains ride on the
       switches' common nodes, the reference drains on the IREF pin (design
       note Range ratio below 4 without mismatch).
     - fullscale bench without mismatch at the three corners and at ff,
       1.08 V, 85 C (crossing run); the 100-sample sweep at slow_cold and
       fast_hot on the drawn bias, 3.968 to 4.058 (verification document,
       Mismatch sweep)
   * - R23
     - VDD and VDDD were never apart, and the glitch reads 0.748 pV s at VDD
       1.08 V with VDDD 1.32 V.
     - minor
     - Two split-supply crossing corners, ss at 85 C with VDD 1.08 V and
       VDDD 1.32 V, and ff at -40 C with VDD 1.32 V and VDDD 1.08 V.
     - ``make crossing`` runs the settling, glitch and dac benches there,
       run on the drawn array, switch row and bias (verification document,
       Crossing corners); with full-swing gates the low range's dynamic
       spur missed at ``ss_hot_split`` as at typical and slow_cold, and with
       the reduced swing every row is met there (-70.96 dBc)
   * - R24
     - Power had no maximum, and the decoder's VDDD power none at all.
     - minor
     - The power bench also runs at fast_hot, where the supply power is
       largest. The decoder's VDDD power comes from the flow's power report
       with random codes, and the datasheet gives it.
     - project rows ``power_high_fast_hot`` and ``power_low_fast_hot``; the
       flow bench's ``power_slow_mw`` and ``power_fast_mw``
   * - R25
     - The drawn switch row lost the spectrum that the schematic row had:
       -60.3 dBc in the low range at slow_cold against -66, because each
       switching event lifts the turning pair's common node by 108 to 128 mV
       through the switches' C_gs and the row's wiring couples neighbouring
       common nodes (up to 6.6 fF).
     - serious
     - The gates swing from VDD down to a shared off level, which an
       off-switch replica sets a few hundred millivolts below VDD (block
       ``offlevel``), and the latch's output stage is two PMOS devices with
       an interlock that senses its partner's pull-up. The switch row was
       redrawn with VSS shields between the common nodes' straps (largest
       coupling 0.086 fF). With the schematic row at slow_cold the dac bench
       read -74.01 dBc in the low range and -73.17 dBc in the high range
       before the row was redrawn.
     - project row ``dynamic_spur`` on the drawn row at every CI corner and
       both ranges, the split-supply crossings of ``make crossing``, and the
       settling bench's ``delay_msb_ns`` and ``delay_fullscale_ns``; design
       notes Reduced gate swing and Dynamic spur on the drawn switch row
   * - R26
     - A low-range full-scale step overshot by up to 24 % of the step, and no
       row judged it.
     - serious
     - As R25: the reduced swing leaves little charge on the common nodes.
     - project row ``overshoot`` (settling bench, at most 10 %, both ranges,
       every corner)
   * - R28
     - CI ran over its CPU budget, and its figures came from commits before
       the row and bias were drawn.
     - minor
     - The dac bench keeps one reset period and one lead-in period, and the
       model's core sequence merges identical parallel devices and solves
       with KLU. The static benches (linearity, fullscale, noise) start their
       operating point from gmin stepping: with the off-level block their
       direct first iteration left the iref node at NaN and every point fell
       back to the transient solution, which pushed a CI past its 120
       minutes.
     - the clean-clone CI's wall time and CPU minutes in the verification
       document (CPU time); design note Operating point of the static
       benches
   * - R29
     - The datasheet's settling, power-up and carry-glitch figures were the
       full-swing circuit's (3.83 against 5.33 us).
     - serious
     - Those rows take the drawn core's runs.
     - source columns naming CI db89790 and crossing 0c5b9f4
   * - P5
     - Drawing the switch row breaks every bench that probes a switch device,
       because an extracted block is flattened and renumbered.
     - serious
     - The switch pairs are a leaf cell of their own, the switch row, which
       the core includes beside the rest of the core (bias, array, clock
       buffer and latches). The glitch, settling and model benches read gate
       lines and drain-net currents at the core's nets and the row's ports.
       The linearity and fullscale benches hold the rest of the core with the
       schematic switch pairs, each drain read through a source of its own.
     - linearity, fullscale, glitch, settling and model benches, run on the
       extracted switch row; pytest cases that the benches' switch sizes are
       the row's
   * - P6
     - The bias's circuit fault patches the netlist only, so it stops working
       once the bias is drawn.
     - minor
     - The patch changes the layout script's finger too and rebuilds the GDS.
     - planted fault ``bias_finger`` in ``signoff/huesteer.toml``, with its
       build step, on the drawn bias
   * - P7
     - With IREF from a PMOS mirror, recovery alone cannot fail the
       unrepaired bias, because the mirror clamps the pin near VDD.
     - serious
     - A compliance row on the IREF pin.
     - project row ``iref_compliance`` and the unrepaired bias's recorded run
   * - P8
     - A reduced switch drive swing could take the cascode's headroom while
       the headroom bench, driven from an ideal VDD, still passes.
     - serious
     - A reduced swing raises the low level only, and the headroom bench
       drives its switches from latch instances.
     - headroom bench
   * - P9
     - The CI budget did not close with the longer dac bench and the model's
       transistor sequence.
     - minor
     - The transistor sequence runs on the model bench's nominal runs only,
       with a 100 ps step limit, and the held codes left the dac bench, whose
       full scale is taken from the sine's own samples at 255 and 0. That
       left CI at 73.1 minutes on commit 8f038bf. KLU in the transient-only
       whole-core decks, 12 judged codes in place of 18 with the worst
       steps kept, the array's shorted dummies left out of the core
       sequence's deck, the power deck cut to its window and twelve runs at
       a time on eight cores brought it to 42.0 minutes and 270 CPU minutes
       on commit 70569b2, under the 50 planned.
     - CPU table in the verification document; design notes Matrix solver
       of the whole core, Model timing from the latch-driven core (CPU) and
       CPU time of the whole-circuit benches
   * - P10
     - The carry 15 to 16 cancels its switched widths like 127 to 128.
     - minor
     - The glitch bench takes 0 to 16 and 16 to 32, where one MSB turns and
       nothing turns off.
     - glitch bench
   * - P11
     - A 2 % match of the rails' capacitance guards almost nothing, because
       the layout's feedthrough path is gate lines crossing the opposite rail.
     - minor
     - The drawn switch row's own row is the differential charge of one MSB
       pair's gate swing, at most 1.2 times the schematic row's largest
       figure.
     - project row ``row_charge`` in ``signoff/switchrow.toml``
   * - P12
     - A gate level just below turn-on does not keep the switch off: 150 mV
       of swing leaks 1.4 % (typical) to 2.7 % (fast_hot) of a low-range
       cell.
     - serious
     - The off level is VDD minus the gate voltage at which an off-switch
       replica at 1/4000 of the switches' current density carries its share
       of a bias finger, so the swing grows with temperature and follows the
       reference current and the range.
     - project row ``off_share`` (headroom bench, at most 0.1 %, both ranges,
       three IREF values, every corner)
   * - P13
     - The latch's interlock cannot see a reduced-swing gate, and an NMOS
       pull-down to the off level has too little V_GS.
     - serious
     - The pull-down is a PMOS from the gate line to the off level, driven
       at once by a NAND of the data and a full-swing copy of the partner's
       pull-up; the pull-up lets go one skewed inverter later.
     - project rows ``cm_dip`` and ``feedthrough`` (settling bench) and the
       glitch rows at every corner
   * - P14
     - The off level's source was neither sized nor budgeted: a full-scale
       step drops 15 gate lines by 0.2 to 0.3 V within about 150 ps.
     - serious
     - About 20 pF of MOS capacitance on the off level carries the step's
       charge, and a folded-cascode loop with its dominant pole at 2 pF
       holds the average; a 2 kohm pull-up keeps its follower conducting.
     - project rows ``off_level`` (settling bench, the level's largest
       excursion, at most 25 mV) and ``off_loop`` (the loop's phase margin,
       at least 60 degrees)

Verification
============

Every transistor row is held by a plain ngspice deck in ``benches/``, run by
``signoff run signoff/huesteer.toml`` at the typical, slow_cold and fast_hot
corners. Every bench that holds the unit array simulates the capacitance-only
extraction of the drawn array (``build/layout/array.gds``), and the array's
own DRC, LVS, extraction and map run in ``signoff run signoff/array.toml``. Post steps in ``huesteer/posts.py`` turn each deck's records into
figures through ``huesteer/measure.py``. Every simulation runs with
method=gear, reltol=1e-4 and rshunt=1e10, and reads currents through zero-volt
sources or switch drain currents.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - circuit
     - what it does
     - figures
   * - linearity
     - core with the clock held low
     - sweeps the loads' return voltage with the code at 255 and at 0, records
       all 40 switch currents, and composes the 256 codes from them
     - ``dnl_lsb``, ``inl_lsb``, ``lsb_ua`` (one output's LSB) and
       ``diff_lsb_ua`` (the differential step of a code, twice that)
   * - fullscale
     - core with the clock held low
     - operating points at codes 255 and 0 in both ranges
     - ``ifs_high_ma``, ``ifs_low_ma``, ``ratio``
   * - settling
     - core, 200 MHz clock, lines from kit buffers, 50 ohm and 2 pF on each
       output, both ranges
     - full-scale steps up and down, msb1 on and off alone, then four
       periods of codes 0 and 255 in turn; timed from the falling CLK edge at
       the pin, each change read from the code that the deck records
     - ``settle_ns``, ``cm_dip_mv`` and ``cm_rise_mv`` over all 20 common
       nodes, ``feedthrough_pct`` (the wrong-way peak over the full-scale
       step) and ``overshoot_pct`` (the peak beyond the final value over the
       step), each the larger of the two steps; ``delay_fullscale_ns`` and
       ``delay_msb_ns``, the delay of an ideal step that leaves the same area
       from the edge to the end of the code's window; ``off_level_mv``, the
       largest excursion of the switches' off level from its mean over the
       period before the step up, in the full-scale windows, and
       ``off_shift_mv``, its mean over the last two toggling periods against
       the same idle mean
   * - headroom
     - bias with one schematic cell of 16, 4 and 1 LSB, each on its switch
       and driven by a transparent latch of its weight, code 255, on-side
       output at VDD less 255 I_LSB through 50 ohm, IREF at 0.8, 1.0 and 1.2
       times 62.5 uA
     - operating point, then the supply and both outputs 50 mV higher
     - ``headroom_mv`` (lowest vds - vdsat of any source or cascode),
       ``off_share_pct`` (the largest share of a cell's current through its
       off switch, read at the switch drains), ``supply_pct_per_v`` (the
       cells' current against VDD)
   * - map
     - the drawn array's GDS and its extracted netlist
     - reads every slot's drain net and driving fingers through KLayout's
       netlist extraction and compares them with the floorplan
     - ``map_differences``
   * - noise
     - core, clock low, noiseless loads
     - operating point and .noise of the differential output at code 128,
       then again at code 255, where the bias noise is not cancelled; an
       estimate for a clocked circuit
     - at code 128 ``noise_100k_pa``, ``noise_1meg_pa``, ``noise_10meg_pa``
       and ``dc_diff_lsb``, at code 255 ``noise255_100k_pa``,
       ``noise255_1meg_pa``, ``noise255_10meg_pa`` and ``dc255_diff_lsb``
   * - recovery
     - core, clock low, code 255
     - supply ramp at 0, RANGE from high to low at 50 us, record to 100 us
       with steps of at most 100 ns; the final value of each window is an
       operating point at its range and code
     - ``recovery_us`` for each window, and each window's last value against
       its operating point (``recovery_power_up_end_lsb``,
       ``recovery_range_change_end_lsb``)
   * - power
     - whole circuit with the decoder in Icarus
     - codes 0 and 255 alternating at 200 MS/s, VDD power over 8 periods
     - ``power_mw``
   * - dac
     - whole circuit with the decoder in Icarus, 2 pF on each output
     - a 64-sample coherent sine of 7 cycles after two lead-in samples, D
       launched after the falling CLK edge; the static figures take each
       code at the end of its period, full scale from the sine's one sample
       at 255 and one at 0; the period averages are fitted against the code
       and the previous code (gain, one-period delay share, offset) and the
       residual's largest bin but DC is taken against the tone
     - ``fullscale_error_pct``, ``diff_fullscale_error_pct``, ``error_lsb``,
       ``dynamic_spur_dbc`` with its bin and the delay share
   * - glitch
     - core, 200 MHz clock, lines from kit buffers, 50 ohm and 2 pF on each
       output, both ranges
     - codes 127, 128, 127, 63, 64, 63, 0, 16, 32, one a period, read from
       the record; each transition's net area of the differential output
       against an ideal step at the instant the turning MSB pair's gate
       lines cross, and for the 16-code carries against that step through
       the load's pole
     - ``glitch_pvs`` (the largest of the four 1-code carries), ``carry_pvs``
       (the larger of 0 to 16 and 16 to 32), each transition's signed area,
       ``glitch_peak_mv``, ``skew_ps`` (the spread of the gate crossings of
       the cells that turn at one edge)
   * - model
     - bias, extracted array and the 20 switches, gates driven from the
       bench through 1 kohm; in the nominal run also the latch-driven core
       (clock buffer, latches, switches on the extracted array) with a sense
       source on each cell's drain net; then the real-number model in Icarus
     - in one ngspice session: each cell's current against the output
       voltage at codes 255 and 0 in both ranges, all 256 codes in DC into
       50 ohm (half codes between them, which Newton needs), and in the
       nominal run a 19-code sequence through the latch-driven core in both
       ranges (the drawn array's 360 shorted dummies left out, as LVS does),
       whose first 7 codes give each group's delay, time constant and
       feedthrough charge and whose last 12 (full-scale steps, the major
       carries, the steps out of and into mid-scale of a sine at fs / 8) are
       compared with the model; then the
       model's DC sweeps with 1% gradients every 15 degrees, a 1% bowl on
       the drawn map and on the row-by-row baseline, and a 1024-sample sine
       of 127 periods in time
     - ``gradient_inl_lsb``, ``bowl_ratio``, ``fullscale_error_pct``,
       ``inl_error_lsb``, ``sfdr_db`` with ``sfdr_spur_bin`` and
       ``ideal_sfdr_db`` (an ideal 8-bit quantizer on the same record),
       ``model_dynamic_lsb`` (the largest difference of period-averaged
       outputs from the transistors, in LSB of the range, nominal runs), the
       fitted timing, and the transistors' and the model's INL in each range
   * - powerup
     - core, CLK low, code 255, IREF from a PMOS mirror on VDD
     - VDD, VDDD and the mirror's input ramped in 100 ns, every node from
       0 V, record to 25 us; the final value is an operating point
     - ``powerup_us`` (from the start of the ramp to the last exit from
       0.5 LSB of the final full scale), ``iref_margin_v`` (lowest VDD minus
       the IREF pin from 300 ns), ``powerup_end_lsb``
   * - decoder
     - decoder RTL into the real-number model, in Icarus
     - all 256 codes in a fixed-seed order against a reference model line by
       line, the model's output currents after every code and after every
       reset, and a reset test; an unknown line or output current counts
     - ``failures``, ``unknown_outputs``
   * - flow
     - decoder through the stock OpenROAD flow
     - slow and fast library corners with a 5% derate
     - ``violations``, ``slack_slow_ns``, ``slack_fast_ns``

Real-number model
-----------------

``model/analog.sv`` models the analog core and ``model/huesteer_model.sv``
puts the decoder's RTL in front of it. Each of the 20 cells is the sum of its
units, each unit weighted by its share of the cell's driving fingers and by
its own relative error (a gradient, a bowl or a mismatch draw). The unit-to-
source map is read from the drawn GDS by ``layout/read_map.py`` in every model
run, so rows 6 and 7 judge the array as drawn. A cell sinks
``a + g (v - VDD)`` from the output it is steered to and leaks
``a' + g' (v - VDD)`` into the other, each line fitted to that cell's own
transistor sweep over the output range of its range, so its output
conductance and the mismatch of its two switches stay in. Each output node
obeys ``C dv/dt = (VDD - v) / 50 ohm - i(v)``, with C the 2 pF load and the
rail's own capacitance. A cell moves after its own delay with its own time
constant and puts a feedthrough charge into the output it moves to, released
with the same time constant. In each range the delay, time constant and
charge of each group of cells (MSB, ISB, binary) and the output pole are
fitted to the calibration steps of the latch-driven core, on their shape and
on each step's period area, and each cell's delay is shifted by its own gate
crossing. Because the fit cannot tell a cell's time constant from the load
pole, the capacitance it prints is a fit value. The latches are transparent
while CLK is low, as in the core. Between
changes the model steps in 20 ps while a cell moves and then in doubling
steps until the outputs land on their settled values, which the DC sweeps
use directly. An unknown line makes the output currents NaN, which the
benches count as unknown outputs.

The model's static figures are its DC sweeps: its INL from a gradient or a
bowl is the largest change of its INL that the gradient or the bowl causes,
with the same cells and the same sample. The SFDR is taken on the period
averages of the differential load voltage, which keep the settling and the
feedthrough that an end-of-period sample would miss. An ideal 8-bit
quantizer reads 65.77 dB on the same record, so the SFDR row judges
quantization more than the circuit; the circuit's own spurs are judged on
transistors by the dac bench's ``dynamic_spur_dbc`` and the model's timing
by ``model_dynamic_lsb``. Mismatch runs of the model bench (SIGNOFF_SEED
set) judge only the DC agreement and leave out the core sequence and the
sine, so their cells carry no timing.

Long runs
~~~~~~~~~

``make longrun`` runs the model bench once without mismatch at each corner for
the cells, the unit bench ``benches/unitmatch.sp`` (16 schematic units on the
bias, drains at 0.55 V) with 30 fixed-seed mismatch samples in both ranges for
the unit's sigma, and then ``python3 -m huesteer.longrun``, which draws every
unit's relative error from that sigma (scaled by the root of 4 over its
driving fingers) over 200 fixed seeds and runs the model's DC sweep for each.
The unit's sigma is pooled over the samples, each sample's units taken against
their own mean so that the bias's own shift, a gain error, drops out. A seed
passes when its largest INL is at most 1.0 LSB and its largest DNL at most 0.7
LSB in both ranges.

``make longrun`` ran again on commit 3578f81, with the array, switch row and
bias extracted in the model bench's runs, in 34.5 minutes and 37 CPU minutes
beside other runs. Every one of the 200 seeds meets both limits in both
ranges at every corner (yield 100 %). The largest INL of any seed is 0.559
LSB and the largest DNL 0.352 LSB, both at slow_cold in the low range, with
a unit sigma of 0.870 % there. The table below is the earlier run.

``make longrun`` ran on commit 378beb0 with the extracted array in 14.0
minutes and 18 CPU minutes. Every one of the 200 seeds meets both limits in
both ranges at every corner. The INL and DNL columns are the mean plus three
sigma of each seed's largest value, and the largest value of any seed.

.. list-table::
   :header-rows: 1

   * - corner
     - range
     - unit sigma
     - INL, mean + 3 sigma
     - INL, largest
     - DNL, mean + 3 sigma
     - DNL, largest
     - yield, both ranges
   * - typical
     - high
     - 0.446 %
     - 0.252 LSB
     - 0.287 LSB
     - 0.167 LSB
     - 0.181 LSB
     - 100 %
   * - typical
     - low
     - 0.762 %
     - 0.430 LSB
     - 0.489 LSB
     - 0.285 LSB
     - 0.308 LSB
     - 100 %
   * - slow_cold
     - high
     - 0.534 %
     - 0.301 LSB
     - 0.343 LSB
     - 0.200 LSB
     - 0.216 LSB
     - 100 %
   * - slow_cold
     - low
     - 0.917 %
     - 0.517 LSB
     - 0.589 LSB
     - 0.343 LSB
     - 0.371 LSB
     - 100 %
   * - fast_hot
     - high
     - 0.383 %
     - 0.216 LSB
     - 0.246 LSB
     - 0.144 LSB
     - 0.155 LSB
     - 100 %
   * - fast_hot
     - low
     - 0.648 %
     - 0.365 LSB
     - 0.416 LSB
     - 0.243 LSB
     - 0.262 LSB
     - 100 %

The transistor sweep of 30 samples (below) gives a low-range INL at
slow_cold of mean 0.264 and sigma 0.090 LSB, so a mean plus three sigma of
0.534 LSB, close to the model's 0.517 LSB.

Power-up
--------

The power-up bench runs in CI at every corner in both ranges (rows
``powerup`` and ``iref_compliance``). Its IREF comes from a PMOS mirror on
VDD, which cannot lift the pin above VDD, so a bias that takes no current
during the ramp shows as a pin held near VDD rather than as a slow recovery.
The same bench was run once on the bias of commit e07a7ab, whose reference
cascodes took their gate behind the VBC filter, from a copy of the tree with
only that bias in place (run ``build/work/bias/unrepaired``). It misses
``iref_compliance`` at slow_cold in the high range and meets ``powerup``
everywhere.

.. list-table::
   :header-rows: 1

   * - corner
     - range
     - recovery, bias of e07a7ab (us)
     - VDD minus IREF from 300 ns, bias of e07a7ab (V)
     - recovery, 8f038bf (us)
     - VDD minus IREF from 300 ns, 8f038bf (V)
   * - typical
     - high
     - 4.07
     - 0.349
     - 3.32
     - 0.446
   * - typical
     - low
     - 3.30
     - 0.534
     - 3.20
     - 0.641
   * - slow_cold
     - high
     - 4.66
     - 0.094
     - 3.83
     - 0.281
   * - slow_cold
     - low
     - 3.76
     - 0.346
     - 3.56
     - 0.444
   * - fast_hot
     - high
     - 3.67
     - 0.487
     - 3.04
     - 0.613
   * - fast_hot
     - low
     - 2.94
     - 0.746
     - 2.90
     - 0.840

An earlier bench ramped VDD, VDDD and IREF in 1 us with CLK high and RST_N
low and let CLK fall at 10 us (``make powerup`` on commit 5df1860). The
latches powered up holding four different codes (0, 127, 128 and 255 over the
corners and ranges), and every run reached code 128 within 1.72 ns of the
first falling edge. That bench was replaced by the one above and was not run
on the changed latches and bias.

Reduced gate swing on the drawn core
------------------------------------

The clean-clone CI of commit f491131 ran every row with the array, the
shielded switch row and the bias extracted, and the latches, off-level block
and clock buffer schematic. The rows that the reduced gate swing changed or
added read, over the three CI corners and both ranges (the headroom rows
also at 0.8, 1.0 and 1.2 times IREF):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - range of values
   * - ``dynamic_spur``
     - at most -66 dBc
     - -71.73 dBc (fast_hot, low)
     - -73.98 to -71.73 dBc
   * - ``overshoot``
     - at most 10 %
     - 0.027 % (fast_hot, low)
     - 0.0002 to 0.027 %
   * - ``off_share``
     - at most 0.1 %
     - 0.049 % (fast_hot, low, 0.8 IREF)
     - 0.028 to 0.049 %
   * - ``off_level``
     - at most 25 mV
     - 19.95 mV (fast_hot, high)
     - 12.65 to 19.95 mV
   * - ``off_loop``
     - at least 60 degrees
     - 86.0 degrees (slow_cold, low)
     - 86.0 to 87.2 degrees
   * - ``cm_dip``
     - at most 50 mV
     - 9.67 mV (fast_hot, low)
     - 4.99 to 9.67 mV
   * - ``feedthrough``
     - at most 25 %
     - 0.084 % (slow_cold, low)
     - 0.015 to 0.084 %
   * - ``glitch`` / ``glitch_carry``
     - at most 1 pV s
     - 0.312 / 0.588 pV s (typical / slow_cold, high)
     - 0.048 to 0.312 / 0.0068 to 0.588 pV s
   * - ``headroom`` / ``headroom_hot``
     - at least 0 mV
     - 6.44 / 6.60 mV (slow_cold)
     - 6.44 to 161.4 / 6.60 to 80.1 mV
   * - ``diff_fullscale``
     - at most 2 %
     - 0.624 % (typical, low)
     - 0.322 to 0.624 %
   * - ``noise_dc255``
     - 242.25 to 267.75 LSB
     - 252.12 LSB (slow_cold, low)
     - 252.12 to 255.07 LSB

The settling bench of the same run gives the off level's shift under full
toggling as 15.1 to 21.4 mV, the common node's rise as 17.8 to 32.7 mV, and
the one-MSB and full-scale delays of the period average within 7.5 to 12.0 ps of
each other at every corner and range. The switch-drive fault, planted on this
drive and row, was caught by ``feedthrough``.

The clean-clone CI of commit db89790 (24 December), whose circuits and
benches are those of f491131, ended in SIGNOFF PASS on every configuration
in 59.4 minutes of wall time and 389 CPU minutes, and read every figure of
the table above to its printed digits. Its settling, glitch and power-up
benches read, with the settling time the later of the two full-scale steps:

.. list-table::
   :header-rows: 1

   * - corner
     - range
     - settling (ns)
     - glitch, major carries (pV s)
     - glitch, 0 to 16 and 16 to 32 (pV s)
     - power-up, IREF from a PMOS mirror (us)
     - VDD minus IREF from 200 ns after the ramp (V)
   * - typical
     - high
     - 1.394
     - 0.312
     - 0.423
     - 3.46
     - 0.440
   * - typical
     - low
     - 1.138
     - 0.063
     - 0.015
     - 5.29
     - 0.641
   * - slow_cold
     - high
     - 1.681
     - 0.266
     - 0.588
     - 3.99
     - 0.276
   * - slow_cold
     - low
     - 1.483
     - 0.048
     - 0.070
     - 5.12
     - 0.443
   * - fast_hot
     - high
     - 1.248
     - 0.306
     - 0.364
     - 3.18
     - 0.607
   * - fast_hot
     - low
     - 1.006
     - 0.065
     - 0.0068
     - 5.33
     - 0.840

The recovery bench, with the ideal IREF, read 3.27, 3.58 and 3.08 us after
power-up and 3.47, 3.84 and 3.20 us after RANGE changed from 1 to 0, at
typical, slow_cold and fast_hot.

CPU time
--------

The clean-clone CI of commit f491131 (``.ci/run`` in a fresh clone, empty
HOME, CI=true, eight cores, 24 December) took 58.1 minutes of wall time and
387 CPU minutes (``/usr/bin/time -v``: 23113 s user, 112 s system), with
the array, the shielded switch row and the bias extracted and the gates on
the reduced swing. Every configuration ended in SIGNOFF PASS with its
planted faults caught. The package installs, builds and pytest took 1.6
minutes, ``signoff/array.toml`` and ``signoff/bias.toml`` 1.4 minutes together,
``signoff/huesteer.toml`` 39.2 minutes of spec check and 14.9 of planted
faults, and ``signoff/switchrow.toml`` 1.0 minute. Twelve runs shared the
eight cores, so a run's wall time below is up to 1.5 times its CPU time.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - one run, wall
     - all runs, wall
   * - linearity
     - 60
     - 12 to 34 s
     - 20.7 min
   * - fullscale
     - 30
     - 19 to 55 s
     - 18.1 min
   * - settling (four toggling periods)
     - 6
     - 542 to 744 s
     - 60.9 min
   * - noise
     - 6
     - 29 to 51 s
     - 4.0 min
   * - recovery
     - 3
     - 106 to 125 s
     - 5.8 min
   * - headroom, three IREF values and the hot corner
     - 24
     - 3 to 22 s
     - 4.0 min
   * - off-level loop
     - 6
     - 1 to 3 s
     - 0.2 min
   * - power, typical and fast_hot
     - 4
     - 414 to 494 s
     - 29.7 min
   * - dac, 64-sample sine
     - 6
     - 1533 to 1659 s
     - 161.3 min
   * - glitch
     - 6
     - 321 to 357 s
     - 34.5 min
   * - powerup
     - 6
     - 51 to 63 s
     - 5.5 min
   * - model (3 nominal with the core sequence, 9 mismatch)
     - 12
     - 141 to 1012 s
     - 75.0 min
   * - decoder and flow
     - 2
     - 5 s and 133 s
     - 2.3 min
   * - planted faults of huesteer.toml
     - 4
     - 4 s to 14.9 min
     - 14.9 min wall

Among the faults, the switch-drive fault reruns the settling bench at the
three corners in both ranges and ends last (14.9 minutes); the floorplan
fault's three model runs end at 11.3 minutes and the bias fault's
fullscale runs at 4.5. The dac runs start about ten minutes into the spec
check, after the first runs of the benches listed before them, and set its
end.

Before the static benches started their operating point from gmin stepping
(design note Operating point of the static benches), a CI of the same
circuit did not finish within its 120 minutes; in a whole sign-off run on 23
December a linearity run took 260 to 1089 s.

Earlier, the times below are the wall times of each simulation in two clean-clone CI
runs (``.ci/run``, empty HOME, eight cores). Each simulation runs on one
thread. On commit 70569b2 ``make signoff`` ran twelve simulations at a time,
so a run's wall time is longer than its CPU time, by up to half; that CI
took 42.0 minutes and 270 CPU minutes (``time -v``): the builds and the
pytest cases about 2 minutes, ``signoff/array.toml`` about 25 s, and for
``signoff/huesteer.toml`` 28.6 minutes of spec check and 11.9 minutes of
planted faults. On commit 899d447, whose benches differ only in the power
deck's length and which ran eight simulations at a time, a run's wall time
is close to its CPU time; that CI took 51.7 minutes and 307 CPU minutes
(32.5 minutes of spec check, 16.8 of faults). Both ended in SIGNOFF PASS for
both configurations.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - one run, 70569b2
     - all runs, 70569b2
     - one run, 899d447
     - all runs, 899d447
   * - linearity
     - 60
     - 18 to 45 s
     - 30.5 min
     - 17 to 39 s
     - 27.3 min
   * - fullscale
     - 30
     - 18 to 48 s
     - 15.9 min
     - 17 to 43 s
     - 14.5 min
   * - settling
     - 6
     - 155 to 200 s
     - 18.0 min
     - 123 to 171 s
     - 14.3 min
   * - noise
     - 6
     - 28 to 53 s
     - 3.7 min
     - 20 to 37 s
     - 2.8 min
   * - recovery
     - 3
     - 82 to 98 s
     - 4.5 min
     - 43 to 59 s
     - 2.6 min
   * - headroom, three IREF values
     - 24
     - 1 to 5 s
     - 0.9 min
     - 1 to 2 s
     - 0.6 min
   * - power, typical and fast_hot
     - 4
     - 278 to 303 s
     - 19.4 min
     - 257 to 344 s
     - 20.0 min
   * - dac, 64-sample sine
     - 6
     - 1092 to 1225 s
     - 116.7 min
     - 902 to 1039 s
     - 97.9 min
   * - glitch
     - 6
     - 258 to 284 s
     - 27.0 min
     - 166 to 197 s
     - 18.1 min
   * - powerup
     - 6
     - 30 to 54 s
     - 3.7 min
     - 19 to 26 s
     - 2.3 min
   * - model (3 nominal with the core sequence, 9 mismatch)
     - 12
     - 100 to 890 s
     - 63.0 min
     - 80 to 748 s
     - 54.1 min
   * - decoder and flow
     - 2
     - 4 s and 130 s
     - 2.3 min
     - 3 s and 86 s
     - 1.5 min
   * - planted faults of huesteer.toml
     - 4
     -
     - 11.9 min wall
     -
     - 16.8 min wall

The floorplan fault reruns the model bench at the three corners and sets the
end of the faults: with three cores it ran them side by side in 708, 706 and
621 s, where with two it took 549 + 458 s in two rounds. Before the
KLU solver the glitch run at fast_hot in the low range took 1398 s against
187 to 203 s at the other corners, and the clean-clone CI on commit 8f038bf
took 73.1 minutes and 308 CPU minutes (design note Matrix solver of the
whole core). The clean-clone CI on commit 55a6fb3, before the switch drive,
the model's core sequence and the power-up bench, took 24.4 minutes and 151
CPU minutes.

Crossing corners
----------------

With the reduced gate swing and the shielded row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossing`` ran on commit 0c5b9f4 (24 December; its circuits and
benches are those of f491131), with the array, the shielded switch row and
the bias extracted. Figures are low range / high range where the bench runs
both; the headroom's least value and the off share's largest are taken over
0.8, 1.0 and 1.2 times IREF.

.. list-table::
   :header-rows: 1

   * - corner
     - headroom at 62.5 uA (mV)
     - headroom, least over 50 to 75 uA (mV)
     - off switches' share, most over 50 to 75 uA (%)
     - settling (ns)
     - deepest common-node dip (mV)
     - common-node rise (mV)
     - overshoot (%)
     - off-level excursion (mV)
     - one-MSB minus full-scale delay (ps)
     - noise at 100 kHz, code 255, high / low (pA/rtHz)
     - recovery after power-up / RANGE change (us)
     - range ratio
   * - ``ss_1v08_hot`` (ss, 1.08 V, 85 C, passives wcs)
     - 68.0 / 36.4
     - 54.3 / 6.60
     - 0.036 / 0.036
     - 1.69 / 1.67
     - 9.57 / 6.34
     - 26.1 / 33.5
     - 0.534 / 0.0003
     - 17.5 / 19.0
     - 12 / 10
     - 240 / 103
     - 3.94 / 3.88
     - 4.005
   * - ``ff_1v08_hot`` (ff, 1.08 V, 85 C, passives bcs)
     - 97.2 / 92.3
     - 83.5 / 50.8
     - 0.044 / 0.031
     - 1.00 / 1.38
     - 10.4 / 8.00
     - 30.0 / 33.1
     - 0.157 / 0.0003
     - 17.5 / 19.4
     - 13 / 11
     - 234 / 98
     - 3.33 / 3.21
     - 3.995
   * - ``ss_cold_bcs`` (ss, 1.08 V, -40 C, passives bcs)
     - 16.0 / 26.2
     - 6.45 / 16.1
     - 0.038 / 0.029
     - 1.47 / 1.68
     - 7.34 / 4.99
     - 17.8 / 27.3
     - 0.014 / 0.0003
     - 12.2 / 13.7
     - 8 / 8
     - 263 / 110
     - 3.07 / 3.04
     - 4.015
   * - ``ff_cold_wcs`` (ff, 1.32 V, -40 C, passives wcs)
     - 57.1 / 72.3
     - 46.9 / 60.1
     - 0.049 / 0.039
     - 1.12 / 1.24
     - 7.85 / 6.82
     - 20.8 / 25.1
     - 0.006 / 0.0007
     - 14.3 / 15.7
     - 10 / 8
     - 289 / 123
     - 2.54 / 3.93
     - 4.015
   * - ``tt_wcs`` (tt, 1.2 V, 25 C, passives wcs)
     - 65.5 / 82.9
     - 53.4 / 69.2
     - 0.040 / 0.030
     - 1.12 / 1.39
     - 9.43 / 7.42
     - 24.2 / 29.1
     - 0.018 / 0.0002
     - 16.0 / 17.7
     - 11 / 9
     - 265 / 112
     - 3.45 / 3.88
     - 4.013
   * - ``tt_bcs`` (tt, 1.2 V, 25 C, passives bcs)
     - 65.5 / 83.0
     - 53.5 / 69.2
     - 0.040 / 0.030
     - 1.12 / 1.39
     - 9.47 / 7.44
     - 24.2 / 29.1
     - 0.023 / 0.0001
     - 15.5 / 17.1
     - 11 / 9
     - 250 / 105
     - 3.05 / 3.08
     - 4.012

Every row is met at every crossing corner except the stretch row
``noise_fullscale`` (up to 289 pA/rtHz at ``ff_cold_wcs``, high range), as at
the CI corners. The overshoot is largest at ``ss_1v08_hot`` in the low range,
0.53 % against 0.027 % at most at the CI corners, still far under the 10 % of
its row. Linearity without mismatch stays under 0.0005 LSB, noise at code 128
reads 19.2 to 20.3 pA/rtHz in the high range, and the off level shifts by
13.7 to 21.4 mV under full toggling. The range ratio with 30 fixed-seed
mismatch samples at ``ff_1v08_hot`` reads 3.9693 to 4.0169, sigma 0.0105.

With VDD and VDDD apart, the same ``make crossing`` ran ``signoff sim
build/crossing/huesteer.toml settling glitch dac --corner
ss_hot_split,ff_cold_split --samples 0 --at high_range=0,1`` and read, low
range / high range:

.. list-table::
   :header-rows: 1

   * - corner
     - settling (ns)
     - deepest common-node dip (mV)
     - overshoot (%)
     - off-level excursion (mV)
     - glitch, major carries (pV s)
     - glitch, 0 to 16 and 16 to 32 (pV s)
     - gate skew (ps)
     - dynamic spur (dBc)
     - full-scale error (%)
   * - ``ss_hot_split`` (ss, 85 C, VDD 1.08 V, VDDD 1.32 V)
     - 1.69 / 1.67
     - 9.59 / 6.34
     - 0.535 / 0.0003
     - 17.5 / 19.0
     - 0.070 / 0.367
     - 0.015 / 0.475
     - 21.4 / 20.3
     - -70.96 / -71.38
     - 0.606 / 0.551
   * - ``ff_cold_split`` (ff, -40 C, VDD 1.32 V, VDDD 1.08 V)
     - 1.13 / 1.24
     - 7.86 / 6.84
     - 0.010 / 0.0006
     - 13.8 / 15.2
     - 0.055 / 0.275
     - 0.036 / 0.437
     - 25.3 / 24.8
     - -74.34 / -76.02
     - 0.332 / 0.039

Every row is met at both split corners; the low range's dynamic spur, which
missed at ``ss_hot_split`` with full-swing gates (-61.4 dBc), reads -70.96
dBc. The gate skew is 20 to 25 ps at both split corners, against 9 ps at
``ff_cold_split`` with full-swing gates; no row judges it. The whole ``make
crossing`` took 53.7 minutes of wall time and 261 CPU minutes, six runs at a
time, beside a clean-clone ``make sim``.

On the drawn circuit, full-swing gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The crossing corners were run again with the array, the switch row and the
bias extracted, on commit 3578f81 (the headroom runs on 0793b6e, whose bench
no longer needs the bias's schematic). The commands were ``signoff sim
build/crossing/huesteer.toml headroom linearity noise --corner C --samples 0
--at high_range=0,1``, ``signoff sim build/crossing/huesteer.toml settling``
with the same options, ``signoff sim build/crossing/huesteer.toml fullscale
recovery --corner C --samples 0`` and ``signoff sim
build/crossing/huesteer.toml fullscale --corner ff_1v08_hot --samples 30``,
for the six corners below, which is what ``make crossing`` runs. Figures are
low range / high range where the bench runs both, and the headroom's least
value is taken over 0.8, 1.0 and 1.2 times IREF.

.. list-table::
   :header-rows: 1

   * - corner
     - headroom at 62.5 uA (mV)
     - headroom, least over 50 to 75 uA (mV)
     - supply sensitivity (%/V)
     - settling (ns)
     - deepest common-node dip (mV)
     - wrong-way peak (%)
     - noise at 100 kHz, code 128, high (pA/rtHz)
     - noise at 100 kHz, code 255, high / low (pA/rtHz)
     - recovery (us)
     - range ratio
   * - ``ss_1v08_hot`` (ss, 1.08 V, 85 C, passives wcs)
     - 68.0 / 36.4
     - 54.3 / 6.57
     - 0.43 / 1.89
     - 1.90 / 1.48
     - 29.8 / 23.8
     - 1.43 / 0.51
     - 19.4
     - 241 / 103
     - 3.78
     - 4.004
   * - ``ff_1v08_hot`` (ff, 1.08 V, 85 C, passives bcs)
     - 97.2 / 92.2
     - 83.5 / 50.8
     - 1.40 / 1.44
     - 1.61 / 1.14
     - 27.1 / 25.6
     - 1.08 / 0.36
     - 19.2
     - 235 / 98.5
     - 3.19
     - 3.994
   * - ``ss_cold_bcs`` (ss, 1.08 V, -40 C, passives bcs)
     - 16.0 / 26.2
     - 6.45 / 16.1
     - -0.02 / 2.04
     - 1.79 / 1.42
     - 29.6 / 23.0
     - 1.90 / 0.71
     - 20.3
     - 263 / 110
     - 2.96
     - 4.014
   * - ``ff_cold_wcs`` (ff, 1.32 V, -40 C, passives wcs)
     - 57.1 / 72.3
     - 46.9 / 60.1
     - 1.19 / 1.14
     - 1.30 / 0.69
     - 26.4 / 34.9
     - 1.39 / 0.43
     - 20.1
     - 290 / 123
     - 3.85
     - 4.015
   * - ``tt_wcs`` (tt, 1.2 V, 25 C, passives wcs)
     - 65.5 / 82.9
     - 53.4 / 69.2
     - 1.05 / 1.37
     - 1.53 / 1.05
     - 29.3 / 31.6
     - 1.34 / 0.47
     - 19.9
     - 266 / 113
     - 3.79
     - 4.012
   * - ``tt_bcs`` (tt, 1.2 V, 25 C, passives bcs)
     - 65.5 / 83.0
     - 53.5 / 69.2
     - 1.23 / 1.35
     - 1.53 / 1.05
     - 29.4 / 31.6
     - 1.34 / 0.47
     - 19.9
     - 251 / 105
     - 3.00
     - 4.012

Every row is met at every crossing corner except the stretch row
``noise_fullscale``, as at the CI corners. Linearity without mismatch stays
under 0.001 LSB. The range ratio with 30 fixed-seed mismatch samples at
``ff_1v08_hot`` reads 3.9684 to 4.016, sigma 0.0105. Split supplies follow.

With VDD and VDDD apart, ``signoff sim build/crossing/huesteer.toml dac
settling glitch --corner ss_hot_split,ff_cold_split --samples 0 --at
high_range=0,1`` on commit 3578f81 read, low range / high range:

.. list-table::
   :header-rows: 1

   * - corner
     - settling (ns)
     - deepest common-node dip (mV)
     - wrong-way peak (%)
     - glitch, major carries (pV s)
     - glitch, 0 to 16 and 16 to 32 (pV s)
     - gate skew (ps)
     - dynamic spur (dBc)
     - full-scale error (%)
   * - ``ss_hot_split`` (ss, 85 C, VDD 1.08 V, VDDD 1.32 V)
     - 1.90 / 1.48
     - 29.8 / 23.8
     - 1.43 / 0.52
     - 0.057 / 0.188
     - 0.313 / 0.106
     - 25.0 / 25.8
     - -61.4 / -66.8
     - 0.671 / 0.562
   * - ``ff_cold_split`` (ff, -40 C, VDD 1.32 V, VDDD 1.08 V)
     - 1.30 / 0.71
     - 26.3 / 34.7
     - 1.39 / 0.44
     - 0.040 / 0.105
     - 0.312 / 0.092
     - 9.0 / 8.9
     - -66.1 / -67.9
     - 0.380 / 0.045

The low range's dynamic spur misses -66 dBc at ``ss_hot_split``, as it does
at typical and slow_cold (``signoff/pending``, design note Dynamic spur on the
drawn switch row), and meets it by 0.1 dB at ``ff_cold_split``. Every other
row is met. The gate skew of 25 ps at ``ss_hot_split`` is the 1 LSB cell's,
whose latch trim was set at typical.

Before the switch drive and bias changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Outside CI, each block's shortest bench ran once without mismatch at the
crossing corners of ``signoff/crossing/corners.toml``, appended to a copy of
``signoff/huesteer.toml``, on commit 6823427 with the extracted array. The
commands were ``signoff sim build/crossing/huesteer.toml headroom linearity
--corner C --samples 0 --at high_range=0,1``, the same for ``settling noise``,
and ``signoff sim build/crossing/huesteer.toml fullscale`` and ``recovery``
with ``--samples 0``, for the six corners below. ``make crossing`` runs the
same set. The headroom and linearity runs were made again after the latch
change, because they had first run on a tree whose latch was being edited.
Figures are given as low range / high range where the bench runs both.

.. list-table::
   :header-rows: 1

   * - corner
     - headroom (mV)
     - supply sensitivity (%/V)
     - settling (ns)
     - deepest common-node dip (mV)
     - noise at 100 kHz, code 128, high (pA/rtHz)
     - noise at 100 kHz, code 255, high / low (pA/rtHz)
     - recovery (us)
     - range ratio
   * - ``ss_1v08_hot`` (ss, 1.08 V, 85 C, passives wcs)
     - 83 / 21.7
     - -1.4 / 0.28
     - 1.9 / 1.53
     - 25.4
     - 19.4
     - 242 / 104
     - 4.25
     - 3.969
   * - ``ff_1v08_hot`` (ff, 1.08 V, 85 C, passives bcs)
     - 111 / 73.6
     - -0.12 / 0.24
     - 1.58 / 1.17
     - 23.6
     - 19.2
     - 235 / 99.1
     - 3.59
     - 3.9629
   * - ``ss_cold_bcs`` (ss, 1.08 V, -40 C, passives bcs)
     - 27.4 / 42.2
     - -1.8 / 0.22
     - 1.79 / 1.48
     - 25.7
     - 20.4
     - 265 / 112
     - 3.3
     - 3.9745
   * - ``ff_cold_wcs`` (ff, 1.32 V, -40 C, passives wcs)
     - 68.1 / 88.6
     - -0.039 / 0.076
     - 1.18 / 0.807
     - 29.7
     - 20.1
     - 290 / 124
     - 4.34
     - 3.9802
   * - ``tt_wcs`` (tt, 1.2 V, 25 C, passives wcs)
     - 78.6 / 102
     - -0.46 / 0.11
     - 1.47 / 1.07
     - 25.8
     - 19.9
     - 266 / 114
     - 4.27
     - 3.9772
   * - ``tt_bcs`` (tt, 1.2 V, 25 C, passives bcs)
     - 78.6 / 102
     - -0.28 / 0.12
     - 1.47 / 1.07
     - 25.8
     - 19.9
     - 251 / 106
     - 3.44
     - 3.9765

Every row is met at every crossing corner except the stretch row
``noise_fullscale`` (40 pA/rtHz at code 255), which every corner misses, as it
does at the CI corners. Linearity without mismatch stays under 0.01 LSB.
The range ratio with 30 fixed-seed mismatch samples at ``ff_1v08_hot``, where
its margin was thinnest, reads 3.9365 to 3.9806, mean 3.960, sigma 0.0111
(``signoff sim build/crossing/huesteer.toml fullscale --corner ff_1v08_hot
--samples 30``). The dac and power benches were not run at the crossings.

Mismatch sweep
--------------

The sign-off rows draw 10 mismatch samples. Outside CI, ``make mismatch``
runs the linearity bench in the low range, where the unit's overdrive is
smallest and its matching worst, and the fullscale bench with more fixed-seed
samples at typical, slow_cold and fast_hot. ``python3 -m huesteer.sweep`` then
reads each run's ``spec/values.csv`` and prints, for every corner, the mean,
sigma and worst sample of DNL, INL and the range ratio, with the count of
samples that miss the limit given in ``signoff/huesteer.limits.toml``. The
summary fails when a corner lacks a row or a sample, or when a value cannot be
read. The sweep takes settings from make variables:

.. list-table::
   :header-rows: 1

   * - variable
     - default
     - meaning
   * - ``MISMATCH_SAMPLES``
     - 30
     - mismatch samples at every corner
   * - ``MISMATCH_CORNERS``
     - typical slow_cold fast_hot
     - corners of the sweep
   * - ``MISMATCH_JOBS``
     - 6
     - simulations run at a time
   * - ``MISMATCH_OUT``
     - ``build/mismatch``
     - folder of the runs, and of the summary in ``summary.txt``

A linearity or fullscale run with mismatch takes 25 to 40 s of CPU, so the
whole sweep needs about 90 CPU minutes, or 15 minutes at six runs at a time.

Results
~~~~~~~

On the drawn bias
^^^^^^^^^^^^^^^^^

``make mismatch MISMATCH_SAMPLES=100 MISMATCH_CORNERS="slow_cold fast_hot"``
ran on commit d9eb330, with the extracted array and bias and the schematic
switch pairs, in 32.3 minutes and 128 CPU minutes at five runs at a time.
Linearity is the low range. One fast_hot linearity run (sample 95) found no
operating point at code 255, so the summary refused that corner (design note
Linearity operating point with sensed drains). The linearity bench was then
given its fix, and its fast_hot samples were run again with ``signoff sim
signoff/huesteer.toml linearity --samples 100 --corner fast_hot --at
high_range=0`` (9.8 minutes, 28.6 CPU minutes at three runs at a time). The
slow_cold linearity runs are those of the first deck, whose readings the
resistors of the fix do not move (the 100 slow_cold samples, run again with
them, read the same to every printed digit). ``python3 -m huesteer.sweep``
read these four runs. No sample misses a limit.

.. list-table::
   :header-rows: 1

   * - corner
     - row
     - mean
     - sigma
     - worst (sample)
   * - slow_cold
     - dnl
     - 0.193 LSB
     - 0.052 LSB
     - 0.326 LSB (14)
   * - slow_cold
     - inl
     - 0.259 LSB
     - 0.085 LSB
     - 0.461 LSB (74)
   * - slow_cold
     - range ratio
     - 4.015
     - 0.016
     - 4.058 (91)
   * - fast_hot
     - dnl
     - 0.136 LSB
     - 0.037 LSB
     - 0.232 LSB (14)
   * - fast_hot
     - inl
     - 0.183 LSB
     - 0.059 LSB
     - 0.327 LSB (74)
   * - fast_hot
     - range ratio
     - 3.994
     - 0.011
     - 3.968 (23)

The range ratio now sits 4.2 sigma from its upper limit at slow_cold and 6.6
sigma from its lower limit at fast_hot, against 3.4 sigma from the lower
limit in the 30 samples below, taken before the trim finger.

Before the trim finger
^^^^^^^^^^^^^^^^^^^^^^

``make mismatch`` ran on the extracted array with the circuits of commit
6823427 (the runs started on commit aee82b6 while the latch's output stage was
being buffered, a change that the DC benches, with the latches transparent,
do not see). Linearity is the low range, with 30 samples at each corner. No
sample misses a limit.

.. list-table::
   :header-rows: 1

   * - corner
     - row
     - mean
     - sigma
     - worst (sample)
   * - typical
     - dnl
     - 0.162 LSB
     - 0.052 LSB
     - 0.319 LSB (29)
   * - typical
     - inl
     - 0.220 LSB
     - 0.074 LSB
     - 0.395 LSB (29)
   * - typical
     - range ratio
     - 3.974
     - 0.013
     - 3.946 (20)
   * - slow_cold
     - dnl
     - 0.195 LSB
     - 0.063 LSB
     - 0.383 LSB (29)
   * - slow_cold
     - inl
     - 0.264 LSB
     - 0.090 LSB
     - 0.476 LSB (29)
   * - slow_cold
     - range ratio
     - 3.971
     - 0.015
     - 3.937 (20)
   * - fast_hot
     - dnl
     - 0.137 LSB
     - 0.044 LSB
     - 0.271 LSB (29)
   * - fast_hot
     - inl
     - 0.187 LSB
     - 0.062 LSB
     - 0.336 LSB (29)
   * - fast_hot
     - range ratio
     - 3.959
     - 0.011
     - 3.936 (20)

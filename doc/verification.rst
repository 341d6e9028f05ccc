Verification
============

Every transistor row is held by a plain ngspice deck in ``benches/``, run by
``signoff run signoff/huesteer.toml`` at the typical, slow_cold and fast_hot
corners. Post steps in ``huesteer/posts.py`` turn each deck's records into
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
       output
     - full-scale steps up and down, timed from the falling CLK edge at the pin
     - ``settle_ns``, ``cm_dip_mv`` over all 20 common nodes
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
     - codes 255 and 0 held, then a 64-sample coherent sine of 7 cycles, D
       launched after the falling CLK edge
     - ``fullscale_error_pct``, ``diff_fullscale_error_pct``, ``error_lsb``
   * - decoder
     - decoder RTL in Icarus
     - all 256 codes against a reference model line by line, and a reset test
     - ``failures``, ``unknown_outputs``
   * - flow
     - decoder through the stock OpenROAD flow
     - slow and fast library corners with a 5% derate
     - ``violations``, ``slack_slow_ns``, ``slack_fast_ns``

CPU time
--------

The times below are the wall times of each simulation in the whole sign-off
run on commit 1ac07b6, with eight simulations sharing eight cores, so a run
alone is somewhat faster (the dac bench alone took 8.6 minutes at typical).
That run took 15.9 minutes and 109 CPU minutes in all.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - one run at typical
     - all runs
     - plan
   * - linearity
     - 60
     - 12 s
     - 10.5 min
     - 18 min
   * - fullscale
     - 30
     - 18 s
     - 8.1 min
     - 6 min
   * - settling
     - 6
     - 90 s
     - 9.1 min
     - 6 min with noise and recovery
   * - noise
     - 3
     - 11 s
     - 0.6 min
     -
   * - recovery
     - 3
     - 53 s
     - 2.5 min
     -
   * - power
     - 2
     - 190 s
     - 6.3 min
     - 4 min
   * - dac
     - 6
     - 664 s
     - 63.7 min
     - 24 min
   * - decoder and flow
     - 2
     - 1 s and 80 s, each run alone
     - 1.4 min
     - 9 min
   * - planted faults
     - 2
     -
     - 1.6 min
     - 20 min

The dac bench is the one that misses its plan, by a factor of 2.7, because
every one of its 75 clock periods switches the clock tree and all 20
latches.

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

The sweep has not been run yet. Its results for the final circuit will be
given here.

CPU time of the whole-circuit benches
=====================================

Failure
-------

The dac bench, 75 clock periods of the whole circuit with the decoder in
Icarus, had used more than 8 minutes of CPU at typical without finishing, and
the power bench (20 periods) took 3.7 minutes. The plan allows 4 and 2
minutes.

Cause
-----

ngspice lowers the transient truncation tolerance trtol from 7 to 1 whenever
an XSPICE device is present, and the deck's step of 20 ps also capped the
time step. Together they forced about 6,000 time points in 100 ns.

Fix
---

The configuration sets xtrtol to 7, which keeps the standard truncation
tolerance for the analog part, and the whole-circuit decks use a 0.1 ns
step, so the time step follows the edges. The power figure moved by 0.01%
(2.9442 to 2.9440 mW at typical, high range) and its CPU time fell to
2.3 minutes, when the deck of ``signoff sim signoff/huesteer.toml power
--corner typical --samples 0`` was simulated again directly in ngspice with xtrtol set. The dac bench still takes about 8.5 minutes a run, over the
plan's 4, so the six dac runs are the longest part of a sign-off run.

Second failure
--------------

Once the switches were three times wider, each latch had four more
inverters and the array was simulated from its extraction (with its 360
shorted dummy devices), each dac run took 26 to 29 minutes in a whole
sign-off run on eight cores, and the run took 46 minutes against the 30 that
CI aims at (``signoff run signoff/huesteer.toml`` on the circuits of commit
6823427).

Second fix
----------

The dac bench's coherent sine is 32 samples of 7 cycles instead of 64, which
the CPU plan names as the first cut. The six dac runs then took 13 to 15
minutes each and 86 CPU minutes together (``signoff sim
signoff/huesteer.toml dac``), and the function row still reads under 0.01 LSB
at every corner.

Third failure
-------------

With the latch-driven model sequence and the power-up bench in CI, the
clean-clone CI on commit 8f038bf took 73.1 minutes against the 50 planned
for the rows beyond the specification, and on commit 899d447 (KLU, a shorter
model sequence) 51.7 minutes: 32.5 minutes of spec check and 16.8 minutes of
planted faults, of which the floorplan fault's three model runs took 549,
562 and 458 s two at a time.

Third fix
---------

- The dac, power and glitch decks solve with KLU (design note Matrix solver
  of the whole core).
- The power deck ends with its measurement window at 80 ns in place of
  97.6 ns. ``signoff sim signoff/huesteer.toml power --corner typical
  --samples 0 --at high_range=1`` read 3.69844 mW as before, in 181 s of CPU
  against 254 s; the 254 s run shared the machine with two other
  simulations, so part of that difference is the load, and the simulated
  time fell by a sixth.
- ``make signoff`` runs half as many runs again as cores (``-j 12`` on
  eight), because signoff gives each planted fault its run's cores over the
  number of faults, two of eight for four faults, and the floorplan fault's
  third model run waited for a core while six were idle. The dac and model
  benches' time-outs are 60 minutes, since a run of either then takes about
  one and a half times its CPU time.

Where the time goes
-------------------

The first 60 ns of the dac deck of ``signoff sim signoff/huesteer.toml dac
--corner typical --samples 0 --at high_range=0``, rerun by hand with
``rusage all``, took 199 s: 2,478 accepted and 758 rejected time points,
11,043 iterations, and 171 s of device loading against 7 s of factorisation.
Every period costs about 210 time points whatever its code, 70 around the
rising clock edge and 100 around the falling one. ngspice evaluates every
OSDI device at every iteration, so the CPU time follows the number of
devices times the number of iterations.

Fourth fix
----------

The whole-circuit decks hold one reset period in place of two, and the dac
deck leads into its sine with one sample in place of two, 10 ns less to
simulate. ``signoff sim signoff/huesteer.toml dac --corner typical --samples
0 --at high_range=0`` took 1,072 s of CPU against 1,128 s and read
fullscale_error_pct 0.55973 % (0.55977 before), diff_fullscale_error_pct
0.55759 and 0.55989 % (0.55768 and 0.55994), error_lsb 0.007567 LSB
(0.007499) at code 208 in both, dynamic_spur_dbc -63.596 dBc (-63.597) at bin
21 and dynamic_delay_share 0.049661 (0.049665). The power deck at typical in
the high range read 3.73935 mW against 3.73939 mW.

Two more cuts were measured on the same 60 ns:

- D launched at the clock's falling edge (2.5 ns) in place of 0.1 ns after
  it, so that its breakpoints fall on the clock's: 10,981 iterations against
  11,043. Not kept.
- The netlist less the 488 devices whose terminals are one net and with the
  switch row's identical parallel fingers written once with m=, as the model
  bench's core sequence does: 119 s against 199 s, with period averages
  within 0.0015 of a code step. Not applied to the decks, because signoff
  gives a plain deck its cells as they are extracted; it needs the bench to
  build its own netlist, as the model bench does.

Model timing from the latch-driven core
=======================================

Failure
-------

The model's cells took their delay and time constant from ideal gates driven
through 1 kohm, in the high range only. That put the MSB cells 59 to 77 ps
after the clock edge, ahead of the ISB cells, while the latch-driven MSB cell
lags them. The low range reused the high range's timing, and the cells carried
no gate feedthrough, so the model's dynamic figures said nothing about the
circuit.

Cause
-----

The latches, not the switches, set the switching instant, and the gate swing
couples charge into the outputs before the current moves. The rising gate
leads by the make-before-break margin, so each step first moves the wrong way
for about 150 ps. A first-order cell started at one instant cannot follow
that shape.

Two further points came up in the fit:

- The step response of a cell through the load pole is symmetric in the
  cell's time constant and the pole. Only the feedthrough term tells them
  apart, so the fitted load capacitance (``cout_high_pf``, ``cout_low_pf``)
  is a fit value and differs between the ranges.
- The model's testbench closes each period 1 ps ahead of the falling edge.
  Averaged from the edge itself, the transistors' record read a full-scale
  step 0.05 LSB apart from an exact model.

Fix
---

The model bench runs the core (clock buffer, latches, switches, extracted
array and bias) in time in both ranges, in the same ngspice session as its
sweeps. A zero-volt source between each switch pair's common node and its
cell's drain net is added by the bench's own deck, so every vector survives
the drawn switch row. The code sequence opens with calibration steps that
move one group at a time (codes 0, 240, 252, 255 and back), followed by the
codes that are judged (18 when this note was written, 12 since; see CPU).

For each range the load pole and each group's delay, time constant and
feedthrough charge per ampere are fitted to the calibration steps' first
2 ns by least squares, with each step's period area as one more residual.
The period average depends only on delay + time constant + pole - charge,
which the area residual holds exactly. Each cell takes its group's delay
shifted by its own gate crossing (the instant ``v(gpK)`` and ``v(gnK)``
cross) and a charge in proportion to its current. The transistors' period
averages are taken over the same windows as the model's testbench.

The model then plays the whole sequence, and ``model_dynamic_lsb`` is the
largest difference of the period-averaged differential output over the judged
codes, in LSB of each range. Mismatch samples run neither the sequence nor
the fit, and print no timing or dynamic figure.

Results
-------

With the per-weight latches and the switch's neutralizing devices, the
fitted feedthrough charge is under 0.05 fC a cell at every corner, against
-10 fC for an MSB cell of the core before them. The fitted timing of the
MSB group, and the agreement over the judged codes, are given below.

.. list-table::
   :header-rows: 1

   * - corner
     - MSB gate crossing, high range
     - MSB delay and time constant, high range
     - MSB delay and time constant, low range
     - model_dynamic_lsb, high range
     - model_dynamic_lsb, low range
   * - typical
     - 327 ps
     - 297 ps, 58 ps
     - 255 ps, 64 ps
     - 0.20
     - 0.30
   * - slow_cold
     - 548 ps
     - 479 ps, 67 ps
     - 375 ps, 84 ps
     - 0.36
     - 0.43
   * - fast_hot
     - 233 ps
     - 204 ps, 59 ps
     - 181 ps, 61 ps
     - 0.20
     - 0.21

The runs were ``signoff sim signoff/huesteer.toml model --corner CORNER
--samples 0``. The slow_cold run was taken on an earlier state of the bias
and the latch sizes than the other two. The largest differences fall on
steps that move every group at once (0 to 255 and back, 128 to 218). Such a
step settles about 3 ps sooner than the sum of the group steps that the fit
sees, and one delay serves both directions, so the residual is an
interaction that a per-cell model cannot carry.

CPU
---

In the clean-clone CI on 8f038bf a nominal run took 11 to 13 minutes of CPU
and a mismatch sample, which runs only the sweeps and the model, about 1.2.
The sweeps take about a minute, the model about 20 s, and the core sequence
the rest: about 13 s of CPU for each period in each range, with the
transient step held at 100 ps at most (the 20 ps print step as the limit
took a third more). The floorplan fault reruns the model bench at the three
corners, two at a time, so a nominal run counts twice in the CI's wall time,
which was 73 minutes against the 50 planned.

Attempts, each at typical with ``signoff sim signoff/huesteer.toml model
--corner typical --samples 0`` or its deck rerun by hand, on this machine:

- ``reltol`` 1e-3 for the transient only: 380 s in place of 712 s, but the
  MSB delay moved by 4 to 6 ps and ``model_dynamic_lsb`` from 0.284 to
  0.306 LSB, a numerical error of the size of the margin. Not kept.
- A calibration of one step up for each group and all groups down at once
  (5 codes in place of 7): the ISB and binary groups' delay and time
  constant were no longer determined (binary 27 and 213 ps in the high
  range, against 264 and 77 ps). Not kept.
- The judged codes cut from 18 to 12, first to a set of carries and large
  swings that read 0.238 LSB against 0.284 LSB: the codes dropped had held
  the largest differences, the steps out of and into mid-scale (128 to 218,
  218 to 128, 128 to 37, -0.28, +0.24 and +0.23 LSB in the low range). The
  12 codes kept are 255, 0, 127, 128, 127, 63, 64, 128, 218, 128, 37, 128:
  both full-scale steps, the major carries and those three steps. They read
  0.200 and 0.2846 LSB in the two ranges against 0.199 and 0.2843 LSB over
  the 18, with the same fitted timing, and the nominal run took 574 s in
  place of 689 s. Kept.
- The core sequence's deck leaves out the devices whose four terminals are
  one net, the 360 dummies of the drawn array, as LVS does. The high range's
  sequence rerun by hand took 279 s against 331 s with the same 18,703
  iterations and 4,163 time points, and the bench's figures were unchanged
  (``model_dynamic_lsb`` 0.284616 LSB in both). Kept.
- KLU as the matrix solver: 3 % faster on the whole run, but it moved the
  DC sweeps' INL (design note Matrix solver of the whole core). Not kept.
- The core sequence's deck writes every set of identical parallel devices
  of a subcircuit once with m= their number. The drawn switch row extracts
  each finger as a device of its own (764 devices, of which 220 differ), and
  ngspice evaluates every device at every iteration. The deck also solves
  with KLU, which leaves the sweeps on Sparse 1.3 because the sequence is a
  circuit of its own. The high range's sequence rerun by hand took 246 s
  with the merged devices against 313 s (both run side by side, 18,313 and
  18,322 iterations), and its period averages moved by at most 0.0046 LSB;
  KLU then moved them by 4e-6 LSB more. ``signoff sim signoff/huesteer.toml
  model --corner typical --samples 0`` took 499 s of CPU against 698 s and
  read ``model_dynamic_lsb`` 0.2261 against 0.2256 LSB (high range 0.2032
  against 0.2042), every DC figure unchanged and the fitted delays and time
  constants within 0.3 ps. Kept. The copies share one mismatch draw, which
  does not matter here because only nominal runs play the sequence.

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
18 codes that are judged.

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

A nominal run takes 830 s of CPU at typical (849 s at slow_cold, 908 s at
fast_hot), and a mismatch sample, which runs only the sweeps and the model,
about 76 s. The sweeps take about 60 s and each range's 25 periods about
380 s, because about 1000 PSP devices are solved at every point of a
transient whose step is held at 20 ps. A transient step limit of 100 ps in
place of 20 ps took 259 s instead of about 400 s for the high range and moved
its period averages by at most 0.025 LSB. It is not applied: the same error
in volts is four times larger in the low range's LSB, about 0.1 LSB, which
the margin at slow_cold cannot spare.

Operating point of the latch testbench
======================================

Failure
-------

At slow_cold (ss, 1.08 V, -40 C) the operating point of the latch testbench
with 20 latches failed in dynamic gmin stepping, true gmin stepping and source
stepping, and ngspice fell back to a transient operating point without
stopping. The same circuit converged at typical and fast_hot, and with a
single latch at slow_cold.

A second case was found while checking the start-up state. With CLK high at
the operating point, every latch converges to the metastable point of its
keeper (m and mb both near 0.58 V at typical), and both switch gates of every
cell sit at 1.166 V, so each cell splits its current between the outputs. The
latch keeps that state until the first falling edge of CLK, which loads it
from d.

Cause
-----

The testbench fed its reference currents through a 1 Mohm shunt into the
diode-connected units. With the 20 latches and their switch pairs added, the
stepping methods did not converge. The latches still came up in the right
state, because CLK is low at the operating point, so every latch is
transparent and its outputs follow d.

With CLK high, the keeper of each latch is a symmetric loop of two clocked
inverters, which has a valid DC solution at its trip point. Newton iteration
from a symmetric start finds that solution. Making the keeper unequal moved
the latches off the trip point, but the state they settled in changed with the
corner, so it was not kept.

Fix
---

The reference currents now reach the diodes through a 1 kohm series
resistance, and the operating point converges by dynamic gmin stepping at
every corner. The testbench reports a fallback to a transient operating point
as a failure and checks the state of every latch at the operating point.

Every bench that takes an operating point of the latches must start with CLK
low, so the latches are transparent and their state is set by d. The common
node holds in the metastable state too, because both switches are on, but the
output is then wrong until the first falling clock edge.

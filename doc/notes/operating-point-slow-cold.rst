Operating point at slow_cold with mismatch
==========================================

Failure
-------

In the first whole sign-off run, the linearity bench at slow_cold, high
range, mismatch sample 1 failed its operating point in dynamic gmin stepping,
true gmin stepping, source stepping and the transient fallback ("trouble with
node iref"), and then spent over six minutes on the second sweep. The
fullscale bench at the same sample reached its operating point only through
the transient fallback. The kit's rhigh model warned that its terminal
voltages had gone past vmax during the iterations.

Cause
-----

The bench's reference is an ideal current source into the bias diode. While
the cascode gate is still low in the first Newton iterations, nothing can sink
that current, so the iref node is driven far beyond the supply and the
iterations do not come back.

Fix
---

Every simulation runs with rshunt=1e10, a 10 Gohm shunt from every node to
ground. It draws 100 pA at 1 V, under 1e-4 of a low-range LSB, and the
failing sample then converged directly, in 1100 Newton iterations for both
sweeps, when its deck from that run was simulated again directly in ngspice. A .nodeset on iref, vbn and vbc alone was not enough.

Operating point of the static benches
=====================================

Failure
-------

With the off-level block in the core, every operating point of the
linearity, fullscale and noise benches fell back to ngspice's transient
solution. A linearity run took 260 to 1089 s of wall time in the whole
sign-off of 23 December (twelve runs at a time on eight cores), against 17 to
45 s before, and one run alone took 145 s of CPU (typical, mismatch sample
9, ``build/signoff/huesteer/spec/linearity``, rerun by hand). With sixty
linearity runs, thirty fullscale runs and the noise runs, that pushed the
clean-clone CI past its limit of 120 minutes. Signoff noted it: "an
operating point converged only by ngspice's transient fallback".

Cause
-----

Each operating point starts with a Newton iteration from the devices'
junction guesses, when every transistor is off. With ``set ngdebug`` that
iteration left the ``iref`` node at NaN, and gmin stepping and source
stepping, which start from the state it left, then failed; only the
transient solution recovered. The same core without the off-level block
(an ideal 0.95 V source in its place) failed the direct iteration as well
but recovered in dynamic gmin stepping, in 10 s. Which device first turns
NaN was not isolated: taking any one device out of the off-level block
moved the NaN in and out without a pattern, in a small deck of the drawn
bias and the off-level block. Ideal resistors in place of the rppd
resistors and a diode clamp from ``iref`` to VDD left the NaN in place, and
node sets on the bias and off-level nodes, KLU, and 100 gmin and source
steps did not bring the operating point back.

Skipping the direct iteration (``.option noopiter``) lets dynamic gmin
stepping start from a clean state, and it converged in about 5 s for every
operating point tried. ngspice's DC sweep does not take that path for its
first point unless the circuit holds an event-driven instance: it first
iterates directly (ngspice's ``dctrcurv.c``), so the sweep's first point
still failed until an idle digital pull-down was added to the deck.

Fix
---

The linearity, fullscale and noise decks set ``.option noopiter``, and the
linearity deck holds an idle ``d_pulldown`` with its own digital node, so
that its two DC sweeps solve their first points through gmin stepping.
The circuit is unchanged.

Check
-----

The linearity run above took 15.6 s of CPU, and its currents agree with the
transient solution's within 0.79 nA (4e-4 of a low-range cell LSB): INL
0.149349 against 0.149351 LSB and DNL 0.109256 against 0.109258 LSB, the
same codes. ``signoff sim signoff/huesteer.toml linearity --corner
fast_hot,slow_cold`` (forty runs, eight at a time, ``build/work/lin1``) ran
each deck in 9 to 22 s with no stepping failure and no transient solution;
the worst INL was 0.404 LSB and the worst DNL 0.251 LSB (slow_cold, low
range). The fullscale run at typical took 21 s and read 1.9936 and 0.49682
mA, ratio 4.0127, and the noise runs took 27 and 32 s and read dc_diff_lsb
0.99661 and 0.9933 and 19.903 pA/rtHz at 100 kHz in the high range
(``build/work/op1``).

Linearity operating point with sensed drains
============================================

Failure
-------

In ``make mismatch MISMATCH_SAMPLES=100 MISMATCH_CORNERS="slow_cold
fast_hot"`` on commit d9eb330, the linearity bench's run for fast_hot mismatch
sample 95 (low range) found no operating point at code 255. Dynamic and true
gmin stepping, source stepping and the transient operating point all failed,
with "trouble with node iref", and the run spent seven minutes failing. The
sweep summary then refused the corner, because one of its 100 samples had no
value. The other 199 linearity runs and all 200 fullscale runs converged.

Cause
-----

Since the switch pairs moved into their own cell, the linearity bench reads
each switch's drain through a zero-volt source of its own, so the drains of a
pair that is off hang on that source and on devices that do not conduct. The
log of the failing run starts with "singular matrix: check nodes dp6 and
vp7#branch", and the Newton iterations from that start drive the reference
pin, fed by an ideal 62.5 uA source, far out before the mirror conducts.
Raising the iteration and stepping limits (itl1=500, gminsteps=40,
srcsteps=40) in a hand rerun of the same deck did not help. A first guess for
the pin (``.nodeset v(iref)=0.6``) let sample 95 converge, but sample 16
failed in its place.

Fix
---

Every sensed drain gets a 1 Mohm resistor to its rail, across its zero-volt
source, so it carries no current and changes no reading: the 100 slow_cold
samples read the same INL and DNL to every printed digit with and without
them. Hand reruns of the decks of samples 16 and 95 converged in 12 to 15 s.
The 100 fast_hot samples run again with the resistors still left sample 22
without an operating point, and its deck converged by hand with 300 Newton
iterations allowed before gmin stepping (``.option itl1=300``, in place of
100), as did samples 16 and 95. The deck keeps both, and neither moves a
converged solution.

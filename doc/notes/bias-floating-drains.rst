Floating drains in the bias generator
=====================================

Failure
-------

The operating point of every core bench at typical needed dynamic gmin
stepping, and the operating point inside .noise failed outright with "too many
iterations without convergence", so the noise bench gave no figure.

Cause
-----

In the high range the 24 low-range diode fingers and the two low-range
fingers of the cascode bias branch are cut off by their range switches. Their
drains (nodes low and pgl) were then held only by off transistors, and Newton
iterations on such a node do not settle.

Fix
---

A minimum NMOS on each of the two nodes, gated by RANGE, holds the unused
drains at VSS in the high range. The operating point now converges without
stepping and the noise bench runs in 3 s of CPU at typical
(``signoff sim signoff/huesteer.toml noise --corner typical --samples 0``).

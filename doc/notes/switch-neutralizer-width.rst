Low-range dynamic spur at slow_cold
===================================

Failure
-------

With the neutralizing devices at half the switch's width, the whole-circuit
dac bench read a largest spur of the period averages of -65.1 dBc in the low
range at slow_cold, against the project's -66 dBc (``dynamic_spur``), the
third harmonic (bin 21). The other five runs read -68.9 dBc (typical, low
range) to -74.0 dBc (clean-clone CI run on commit 6a720d1). Each
full-scale-sized step of the low range overshot by 10 to 15 % for about
0.5 ns before settling.

Cause
-----

At half width the neutralizer's two overlap edges match the switch's
overlap C_gd, but while a switch turns on, part of its channel charge also
leaves through its drain, so the gate swing still put a code-dependent
charge into the outputs. In the low range every femtocoulomb counts four
times more in LSB than in the high range.

Fix
---

The neutralizers were swept on the dac bench at slow_cold, low range, one
run each on a copy of the tree (runs ``build/work/lead/dac_nt_*``):

.. list-table::
   :header-rows: 1

   * - neutralizer width over the switch's
     - largest spur (dBc)
   * - 0.3
     - -61.9
   * - 0.4
     - -63.4
   * - 0.45
     - -64.2
   * - 0.5
     - -65.1 (CI on commit 6a720d1)
   * - 0.6
     - -67.4
   * - 0.7
     - -67.7

The neutralizers are 0.6 of the switch's width. The same bench with its
largest time step raised from 0.1 to 0.5 ns moved the typical low-range
figure by 1 dB (-68.9 to -67.9 dBc), so the figure carries about 1 dB of
numerical error at the bench's own step, and the margin at 0.6 is little
more than that.

Dynamic spur on the drawn switch row
====================================

Failure
-------

With the extracted switch row in the core, the dac bench's spur of the
period averages in the low range is the third harmonic (bin 21) at every
corner and misses the row's -66 dBc at two of them:

.. list-table::
   :header-rows: 1

   * - corner, low range
     - schematic row and 40 fF rails
     - extracted row
   * - typical
     - -72.7 dBc (CI on commit 8f038bf)
     - -63.6 dBc
   * - slow_cold
     - -67.4 dBc (CI on commit 8f038bf), -67.75 dBc with the binary trims
     - -60.2 dBc
   * - fast_hot
     -
     - -66.5 dBc

Each extracted figure is ``signoff sim signoff/huesteer.toml dac --corner C
--samples 0 --at high_range=0`` on commit 3578f81 (slow_cold also on 3110c4a,
before the binary trims, -60.22 dBc); the -67.75 dBc is the same bench on
3578f81 with the row's layout key taken out of a copy of the configuration. The full-scale error (1.058 %), the largest error against the
endpoint line (0.008 LSB) and the fitted delay share (0.08) hardly moved.

Diagnosis
---------

The deck of the slow_cold run was rerun by hand with parts of the row's
extraction taken out: with every wiring capacitor of the row removed it read
-64.9 dBc, without the capacitors on the common nodes -63.1 dBc, without
those on the gate lines -61.4 dBc, and without the rails' own capacitance to
each other and to vss -60.3 dBc. With the neutralizers' zero source areas
(design note Neutralizers in the switch row's extraction) made negligible it
read -60.2 dBc. So about 3 dB of the loss comes with the extracted devices
and the rest with the wiring of the common nodes and gate lines, not with
the rails.

Attempts
--------

Each at slow_cold in the low range, the worst point, with the extracted row
rebuilt where the row changed:

1. Neutralizers at 0.5 of the switch's width: -60.17 dBc.
2. Neutralizers at 0.7 of the switch's width: -60.31 dBc.
3. MSB latch output stage 1.5 times wider (wn=6u, wp=24u, nf=12), for
   steeper gate edges: -60.47 dBc.

The binary latches' trims (design note Binary latch trim on the drawn switch
row) read -60.28 dBc against -60.22 dBc before them.

None moves the spur by more than 0.3 dB, so neither the gate feedthrough nor
the gate edges set it. The row stays in ``signoff/pending`` with its best
figures. What is left to try is the common node's capacitance in the layout
(the straps from the row to the array's drain ports run beside the rails and
each other) and the switch's own source diffusion, both of which the next
drawing of the row and latches can change.

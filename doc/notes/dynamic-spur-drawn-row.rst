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

Shields between the common nodes
--------------------------------

The row was redrawn so that no common node's strap crosses or runs beside
another's. Each riser climbs on Metal3 to a Metal2 jog on a track of its own
under the array, and its port section, also on Metal3, rises from the jog's
other end to the array's drain port. A riser that comes within 1.3 um of
another node's jog passes under that jog, and a port section that does comes
down over it, so the eleven tracks (1.2 um apart) nest and no strap crosses
another. Metal2 separators on vss run the length of the row between the
tracks, the lowest on the substrate ties. Two jogs that share a track have a
vss stub between them, and between any two neighbouring risers or port
sections of different nodes a Metal3 shield on vss runs through every band
between separators, with a via onto the separator below. The jogs are 0.2 um
wide and 0.4 um from the shields. Metal4 now carries only the rails, which
are drawn as before. The row grew from 178.9 by 16.3 um (2916 um^2) to 178.9
by 27.7 um (4956 um^2).

The wiring capacitance below is from ``signoff extract
signoff/switchrow.toml switchrow`` on the row's script of commit 730382c and
of commit 417cd4b.

.. list-table::
   :header-rows: 1

   * - wiring capacitance
     - 730382c
     - 417cd4b
   * - largest between two common nodes
     - 6.57 fF (cell16 and cell17)
     - 0.086 fF (cell8 and cell9)
   * - sum over all pairs of common nodes
     - 41.4 fF
     - 1.42 fF
   * - largest from a common node to another pair's gate line
     - 0.020 fF
     - 0.006 fF
   * - largest from a common node to its own pair's gate line
     - 0.443 fF
     - 0.428 fF
   * - largest between two gate lines (gn9 and gp10)
     - 1.53 fF
     - 1.53 fF
   * - IOUTP / IOUTN, total
     - 163.9 / 164.8 fF
     - 163.7 / 164.6 fF
   * - a common node's total, least to most
     - 6.8 to 16.3 fF
     - 10.3 to 18.7 fF

The coupling left between common nodes, under 0.09 fF between each two
neighbouring pairs, lies below the channel in the pairs, which were not
redrawn, and so does the coupling of a node to its own pair's gate lines.
The largest gate-line coupling is between the outer gate lines of two
neighbouring pairs, 0.3 um apart. What the shields add to vss is largest on
the long jogs of the outer cells: the 1 LSB cell (cell19) goes from 6.8 to
10.9 fF, beside 17.1 fF on its drain net in the drawn array (``signoff
extract signoff/array.toml array``).

Resolution
----------

The charge was cut at its source: the gates swing from VDD down to an off
level a few hundred millivolts below it, from the off-level block (design
note Reduced gate swing), and the row was redrawn with the shields above.
Before drawing, the dac bench on the schematic row with the new drive read
-74.01 dBc in the low range and -73.17 dBc in the high range at slow_cold.
In the clean-clone CI on commit f491131, with the array, the shielded switch
row and the bias extracted, the dac bench read:

.. list-table::
   :header-rows: 1

   * - corner
     - low range
     - high range
   * - typical
     - -72.98 dBc
     - -73.98 dBc
   * - slow_cold
     - -73.51 dBc
     - -73.59 dBc
   * - fast_hot
     - -71.73 dBc
     - -73.58 dBc

The spur is still the third harmonic (bin 21). The mechanism moved with it:
in the same CI the settling bench's common-node rise after a switching event
is 17.8 to 32.7 mV (108 to 128 mV before), the one-MSB and full-scale
delays of the period average lie within 7.5 to 12.0 ps of each other at
every corner and range (0.869 and 0.860 ns at slow_cold, low range, against 0.505 and 0.465
ns before), and a low-range full-scale step overshoots by 0.027 % at most.
``huesteer:spec:dynamic_spur`` left ``signoff/pending``.

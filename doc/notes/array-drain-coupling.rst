Coupling between the drain straps of the array
==============================================

Failure
-------

The first drawn array passed DRC and LVS, but its extraction gave 2316 fF of
wiring, and each MSB source carried 159 to 195 fF on its drain net against
46 fF estimated from the schematic's wire loads. Most of it was coupling to
other sources, up to 87 fF between msb8 and msb9
(``signoff extract signoff/array.toml array``, with the straps at 0.42 um
pitch and the buses at 0.5 um pitch).

Cause
-----

Every unit's drain strap runs on Metal3 from its source's bus up to the top of
the field, so that all straps have the same length and every unit sees the
same metal above it. The eight straps of a column were drawn at minimum pitch
over about 80 um, and the 20 buses under the field were stacked at 0.5 um, so
neighbouring drain nets faced each other along their whole length.

Fix
---

The straps of a column are spread at 1.0 um pitch, which still keeps them
clear of the port stubs between the columns, and the buses are placed at
0.7 um pitch. The wiring fell to 1514 fF. Each MSB source now carries 70 to
77 fF, of which at most 26 fF couples to another source, and the ISB and
binary sources carry 17 to 22 fF. The bus channel grew by 4 um, and the
array's area went from 12544 to 13008 um^2.

Neutralizers in the switch row's extraction
===========================================

Failure
-------

The extracted switch row loads each output with more capacitance than its
layout holds. An AC deck at 10 MHz (typical) read 505 fF at IOUTP with the
schematic row and the core's old rail estimate of 40 fF, and 819 fF with the
extracted row. Replacing the zero source areas described below with a
negligible value brought the extracted figure to 731 fF.

Cause
-----

A neutralizer has its drain and source on one output. Magic gives the whole
shared diffusion to the drain and writes ``as=0 ps=0`` for the source of
every finger but one per net (for example ``X82 ioutn gp14 ioutn vss
sg13_lv_nmos ad=0.228p pd=1.58u as=0 ps=0 w=1.2u``). The kit's MOS model
computes a default junction area when a value is zero, so each such finger
counts its source diffusion a second time, about 88 fF on each output. A
two-finger test cell with shared or split diffusion extracted the same way,
so the layout cannot avoid it.

The rest of the increase is physical. The rails are 179 um of Metal4 with
164 fF of wiring each, 71 fF of it to the other rail (15 fF rail beside rail,
36 fF from the drain straps that cross the other rail so that both outputs
see the same), 52 fF to the common nodes and 23 fF to the gate lines.

Fix
---

None in the layout. The extra capacitance is on both outputs alike, it only
slows the outputs, and every row is judged with it in, so the judged figures
err on the safe side. The datasheet's output capacitance is taken from the
extracted row and says that it includes the doubled source areas.

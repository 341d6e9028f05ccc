* huesteer analog core
.subckt core line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15 line16 line17 line18 line19 clk clkd range iref ioutp ioutn vdd vss
xsources line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15 line16 line17 line18 line19 clk clkd range iref gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gp19 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 gn19 cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18 cell19 vdd vss core_sources
xswitchrow ioutp ioutn gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gp19 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 gn19 cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18 cell19 vss switchrow
.ends core

* the core less its switch row, which is a leaf cell of its own
.subckt core_sources line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15 line16 line17 line18 line19 clk clkd range iref gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gp19 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 gn19 cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18 cell19 vdd vss

* bias and array
xbias iref range vbn vbc vdd vss bias
xarray cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18 cell19 vbn vbc vss array

* switch-gate off level, shared by the 20 latches
xofflevel voff voff vbn vbc vdd vss offlevel

* clock
xclock clk clkl clklb clkd vdd vss clock

* latches, msb1..15, isb1..3, 2 lsb, 1 lsb
* Each latch's output stage is in proportion to its switch's width. buffer
* trims the latch's delay to the msb's, so every pair's gates cross within
* about 10 ps and the carries do not see the smaller cells turn first. The
* binary latches' trims are set against the drawn row's gate lines, which add
* a quarter to their switches' gate load.
xlatch0 line0 clkl clklb gp0 gn0 voff vdd vss latch wp=8u nf=4 wd=1.5u wc=1u buffer=3
xlatch1 line1 clkl clklb gp1 gn1 voff vdd vss latch wp=8u nf=4 wd=1.5u wc=1u buffer=3
xlatch2 line2 clkl clklb gp2 gn2 voff vdd vss latch wp=8u nf=4 wd=1.5u wc=1u buffer=3
xlatch3 line3 clkl clklb gp3 gn3 voff vdd vss latch wp=8u nf=4 wd=1.5u wc=1u buffer=3
xlatch4 line4 clkl clklb gp4 gn4 voff vdd vss latch wp=8u nf=4 wd=1.5u wc=1u buffer=3
xlatch5 line5 clkl clklb gp5 gn5 voff vdd vss latch wp=8u nf=4 wd=1.5u wc=1u buffer=3
xlatch6 line6 clkl clklb gp6 gn6 voff vdd vss latch wp=8u nf=4 wd=1.5u wc=1u buffer=3
xlatch7 line7 clkl clklb gp7 gn7 voff vdd vss latch wp=8u nf=4 wd=1.5u wc=1u buffer=3
xlatch8 line8 clkl clklb gp8 gn8 voff vdd vss latch wp=8u nf=4 wd=1.5u wc=1u buffer=3
xlatch9 line9 clkl clklb gp9 gn9 voff vdd vss latch wp=8u nf=4 wd=1.5u wc=1u buffer=3
xlatch10 line10 clkl clklb gp10 gn10 voff vdd vss latch wp=8u nf=4 wd=1.5u wc=1u buffer=3
xlatch11 line11 clkl clklb gp11 gn11 voff vdd vss latch wp=8u nf=4 wd=1.5u wc=1u buffer=3
xlatch12 line12 clkl clklb gp12 gn12 voff vdd vss latch wp=8u nf=4 wd=1.5u wc=1u buffer=3
xlatch13 line13 clkl clklb gp13 gn13 voff vdd vss latch wp=8u nf=4 wd=1.5u wc=1u buffer=3
xlatch14 line14 clkl clklb gp14 gn14 voff vdd vss latch wp=8u nf=4 wd=1.5u wc=1u buffer=3
xlatch15 line15 clkl clklb gp15 gn15 voff vdd vss latch wp=2u nf=1 wd=0.6u wc=0.4u buffer=2.6
xlatch16 line16 clkl clklb gp16 gn16 voff vdd vss latch wp=2u nf=1 wd=0.6u wc=0.4u buffer=2.6
xlatch17 line17 clkl clklb gp17 gn17 voff vdd vss latch wp=2u nf=1 wd=0.6u wc=0.4u buffer=2.6
xlatch18 line18 clkl clklb gp18 gn18 voff vdd vss latch wp=1u nf=1 wd=0.4u wc=0.3u buffer=3
xlatch19 line19 clkl clklb gp19 gn19 voff vdd vss latch wp=0.4u nf=1 wd=0.4u wc=0.3u buffer=3
.ends core_sources

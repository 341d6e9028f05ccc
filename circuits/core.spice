* huesteer analog core
.subckt core line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15 line16 line17 line18 line19 clk clkd range iref ioutp ioutn vdd vss

* bias and array
xbias iref range vbn vbc vdd vss bias
xarray cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18 cell19 vbn vbc vss array

* clock
xclock clk clkl clklb clkd vdd vss clock

* latches and switches, msb1..15, isb1..3, 2 lsb, 1 lsb
* Each latch's output stage is in proportion to its switch's width. buffer
* trims the latch's delay to the msb's, so every pair's gates cross within a
* few ps and the carries do not see the smaller cells turn first.
xlatch0 line0 clkl clklb gp0 gn0 vdd vss latch wn=4u wp=16u nf=8 buffer=3
xswitch0 ioutp ioutn gp0 gn0 cell0 vss switch w=24u ng=12
xlatch1 line1 clkl clklb gp1 gn1 vdd vss latch wn=4u wp=16u nf=8 buffer=3
xswitch1 ioutp ioutn gp1 gn1 cell1 vss switch w=24u ng=12
xlatch2 line2 clkl clklb gp2 gn2 vdd vss latch wn=4u wp=16u nf=8 buffer=3
xswitch2 ioutp ioutn gp2 gn2 cell2 vss switch w=24u ng=12
xlatch3 line3 clkl clklb gp3 gn3 vdd vss latch wn=4u wp=16u nf=8 buffer=3
xswitch3 ioutp ioutn gp3 gn3 cell3 vss switch w=24u ng=12
xlatch4 line4 clkl clklb gp4 gn4 vdd vss latch wn=4u wp=16u nf=8 buffer=3
xswitch4 ioutp ioutn gp4 gn4 cell4 vss switch w=24u ng=12
xlatch5 line5 clkl clklb gp5 gn5 vdd vss latch wn=4u wp=16u nf=8 buffer=3
xswitch5 ioutp ioutn gp5 gn5 cell5 vss switch w=24u ng=12
xlatch6 line6 clkl clklb gp6 gn6 vdd vss latch wn=4u wp=16u nf=8 buffer=3
xswitch6 ioutp ioutn gp6 gn6 cell6 vss switch w=24u ng=12
xlatch7 line7 clkl clklb gp7 gn7 vdd vss latch wn=4u wp=16u nf=8 buffer=3
xswitch7 ioutp ioutn gp7 gn7 cell7 vss switch w=24u ng=12
xlatch8 line8 clkl clklb gp8 gn8 vdd vss latch wn=4u wp=16u nf=8 buffer=3
xswitch8 ioutp ioutn gp8 gn8 cell8 vss switch w=24u ng=12
xlatch9 line9 clkl clklb gp9 gn9 vdd vss latch wn=4u wp=16u nf=8 buffer=3
xswitch9 ioutp ioutn gp9 gn9 cell9 vss switch w=24u ng=12
xlatch10 line10 clkl clklb gp10 gn10 vdd vss latch wn=4u wp=16u nf=8 buffer=3
xswitch10 ioutp ioutn gp10 gn10 cell10 vss switch w=24u ng=12
xlatch11 line11 clkl clklb gp11 gn11 vdd vss latch wn=4u wp=16u nf=8 buffer=3
xswitch11 ioutp ioutn gp11 gn11 cell11 vss switch w=24u ng=12
xlatch12 line12 clkl clklb gp12 gn12 vdd vss latch wn=4u wp=16u nf=8 buffer=3
xswitch12 ioutp ioutn gp12 gn12 cell12 vss switch w=24u ng=12
xlatch13 line13 clkl clklb gp13 gn13 vdd vss latch wn=4u wp=16u nf=8 buffer=3
xswitch13 ioutp ioutn gp13 gn13 cell13 vss switch w=24u ng=12
xlatch14 line14 clkl clklb gp14 gn14 vdd vss latch wn=4u wp=16u nf=8 buffer=3
xswitch14 ioutp ioutn gp14 gn14 cell14 vss switch w=24u ng=12
xlatch15 line15 clkl clklb gp15 gn15 vdd vss latch wn=1u wp=4u nf=2 buffer=3.5
xswitch15 ioutp ioutn gp15 gn15 cell15 vss switch w=6u ng=3
xlatch16 line16 clkl clklb gp16 gn16 vdd vss latch wn=1u wp=4u nf=2 buffer=3.5
xswitch16 ioutp ioutn gp16 gn16 cell16 vss switch w=6u ng=3
xlatch17 line17 clkl clklb gp17 gn17 vdd vss latch wn=1u wp=4u nf=2 buffer=3.5
xswitch17 ioutp ioutn gp17 gn17 cell17 vss switch w=6u ng=3
xlatch18 line18 clkl clklb gp18 gn18 vdd vss latch wn=0.5u wp=2u nf=1 buffer=2.4
xswitch18 ioutp ioutn gp18 gn18 cell18 vss switch w=3u ng=1
xlatch19 line19 clkl clklb gp19 gn19 vdd vss latch wn=0.25u wp=1u nf=1 buffer=1.8
xswitch19 ioutp ioutn gp19 gn19 cell19 vss switch w=1.5u ng=1

* output rails along the switch row, 200 um of Metal3 at 0.2 fF/um
cwirep ioutp vss 40f
cwiren ioutn vss 40f
.ends core

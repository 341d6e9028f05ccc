huesteer static transfer from per-cell currents against the output voltage
.include benches/codelines.spice
.include circuits/core.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdd iref 62.5u
Rref vdd iref 100meg

* The operating point starts from gmin stepping (noopiter). A direct first Newton
* iteration from the junction guesses left the iref node at NaN, and gmin and
* source stepping, which start from that state, failed once the off-level block
* shares vbn and vbc, so each operating point fell back to ngspice's transient
* solution, 60 to 80 s of CPU where gmin stepping from a clean start takes 5.
* A DC sweep solves its first point by that path only when an event-driven
* instance is present, so an idle digital pull-down gives it one; INL and DNL match
* the transient solution's to 2e-6 LSB (typical, mismatch sample 9).
* 300 iterations a gmin step, raised when a direct first iteration failed for 1
* fast_hot mismatch sample in 100 at code 255.
.option itl1=300 noopiter
Aidle idle idle_pulldown
.model idle_pulldown d_pulldown

* static inputs through their source impedance
Vcode code 0 255
* clock held low so the latches are transparent
Vclk clks 0 0
Rclk clks clk 50
Vrange ranges 0 {vdd * high_range}
Rrange ranges range 1k
Xlines code vddd l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 codelines

* dut: the core's sources and drive with the schematic switch pairs, each drain read
* through a zero-volt source of its own, since the drawn switch row joins them
Xsources l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 clk clkd range iref gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gp19 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 gn19 cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18 cell19 vdd 0 core_sources
Xswitch0 dp0 dn0 gp0 gn0 cell0 0 switch w=24u ng=12
Vp0 ioutp dp0 0
Vn0 ioutn dn0 0
Xswitch1 dp1 dn1 gp1 gn1 cell1 0 switch w=24u ng=12
Vp1 ioutp dp1 0
Vn1 ioutn dn1 0
Xswitch2 dp2 dn2 gp2 gn2 cell2 0 switch w=24u ng=12
Vp2 ioutp dp2 0
Vn2 ioutn dn2 0
Xswitch3 dp3 dn3 gp3 gn3 cell3 0 switch w=24u ng=12
Vp3 ioutp dp3 0
Vn3 ioutn dn3 0
Xswitch4 dp4 dn4 gp4 gn4 cell4 0 switch w=24u ng=12
Vp4 ioutp dp4 0
Vn4 ioutn dn4 0
Xswitch5 dp5 dn5 gp5 gn5 cell5 0 switch w=24u ng=12
Vp5 ioutp dp5 0
Vn5 ioutn dn5 0
Xswitch6 dp6 dn6 gp6 gn6 cell6 0 switch w=24u ng=12
Vp6 ioutp dp6 0
Vn6 ioutn dn6 0
Xswitch7 dp7 dn7 gp7 gn7 cell7 0 switch w=24u ng=12
Vp7 ioutp dp7 0
Vn7 ioutn dn7 0
Xswitch8 dp8 dn8 gp8 gn8 cell8 0 switch w=24u ng=12
Vp8 ioutp dp8 0
Vn8 ioutn dn8 0
Xswitch9 dp9 dn9 gp9 gn9 cell9 0 switch w=24u ng=12
Vp9 ioutp dp9 0
Vn9 ioutn dn9 0
Xswitch10 dp10 dn10 gp10 gn10 cell10 0 switch w=24u ng=12
Vp10 ioutp dp10 0
Vn10 ioutn dn10 0
Xswitch11 dp11 dn11 gp11 gn11 cell11 0 switch w=24u ng=12
Vp11 ioutp dp11 0
Vn11 ioutn dn11 0
Xswitch12 dp12 dn12 gp12 gn12 cell12 0 switch w=24u ng=12
Vp12 ioutp dp12 0
Vn12 ioutn dn12 0
Xswitch13 dp13 dn13 gp13 gn13 cell13 0 switch w=24u ng=12
Vp13 ioutp dp13 0
Vn13 ioutn dn13 0
Xswitch14 dp14 dn14 gp14 gn14 cell14 0 switch w=24u ng=12
Vp14 ioutp dp14 0
Vn14 ioutn dn14 0
Xswitch15 dp15 dn15 gp15 gn15 cell15 0 switch w=6u ng=3
Vp15 ioutp dp15 0
Vn15 ioutn dn15 0
Xswitch16 dp16 dn16 gp16 gn16 cell16 0 switch w=6u ng=3
Vp16 ioutp dp16 0
Vn16 ioutn dn16 0
Xswitch17 dp17 dn17 gp17 gn17 cell17 0 switch w=6u ng=3
Vp17 ioutp dp17 0
Vn17 ioutn dn17 0
Xswitch18 dp18 dn18 gp18 gn18 cell18 0 switch w=3u ng=1
Vp18 ioutp dp18 0
Vn18 ioutn dn18 0
Xswitch19 dp19 dn19 gp19 gn19 cell19 0 switch w=1.5u ng=1
Vp19 ioutp dp19 0
Vn19 ioutn dn19 0
* a path from every sensed drain to its rail, which carries no current across its
* zero-volt source; without it an off pair's drains left the first Newton matrix
* singular, and fast_hot mismatch samples found no operating point
Rsp0 ioutp dp0 1meg
Rsn0 ioutn dn0 1meg
Rsp1 ioutp dp1 1meg
Rsn1 ioutn dn1 1meg
Rsp2 ioutp dp2 1meg
Rsn2 ioutn dn2 1meg
Rsp3 ioutp dp3 1meg
Rsn3 ioutn dn3 1meg
Rsp4 ioutp dp4 1meg
Rsn4 ioutn dn4 1meg
Rsp5 ioutp dp5 1meg
Rsn5 ioutn dn5 1meg
Rsp6 ioutp dp6 1meg
Rsn6 ioutn dn6 1meg
Rsp7 ioutp dp7 1meg
Rsn7 ioutn dn7 1meg
Rsp8 ioutp dp8 1meg
Rsn8 ioutn dn8 1meg
Rsp9 ioutp dp9 1meg
Rsn9 ioutn dn9 1meg
Rsp10 ioutp dp10 1meg
Rsn10 ioutn dn10 1meg
Rsp11 ioutp dp11 1meg
Rsn11 ioutn dn11 1meg
Rsp12 ioutp dp12 1meg
Rsn12 ioutn dn12 1meg
Rsp13 ioutp dp13 1meg
Rsn13 ioutn dn13 1meg
Rsp14 ioutp dp14 1meg
Rsn14 ioutn dn14 1meg
Rsp15 ioutp dp15 1meg
Rsn15 ioutn dn15 1meg
Rsp16 ioutp dp16 1meg
Rsn16 ioutn dn16 1meg
Rsp17 ioutp dp17 1meg
Rsn17 ioutn dn17 1meg
Rsp18 ioutp dp18 1meg
Rsn18 ioutn dn18 1meg
Rsp19 ioutp dp19 1meg
Rsn19 ioutn dn19 1meg

* loads
Vmp outp ioutp 0
Vmn outn ioutn 0
* the loads return to their own source, which is swept to move the output voltage
Vload load0 0 {vdd}
Vshift load load0 0
Rlp load outp 50 noisy=0
Rln load outn 50 noisy=0

.control
save v(outp) v(outn) v(load) i(Vp0) i(Vn0) i(Vp1) i(Vn1) i(Vp2) i(Vn2) i(Vp3) i(Vn3) i(Vp4) i(Vn4) i(Vp5) i(Vn5) i(Vp6) i(Vn6) i(Vp7) i(Vn7) i(Vp8) i(Vn8) i(Vp9) i(Vn9) i(Vp10) i(Vn10) i(Vp11) i(Vn11) i(Vp12) i(Vn12) i(Vp13) i(Vn13) i(Vp14) i(Vn14) i(Vp15) i(Vn15) i(Vp16) i(Vn16) i(Vp17) i(Vn17) i(Vp18) i(Vn18) i(Vp19) i(Vn19)
dc Vshift -0.12 0.12 0.02
wrdata linearity_255.txt v(outp) v(outn) i(Vp0) i(Vn0) i(Vp1) i(Vn1) i(Vp2) i(Vn2) i(Vp3) i(Vn3) i(Vp4) i(Vn4) i(Vp5) i(Vn5) i(Vp6) i(Vn6) i(Vp7) i(Vn7) i(Vp8) i(Vn8) i(Vp9) i(Vn9) i(Vp10) i(Vn10) i(Vp11) i(Vn11) i(Vp12) i(Vn12) i(Vp13) i(Vn13) i(Vp14) i(Vn14) i(Vp15) i(Vn15) i(Vp16) i(Vn16) i(Vp17) i(Vn17) i(Vp18) i(Vn18) i(Vp19) i(Vn19)
alter Vcode dc = 0
dc Vshift -0.12 0.12 0.02
wrdata linearity_0.txt v(outp) v(outn) i(Vp0) i(Vn0) i(Vp1) i(Vn1) i(Vp2) i(Vn2) i(Vp3) i(Vn3) i(Vp4) i(Vn4) i(Vp5) i(Vn5) i(Vp6) i(Vn6) i(Vp7) i(Vn7) i(Vp8) i(Vn8) i(Vp9) i(Vn9) i(Vp10) i(Vn10) i(Vp11) i(Vn11) i(Vp12) i(Vn12) i(Vp13) i(Vn13) i(Vp14) i(Vn14) i(Vp15) i(Vn15) i(Vp16) i(Vn16) i(Vp17) i(Vn17) i(Vp18) i(Vn18) i(Vp19) i(Vn19)
.endc
.end

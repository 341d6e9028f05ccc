huesteer full-scale current in both ranges
.include benches/codelines.spice
.include circuits/core.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdd iref 62.5u
Rref vdd iref 100meg

* The operating point starts from gmin stepping, as in the linearity deck: a
* direct first iteration fails here (design note Operating point of the static
* benches).
.option noopiter

* static inputs through their source impedance
Vcode code 0 255
Vclk clks 0 0
Rclk clks clk 50
Vrange ranges 0 {vdd}
Rrange ranges range 1k
Xlines code vddd l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 codelines

* dut: the core's sources and drive with the schematic switch pairs
Xsources l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 clk clkd range iref gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gp19 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 gn19 cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18 cell19 vdd 0 core_sources
Xswitch0 ioutp ioutn gp0 gn0 cell0 0 switch w=24u ng=12
Xswitch1 ioutp ioutn gp1 gn1 cell1 0 switch w=24u ng=12
Xswitch2 ioutp ioutn gp2 gn2 cell2 0 switch w=24u ng=12
Xswitch3 ioutp ioutn gp3 gn3 cell3 0 switch w=24u ng=12
Xswitch4 ioutp ioutn gp4 gn4 cell4 0 switch w=24u ng=12
Xswitch5 ioutp ioutn gp5 gn5 cell5 0 switch w=24u ng=12
Xswitch6 ioutp ioutn gp6 gn6 cell6 0 switch w=24u ng=12
Xswitch7 ioutp ioutn gp7 gn7 cell7 0 switch w=24u ng=12
Xswitch8 ioutp ioutn gp8 gn8 cell8 0 switch w=24u ng=12
Xswitch9 ioutp ioutn gp9 gn9 cell9 0 switch w=24u ng=12
Xswitch10 ioutp ioutn gp10 gn10 cell10 0 switch w=24u ng=12
Xswitch11 ioutp ioutn gp11 gn11 cell11 0 switch w=24u ng=12
Xswitch12 ioutp ioutn gp12 gn12 cell12 0 switch w=24u ng=12
Xswitch13 ioutp ioutn gp13 gn13 cell13 0 switch w=24u ng=12
Xswitch14 ioutp ioutn gp14 gn14 cell14 0 switch w=24u ng=12
Xswitch15 ioutp ioutn gp15 gn15 cell15 0 switch w=6u ng=3
Xswitch16 ioutp ioutn gp16 gn16 cell16 0 switch w=6u ng=3
Xswitch17 ioutp ioutn gp17 gn17 cell17 0 switch w=6u ng=3
Xswitch18 ioutp ioutn gp18 gn18 cell18 0 switch w=3u ng=1
Xswitch19 ioutp ioutn gp19 gn19 cell19 0 switch w=1.5u ng=1

* loads
Vmp outp ioutp 0
Vmn outn ioutn 0
Rlp vdd outp 50 noisy=0
Rln vdd outn 50 noisy=0

.control
save i(Vmp) i(Vmn)
op
let diff = i(Vmp) - i(Vmn)
set high255 = $&diff
alter Vcode dc = 0
op
let diff = i(Vmp) - i(Vmn)
set high0 = $&diff
alter Vrange dc = 0
op
let diff = i(Vmp) - i(Vmn)
set low0 = $&diff
alter Vcode dc = 255
op
let diff = i(Vmp) - i(Vmn)
set low255 = $&diff
let ifs_high = ($high255 - $high0) / 2 * 256 / 255
let ifs_low = ($low255 - $low0) / 2 * 256 / 255
let ifs_high_ma = ifs_high * 1000
let ifs_low_ma = ifs_low * 1000
let ratio = ifs_high / ifs_low
echo "ifs_high_ma = $&ifs_high_ma"
echo "ifs_low_ma = $&ifs_low_ma"
echo "ratio = $&ratio"
.endc
.end

huesteer full-scale current in both ranges
.include benches/codelines.spice
.include circuits/core.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdd iref 62.5u
Rref vdd iref 100meg

* static inputs through their source impedance
Vcode code 0 255
Vclk clks 0 0
Rclk clks clk 50
Vrange ranges 0 {vdd}
Rrange ranges range 1k
Xlines code vddd l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 codelines

* dut and loads
Xdut l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 clk clkd range iref ioutp ioutn vdd 0 core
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

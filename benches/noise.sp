huesteer output noise at mid-scale and full scale, latches transparent
.include benches/codelines.spice
.include circuits/core.spice

* supplies and reference
Vdd vdd 0 dc {vdd} ac 1
Vddd vddd 0 {vddd}
Iref vdd iref 62.5u
Rref vdd iref 100meg

* The operating point starts from gmin stepping, as in the linearity deck: a
* direct first iteration fails here (design note Operating point of the static
* benches).
.option noopiter

* static inputs through their source impedance
Vcode code 0 128
* clock held low so the latches are transparent and the switches follow the code
Vclk clks 0 0
Rclk clks clk 50
Vrange ranges 0 {vdd * high_range}
Vhigh high 0 {high_range}
Rrange ranges range 1k
Xlines code vddd l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 codelines

* dut and loads
Xdut l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 clk clkd range iref ioutp ioutn vdd 0 core
Vmp outp ioutp 0
Vmn outn ioutn 0
Rlp vdd outp 50 noisy=0
Rln vdd outn 50 noisy=0

.control
* mid-scale, where the bias noise cancels
op
let lsb = 62.5u / (8 + 24 * (1 - v(high)))
let dc_diff_lsb = (i(Vmp) - i(Vmn)) / lsb
echo "dc_diff_lsb = $&dc_diff_lsb"
noise v(outp,outn) Vdd dec 20 1k 100meg
setplot noise1
let current = onoise_spectrum / 50
wrdata noise.txt current

* full scale, where it reaches the output
alter Vcode dc = 255
op
let lsb = 62.5u / (8 + 24 * (1 - v(high)))
let dc255_diff_lsb = (i(Vmp) - i(Vmn)) / lsb
echo "dc255_diff_lsb = $&dc255_diff_lsb"
noise v(outp,outn) Vdd dec 20 1k 100meg
setplot noise3
let current = onoise_spectrum / 50
wrdata noise255.txt current
.endc
.end

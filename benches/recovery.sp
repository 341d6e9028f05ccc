huesteer bias recovery after power-up and after a range change
.include benches/codelines.spice
.include circuits/core.spice

* supplies and reference
* supplies and reference ramp up together in 100 ns
Vdd vdd 0 pwl(0 0 100n {vdd})
Vddd vddd 0 pwl(0 0 100n {vddd})
Iref vdd iref pwl(0 0 100n 62.5u)
Rref vdd iref 100meg

* static inputs through their source impedance
Vcode code 0 255
* clock held low so the latches follow the code
Vclk clks 0 0
Rclk clks clk 50
* high range, switched to low at 10 us
Vrange ranges 0 pwl(0 0 100n {vdd} 10u {vdd} 10.001u 0)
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
tran 10n 20u 0 10n uic
let diff = i(Vmp) - i(Vmn)
wrdata recovery.txt diff
.endc
.end

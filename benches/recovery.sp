huesteer bias recovery after power-up and after a range change
.include benches/codelines.spice
.include circuits/core.spice

* KLU solves the matrix: with Sparse 1.3 the operating point of the settled
* state failed its gmin and source stepping with the reduced-swing latches
* and fell back to the time-zero state (design note Matrix solver of the
* whole core)
.option klu

* supplies and reference ramp up together in 100 ns, and their dc values give the settled state
Vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
Vddd vddd 0 dc {vddd} pwl(0 0 100n {vddd})
Iref vdd iref dc 62.5u pwl(0 0 100n 62.5u)
Rref vdd iref 100meg

* static inputs through their source impedance
Vcode code 0 255
* clock held low so the latches follow the code
Vclk clks 0 0
Rclk clks clk 50
* high range, switched to low at 50 us
Vrange ranges 0 dc {vdd} pwl(0 0 100n {vdd} 50u {vdd} 50.001u 0)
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
* the bias settles with time constants near 0.5 us, and 100 ns steps read its
* recovery about 0.05 us earlier than 10 ns steps
tran 100n 100u 0 100n uic
let diff = i(Vmp) - i(Vmn)
wrdata recovery.txt diff

* final value of each window, from operating points in its range
op
let diff = i(Vmp) - i(Vmn)
alter Vrange dc = 0
op
let diff = i(Vmp) - i(Vmn)
setplot new
let window = vector(2)
setscale window
let final = vector(2)
let final[0] = op1.diff
let final[1] = op2.diff
wrdata recovery_final.txt final
.endc
.end

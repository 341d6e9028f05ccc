huesteer power-up with 100 ns ramps and a compliance-limited reference, code 255 held with CLK low
.include benches/codelines.spice
.include circuits/core.spice

* KLU solves the matrix: with Sparse 1.3 the operating point of the settled
* state failed its gmin and source stepping with the reduced-swing latches
* and fell back to the time-zero state (design note Matrix solver of the
* whole core)
.option klu

* supplies ramp up together in 100 ns, and their dc values give the settled state
Vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
Vddd vddd 0 dc {vddd} pwl(0 0 100n {vddd})

* reference from a pmos mirror on vdd, fed by an ideal current ramped with the supply
* The mirror cannot lift the pin above vdd, as a real reference could not, so a
* bias that takes no current during the ramp shows as a pin pinned near vdd.
Iin mirror 0 dc 62.5u pwl(0 0 100n 62.5u)
Xmirror mirror mirror vdd vdd sg13_lv_pmos w=10u l=2u ng=2
Xsource iref mirror vdd vdd sg13_lv_pmos w=10u l=2u ng=2

* static inputs through their source impedance, latches following the code
Vcode code 0 255
Vclk clks 0 0
Rclk clks clk 50
Vrange ranges 0 dc {vdd * high_range} pwl(0 0 100n {vdd * high_range})
Rrange ranges range 1k
Xlines code vddd l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 codelines

* dut and loads
Xdut l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 clk clkd range iref ioutp ioutn vdd 0 core
Vmp outp ioutp 0
Vmn outn ioutn 0
Rlp vdd outp 50 noisy=0
Rln vdd outn 50 noisy=0

.control
save i(Vmp) i(Vmn) v(vdd) v(iref)
tran 10n 25u 0 100n uic
let diff = i(Vmp) - i(Vmn)
let margin = v(vdd) - v(iref)
wrdata powerup.txt diff margin

* final value from the operating point
op
let diff = i(Vmp) - i(Vmn)
let margin = v(vdd) - v(iref)
setplot new
let point = vector(1)
setscale point
let final = op1.diff
let final_margin = op1.margin
wrdata powerup_final.txt final final_margin
.endc
.end

huesteer full-scale step settling, 2 pF and 50 ohm on each output
.include circuits/core.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdd iref 62.5u
Rref vdd iref 100meg

* clock falls at 2.5 ns in every 5 ns period, which moves the switches
Vclk clks 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
Rclk clks clk 50

* code 0, then 255 launched after the rising edge at 10 ns and 0 after 25 ns,
* msb1 alone after 30 ns and off again after 35 ns, then 255 and 0 in turn
* from 40 ns for the off level under toggling
Vstep steps 0 pwl(0 0 10.5n 0 10.55n {vddd} 25.5n {vddd} 25.55n 0 40.5n 0 40.55n {vddd} 45.5n {vddd} 45.55n 0 50.5n 0 50.55n {vddd} 55.5n {vddd} 55.55n 0)
Rstep steps step 50
Vmsb msbs 0 pwl(0 0 10.5n 0 10.55n {vddd} 25.5n {vddd} 25.55n 0 30.5n 0 30.55n {vddd} 35.5n {vddd} 35.55n 0 40.5n 0 40.55n {vddd} 45.5n {vddd} 45.55n 0 50.5n 0 50.55n {vddd} 55.5n {vddd} 55.55n 0)
Rmsb msbs msb 50
Vrange ranges 0 {vdd * high_range}
Rrange ranges range 1k

* line drivers as in the decoder, msb1's from its own source
Xb0 l0 msb vddd 0 sg13g2_buf_1
Xb1 l1 step vddd 0 sg13g2_buf_1
Xb2 l2 step vddd 0 sg13g2_buf_1
Xb3 l3 step vddd 0 sg13g2_buf_1
Xb4 l4 step vddd 0 sg13g2_buf_1
Xb5 l5 step vddd 0 sg13g2_buf_1
Xb6 l6 step vddd 0 sg13g2_buf_1
Xb7 l7 step vddd 0 sg13g2_buf_1
Xb8 l8 step vddd 0 sg13g2_buf_1
Xb9 l9 step vddd 0 sg13g2_buf_1
Xb10 l10 step vddd 0 sg13g2_buf_1
Xb11 l11 step vddd 0 sg13g2_buf_1
Xb12 l12 step vddd 0 sg13g2_buf_1
Xb13 l13 step vddd 0 sg13g2_buf_1
Xb14 l14 step vddd 0 sg13g2_buf_1
Xb15 l15 step vddd 0 sg13g2_buf_1
Xb16 l16 step vddd 0 sg13g2_buf_1
Xb17 l17 step vddd 0 sg13g2_buf_1
Xb18 l18 step vddd 0 sg13g2_buf_1
Xb19 l19 step vddd 0 sg13g2_buf_1

* dut and loads
Xdut l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 clk clkd range iref ioutp ioutn vdd 0 core
Vmp outp ioutp 0
Vmn outn ioutn 0
Rlp vdd outp 50
Rln vdd outn 50
Clp outp 0 2p
Cln outn 0 2p

.control
save v(outp) v(outn) v(clk) v(msbs) v(steps) v(vddd) v(xdut.xsources.voff) v(xdut.cell0) v(xdut.cell1) v(xdut.cell2) v(xdut.cell3) v(xdut.cell4) v(xdut.cell5) v(xdut.cell6) v(xdut.cell7) v(xdut.cell8) v(xdut.cell9) v(xdut.cell10) v(xdut.cell11) v(xdut.cell12) v(xdut.cell13) v(xdut.cell14) v(xdut.cell15) v(xdut.cell16) v(xdut.cell17) v(xdut.cell18) v(xdut.cell19)
tran 20p 62.7n
let vdiff = v(outp) - v(outn)
let code = (16 * v(msbs) + 239 * v(steps)) / v(vddd)
wrdata settling.txt vdiff v(clk) code v(xdut.xsources.voff) v(xdut.cell0) v(xdut.cell1) v(xdut.cell2) v(xdut.cell3) v(xdut.cell4) v(xdut.cell5) v(xdut.cell6) v(xdut.cell7) v(xdut.cell8) v(xdut.cell9) v(xdut.cell10) v(xdut.cell11) v(xdut.cell12) v(xdut.cell13) v(xdut.cell14) v(xdut.cell15) v(xdut.cell16) v(xdut.cell17) v(xdut.cell18) v(xdut.cell19)
.endc
.end

huesteer glitch impulse at the major carries, 2 pF and 50 ohm on each output
.include benches/codelines.spice
.include circuits/core.spice

* KLU solves the matrix: with this ngspice's default, Sparse 1.3, the run at
* fast_hot in the low range spent 77 times the factor time (design note Matrix
* solver of the whole core), and KLU printed the same figures there.
.option klu

* supplies and reference
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdd iref 62.5u
Rref vdd iref 100meg

* clock falls at 2.5 ns in every 5 ns period, which moves the switches
Vclk clks 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
Rclk clks clk 50
Vrange ranges 0 {vdd * high_range}
Rrange ranges range 1k

* codes launched 0.5 ns after a rising edge, each taking over at the next falling edge
* 127, then 128 at 7.5 ns, 127, 63, 64, 63, 0, 16 and 32 at 42.5 ns
Vcode code 0 pwl(0 127 5.5n 127 5.51n 128 10.5n 128 10.51n 127 15.5n 127 15.51n 63
+ 20.5n 63 20.51n 64 25.5n 64 25.51n 63 30.5n 63 30.51n 0 35.5n 0 35.51n 16
+ 40.5n 16 40.51n 32)
Xlines code vddd s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 codelines

* line drivers as in the decoder
Xb0 l0 s0 vddd 0 sg13g2_buf_1
Xb1 l1 s1 vddd 0 sg13g2_buf_1
Xb2 l2 s2 vddd 0 sg13g2_buf_1
Xb3 l3 s3 vddd 0 sg13g2_buf_1
Xb4 l4 s4 vddd 0 sg13g2_buf_1
Xb5 l5 s5 vddd 0 sg13g2_buf_1
Xb6 l6 s6 vddd 0 sg13g2_buf_1
Xb7 l7 s7 vddd 0 sg13g2_buf_1
Xb8 l8 s8 vddd 0 sg13g2_buf_1
Xb9 l9 s9 vddd 0 sg13g2_buf_1
Xb10 l10 s10 vddd 0 sg13g2_buf_1
Xb11 l11 s11 vddd 0 sg13g2_buf_1
Xb12 l12 s12 vddd 0 sg13g2_buf_1
Xb13 l13 s13 vddd 0 sg13g2_buf_1
Xb14 l14 s14 vddd 0 sg13g2_buf_1
Xb15 l15 s15 vddd 0 sg13g2_buf_1
Xb16 l16 s16 vddd 0 sg13g2_buf_1
Xb17 l17 s17 vddd 0 sg13g2_buf_1
Xb18 l18 s18 vddd 0 sg13g2_buf_1
Xb19 l19 s19 vddd 0 sg13g2_buf_1

* dut and loads
Xdut l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 clk clkd range iref ioutp ioutn vdd 0 core
Vmp outp ioutp 0
Vmn outn ioutn 0
Rlp vdd outp 50
Rln vdd outn 50
Clp outp 0 2p
Cln outn 0 2p

* the post reads the codes from v(code) and each cell's switching instant from its gate lines
.control
save v(outp) v(outn) v(clk) v(code) v(xdut.gp0) v(xdut.gp1) v(xdut.gp2) v(xdut.gp3) v(xdut.gp4) v(xdut.gp5) v(xdut.gp6) v(xdut.gp7) v(xdut.gp8) v(xdut.gp9) v(xdut.gp10) v(xdut.gp11) v(xdut.gp12) v(xdut.gp13) v(xdut.gp14) v(xdut.gp15) v(xdut.gp16) v(xdut.gp17) v(xdut.gp18) v(xdut.gp19) v(xdut.gn0) v(xdut.gn1) v(xdut.gn2) v(xdut.gn3) v(xdut.gn4) v(xdut.gn5) v(xdut.gn6) v(xdut.gn7) v(xdut.gn8) v(xdut.gn9) v(xdut.gn10) v(xdut.gn11) v(xdut.gn12) v(xdut.gn13) v(xdut.gn14) v(xdut.gn15) v(xdut.gn16) v(xdut.gn17) v(xdut.gn18) v(xdut.gn19)
tran 20p 47.6n
let vdiff = v(outp) - v(outn)
wrdata glitch.txt vdiff v(clk) v(code) v(xdut.gp0) v(xdut.gp1) v(xdut.gp2) v(xdut.gp3) v(xdut.gp4) v(xdut.gp5) v(xdut.gp6) v(xdut.gp7) v(xdut.gp8) v(xdut.gp9) v(xdut.gp10) v(xdut.gp11) v(xdut.gp12) v(xdut.gp13) v(xdut.gp14) v(xdut.gp15) v(xdut.gp16) v(xdut.gp17) v(xdut.gp18) v(xdut.gp19) v(xdut.gn0) v(xdut.gn1) v(xdut.gn2) v(xdut.gn3) v(xdut.gn4) v(xdut.gn5) v(xdut.gn6) v(xdut.gn7) v(xdut.gn8) v(xdut.gn9) v(xdut.gn10) v(xdut.gn11) v(xdut.gn12) v(xdut.gn13) v(xdut.gn14) v(xdut.gn15) v(xdut.gn16) v(xdut.gn17) v(xdut.gn18) v(xdut.gn19)
.endc
.end

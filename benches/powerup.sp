huesteer power-up with CLK held high, reset low, then the first falling edge of CLK
.include circuits/core.spice
.include circuits/huesteer.spice

* supplies and reference ramp up together in 1 us
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vddd vddd 0 dc {vddd} pwl(0 0 1u {vddd})
Iref vdd iref dc 62.5u pwl(0 0 1u 62.5u)
Rref vdd iref 100meg

* CLK rises with the supply and stays high, so the latches hold whatever state they
* powered up in; its first falling edge comes at 10 us, after the bias has recovered
* (recovery row, 4.03 us at most), and it then stays low
Vclk clks 0 dc {vdd} pwl(0 0 1u {vdd} 10u {vdd} 10.00005u 0)
Rclk clks clk 50
* reset held low all the while, which sets the decoder at code 128; D at 0
Vrst rst_n 0 0
Vd d0 0 0
Vrange ranges 0 dc {vdd * high_range} pwl(0 0 1u {vdd * high_range})
Rrange ranges range 1k

* dut and loads, as in the dac bench
Xdut d0 d0 d0 d0 d0 d0 d0 d0 clk rst_n range iref ioutp ioutn vdd vddd 0 huesteer
Vmp outp ioutp 0
Vmn outn ioutn 0
Rlp vdd outp 50
Rln vdd outn 50
Clp outp 0 2p
Cln outn 0 2p

.control
save i(Vmp) i(Vmn)
* steps of at most 100 ns through the held part, every node from 0 V, as in the
* recovery bench; the falling edge is a breakpoint
tran 0.1n 10.02u 0 100n uic
let diff = i(Vmp) - i(Vmn)
wrdata powerup.txt diff
.endc
.end

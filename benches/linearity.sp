huesteer static transfer from per-cell currents against the output voltage
.include benches/codelines.spice
.include circuits/core.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdd iref 62.5u
Rref vdd iref 100meg

* static inputs through their source impedance
Vcode code 0 255
* clock held low so the latches are transparent
Vclk clks 0 0
Rclk clks clk 50
Vrange ranges 0 {vdd * high_range}
Rrange ranges range 1k
Xlines code vddd l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 codelines

* dut and loads
Xdut l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 clk clkd range iref ioutp ioutn vdd 0 core
Vmp outp ioutp 0
Vmn outn ioutn 0
* the loads return to their own source, which is swept to move the output voltage
Vload load0 0 {vdd}
Vshift load load0 0
Rlp load outp 50 noisy=0
Rln load outn 50 noisy=0

.control
save v(outp) v(outn) v(load) @n.xdut.xswitch0.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch0.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch1.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch1.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch2.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch2.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch3.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch3.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch4.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch4.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch5.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch5.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch6.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch6.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch7.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch7.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch8.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch8.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch9.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch9.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch10.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch10.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch11.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch11.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch12.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch12.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch13.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch13.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch14.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch14.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch15.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch15.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch16.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch16.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch17.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch17.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch18.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch18.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch19.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch19.xmn.nsg13_lv_nmos[ids]
dc Vshift -0.12 0.12 0.02
wrdata linearity_255.txt v(outp) v(outn) @n.xdut.xswitch0.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch0.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch1.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch1.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch2.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch2.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch3.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch3.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch4.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch4.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch5.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch5.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch6.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch6.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch7.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch7.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch8.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch8.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch9.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch9.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch10.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch10.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch11.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch11.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch12.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch12.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch13.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch13.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch14.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch14.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch15.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch15.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch16.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch16.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch17.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch17.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch18.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch18.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch19.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch19.xmn.nsg13_lv_nmos[ids]
alter Vcode dc = 0
dc Vshift -0.12 0.12 0.02
wrdata linearity_0.txt v(outp) v(outn) @n.xdut.xswitch0.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch0.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch1.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch1.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch2.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch2.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch3.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch3.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch4.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch4.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch5.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch5.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch6.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch6.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch7.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch7.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch8.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch8.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch9.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch9.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch10.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch10.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch11.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch11.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch12.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch12.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch13.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch13.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch14.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch14.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch15.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch15.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch16.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch16.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch17.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch17.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch18.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch18.xmn.nsg13_lv_nmos[ids] @n.xdut.xswitch19.xmp.nsg13_lv_nmos[ids] @n.xdut.xswitch19.xmn.nsg13_lv_nmos[ids]
.endc
.end

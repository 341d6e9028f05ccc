* huesteer clock buffer
.subckt clock clk clkl clklb clkd vdd vss

* latch clock
XN1 a clk vss vss sg13_lv_nmos w=2.96u l=0.13u ng=2 $ delay_inverter slow_cold fo4
XP1 a clk vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=2 $ delay_inverter slow_cold fo4
XN2 clkl a vss vss sg13_lv_nmos w=8.88u l=0.13u ng=6 $ delay_inverter slow_cold fo8
XP2 clkl a vdd vdd sg13_lv_pmos w=13.44u l=0.13u ng=6 $ delay_inverter slow_cold fo8

* latch clock complement
* A single stage from the pin, so clklb opens the latches ahead of clkl (by
* about 50 ps at slow_cold). The rising switch gate starts on clklb, and the
* falling one waits for its own delayed feedback, which is slower than clkl.
XN3 clklb clk vss vss sg13_lv_nmos w=5.92u l=0.13u ng=4 $ delay_inverter slow_cold fo8
XP3 clklb clk vdd vdd sg13_lv_pmos w=8.96u l=0.13u ng=4 $ delay_inverter slow_cold fo8

* decoder clock
XN5 b a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ delay_inverter slow_cold fo1
XP5 b a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ delay_inverter slow_cold fo1
XN6 c b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ delay_inverter slow_cold fo2
XP6 c b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ delay_inverter slow_cold fo2
XN7 clkd c vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 $ delay_inverter slow_cold fo8
XP7 clkd c vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 $ delay_inverter slow_cold fo8

* estimated wire loads, 2 fF per 10 um latch pitch over 20 latches
Cwl clkl vss 40f
Cwlb clklb vss 40f
Cwd clkd vss 20f
.ends clock

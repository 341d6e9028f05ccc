huesteer output capacitance and IREF pin voltage, code held, latches transparent
.include benches/codelines.spice
.include circuits/core.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdd iref 62.5u
Rref vdd iref 100meg

* static inputs through their source impedance
Vcode code 0 0
* clock held low so the latches are transparent and the switches follow the code
Vclk clks 0 0
Rclk clks clk 50
Vrange ranges 0 {vdd * high_range}
Rrange ranges range 1k
Xlines code vddd l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 codelines

* dut and loads
Xdut l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 clk clkd range iref ioutp ioutn vdd 0 core
Rlp vdd ioutp 50
Rln vdd ioutn 50

* test currents into each pin, one at a time
* The loads and source resistors stay on, so every pin sits at its own operating
* point. They add only a real part to the admittance 1 / v(pin).
Itestioutp 0 ioutp dc 0 ac 0
Itestioutn 0 ioutn dc 0 ac 0
Itestclk 0 clk dc 0 ac 0
Itestrange 0 range dc 0 ac 0

.control
foreach code 0 255
  alter Vcode dc = $code

  * operating point
  op
  let iref_v = v(iref)
  let iref_margin_v = v(vdd) - v(iref)
  let outp_v = v(ioutp)
  let outn_v = v(ioutn)
  echo "iref_code{$code}_v = $&iref_v"
  echo "iref_margin_code{$code}_v = $&iref_margin_v"
  echo "outp_code{$code}_v = $&outp_v"
  echo "outn_code{$code}_v = $&outn_v"

  * capacitance of each pin
  foreach pin ioutp ioutn clk range
    alter @Itestioutp[acmag] = 0
    alter @Itestioutn[acmag] = 0
    alter @Itestclk[acmag] = 0
    alter @Itestrange[acmag] = 0
    alter @Itest{$pin}[acmag] = 1
    ac dec 1 1meg 100meg
    let cap = imag(1 / v({$pin})) / (2 * pi * real(frequency)) * 1e15
    let c1meg = cap[0]
    let c10meg = cap[1]
    let c100meg = cap[2]
    echo "cap_{$pin}_code{$code}_1meg_ff = $&c1meg"
    echo "cap_{$pin}_code{$code}_10meg_ff = $&c10meg"
    echo "cap_{$pin}_code{$code}_100meg_ff = $&c100meg"
  end
end
.endc
.end

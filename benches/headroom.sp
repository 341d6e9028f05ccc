huesteer unit and switch headroom at code 255 with the output at its lowest
.include circuits/unit.spice
.include circuits/switch.spice

* supplies and reference
* the supply and both outputs ride on Vstep, which the sensitivity run moves
Vstep step 0 0
Vdd vdd step {vdd}
Iref vdd iref 62.5u
Rref vdd iref 100meg
Vrange ranges 0 {vdd * high_range}
Rrange ranges range 1k
Xbias iref range vbn vbc vdd 0 bias

* outputs at code 255, the on side 255 I_LSB below the supply through 50 ohm
Vlow outp step {vdd - 50 * 255 * 62.5u / (8 + 24 * (1 - high_range))}
Vhigh outn step {vdd}

* switch gates as the latch drives them
Vgon gons 0 {vdd}
Rgon gons gon 1k
Rgoff goff 0 1k

* msb cell, four units on one switch pair
Xu1 cm vbn vbc 0 unit
Xu2 cm vbn vbc 0 unit
Xu3 cm vbn vbc 0 unit
Xu4 cm vbn vbc 0 unit
Xsm outp outn gon goff cm 0 switch w=24u ng=12

* isb cell
Xu5 ci vbn vbc 0 unit
Xsi outp outn gon goff ci 0 switch w=6u ng=3

* 1 lsb cell, one finger of a unit
Xc1 cb vbc nb 0 sg13_lv_nmos w=2.5u l=0.2u ng=1
Xs1 nb vbn 0 0 sg13_lv_nmos w=2.5u l=4u ng=1
Xsb outp outn gon goff cb 0 switch w=1.5u ng=1

* lowest vds - vdsat of the cascodes and sources, every cell weight
.control
op
let msb_cascode = @n.xu1.xmc1.nsg13_lv_nmos[vds] - @n.xu1.xmc1.nsg13_lv_nmos[vdss]
let msb_source = @n.xu1.xms1.nsg13_lv_nmos[vds] - @n.xu1.xms1.nsg13_lv_nmos[vdss]
let isb_cascode = @n.xu5.xmc1.nsg13_lv_nmos[vds] - @n.xu5.xmc1.nsg13_lv_nmos[vdss]
let isb_source = @n.xu5.xms1.nsg13_lv_nmos[vds] - @n.xu5.xms1.nsg13_lv_nmos[vdss]
let lsb_cascode = @n.xc1.nsg13_lv_nmos[vds] - @n.xc1.nsg13_lv_nmos[vdss]
let lsb_source = @n.xs1.nsg13_lv_nmos[vds] - @n.xs1.nsg13_lv_nmos[vdss]
let margins = vector(6)
let margins[0] = msb_cascode
let margins[1] = msb_source
let margins[2] = isb_cascode
let margins[3] = isb_source
let margins[4] = lsb_cascode
let margins[5] = lsb_source
let headroom_mv = vecmin(margins) * 1000
echo "headroom_mv = $&headroom_mv"
let common_msb_v = v(cm)
let common_lsb_v = v(cb)
echo "common_msb_v = $&common_msb_v"
echo "common_lsb_v = $&common_lsb_v"

* full-scale supply sensitivity, supply and outputs 50 mV higher
let fsbase = 0 - i(Vlow)
set fsbase = "$&fsbase"
alter Vstep dc = 0.05
op
let fsnow = 0 - i(Vlow)
let supply_pct_per_v = (fsnow - $fsbase) / $fsbase / 0.05 * 100
echo "supply_pct_per_v = $&supply_pct_per_v"
.endc
.end

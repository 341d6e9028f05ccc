huesteer unit and switch headroom at code 255 with the output at its lowest
.include circuits/unit.spice
.include circuits/switch.spice
.include circuits/latch.spice
.include circuits/offlevel.spice

* supplies and reference, IREF scaled over its specified range
* the supply and both outputs ride on Vstep, which the sensitivity run moves
Vstep step 0 0
Vdd vdd step {vdd}
Iref vdd iref {62.5u * iref_scale}
Rref vdd iref 100meg
Vrange ranges 0 {vdd * high_range}
Rrange ranges range 1k
Xbias iref range vbn vbc vdd 0 bias
Xoff voff voff vbn vbc vdd 0 offlevel

* outputs at code 255, the on side 255 I_LSB below the supply through 50 ohm
Vlow outp step {vdd - 50 * 255 * 62.5u * iref_scale / (8 + 24 * (1 - high_range))}
Vhigh outn step {vdd}

* open nets held at each output's voltage; their current is the shunt that the
* options put on every net, taken off each drain reading below
Vrefp outp refp 0
Vrefn outn refn 0

* latches transparent with their lines high, so each switch gate sits at the
* latch's own high level, as in the core
Vclk clk 0 0
Vclkb clkb vdd 0
Vline lines 0 {vddd}
Rline lines line 1k

* msb cell, four units on one switch pair
Xu1 cm vbn vbc 0 unit
Xu2 cm vbn vbc 0 unit
Xu3 cm vbn vbc 0 unit
Xu4 cm vbn vbc 0 unit
xlatch0 line clk clkb gpm gnm voff vdd 0 latch wp=8u nf=4 wd=1.5u wc=1u buffer=3
Xsm dpm dnm gpm gnm cm 0 switch w=24u ng=12
Vpm outp dpm 0
Vnm outn dnm 0

* isb cell
Xu5 ci vbn vbc 0 unit
xlatch15 line clk clkb gpi gni voff vdd 0 latch wp=2u nf=1 wd=0.6u wc=0.4u buffer=2.6
Xsi dpi dni gpi gni ci 0 switch w=6u ng=3
Vpi outp dpi 0
Vni outn dni 0

* 1 lsb cell, one finger of a unit, typed here because the drawn bias that holds
* the finger subcircuit is simulated from its flat extraction
XMCB cb vbc nb 0 sg13_lv_nmos w=2.5u l=0.2u ng=1
XMSB nb vbn 0 0 sg13_lv_nmos w=2.5u l=4u ng=1
xlatch19 line clk clkb gpb gnb voff vdd 0 latch wp=0.4u nf=1 wd=0.4u wc=0.3u buffer=3
Xsb dpb dnb gpb gnb cb 0 switch w=1.5u ng=1
Vpb outp dpb 0
Vnb outn dnb 0

* lowest vds - vdsat of the cascodes and sources, every cell weight
.control
op
let msb_cascode = @n.xu1.xmc1.nsg13_lv_nmos[vds] - @n.xu1.xmc1.nsg13_lv_nmos[vdss]
let msb_source = @n.xu1.xms1.nsg13_lv_nmos[vds] - @n.xu1.xms1.nsg13_lv_nmos[vdss]
let isb_cascode = @n.xu5.xmc1.nsg13_lv_nmos[vds] - @n.xu5.xmc1.nsg13_lv_nmos[vdss]
let isb_source = @n.xu5.xms1.nsg13_lv_nmos[vds] - @n.xu5.xms1.nsg13_lv_nmos[vdss]
let lsb_cascode = @n.xmcb.nsg13_lv_nmos[vds] - @n.xmcb.nsg13_lv_nmos[vdss]
let lsb_source = @n.xmsb.nsg13_lv_nmos[vds] - @n.xmsb.nsg13_lv_nmos[vdss]
let margins = vector(6)
let margins[0] = msb_cascode
let margins[1] = msb_source
let margins[2] = isb_cascode
let margins[3] = isb_source
let margins[4] = lsb_cascode
let margins[5] = lsb_source
let headroom_mv = vecmin(margins) * 1000
echo "headroom_mv = $&headroom_mv"
let msb_cascode_mv = msb_cascode * 1000
let msb_source_mv = msb_source * 1000
let isb_cascode_mv = isb_cascode * 1000
let isb_source_mv = isb_source * 1000
let lsb_cascode_mv = lsb_cascode * 1000
let lsb_source_mv = lsb_source * 1000
echo "msb_cascode_mv = $&msb_cascode_mv"
echo "msb_source_mv = $&msb_source_mv"
echo "isb_cascode_mv = $&isb_cascode_mv"
echo "isb_source_mv = $&isb_source_mv"
echo "lsb_cascode_mv = $&lsb_cascode_mv"
echo "lsb_source_mv = $&lsb_source_mv"
let gate_msb_v = v(gpm)
let gate_lsb_v = v(gpb)
let vbn_v = v(vbn)
let vbc_v = v(vbc)
echo "gate_msb_v = $&gate_msb_v"
echo "gate_lsb_v = $&gate_lsb_v"
echo "vbn_v = $&vbn_v"
echo "vbc_v = $&vbc_v"
let common_msb_v = v(cm)
let common_lsb_v = v(cb)
echo "common_msb_v = $&common_msb_v"
echo "common_lsb_v = $&common_lsb_v"

* share of each cell's current through its off switch, read at the switch drains
let msb_on = i(vpm) - i(vrefp)
let msb_off = i(vnm) - i(vrefn)
let isb_on = i(vpi) - i(vrefp)
let isb_off = i(vni) - i(vrefn)
let lsb_on = i(vpb) - i(vrefp)
let lsb_off = i(vnb) - i(vrefn)
let msb_off_share_pct = msb_off / (msb_on + msb_off) * 100
let isb_off_share_pct = isb_off / (isb_on + isb_off) * 100
let lsb_off_share_pct = lsb_off / (lsb_on + lsb_off) * 100
let shares = vector(3)
let shares[0] = msb_off_share_pct
let shares[1] = isb_off_share_pct
let shares[2] = lsb_off_share_pct
let off_share_pct = vecmax(shares)
echo "off_share_pct = $&off_share_pct"
echo "msb_off_share_pct = $&msb_off_share_pct"
echo "isb_off_share_pct = $&isb_off_share_pct"
echo "lsb_off_share_pct = $&lsb_off_share_pct"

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

* huesteer bias generator
.subckt bias iref range vbn vbc vdd vss

* range decode
XMRN rangeb range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum inverter, static pin
XMRP rangeb range vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum inverter, static pin

* reference diode, 8 fingers always in
* The reference cascodes take their gate from vbcr ahead of the filter. Behind it they
* left IREF only the lift resistor for the first microsecond of a power-up, and the pin
* rose above VDD.
XF1 iref vbnr vbcr vss finger
XF2 iref vbnr vbcr vss finger
XF3 iref vbnr vbcr vss finger
XF4 iref vbnr vbcr vss finger
XF5 iref vbnr vbcr vss finger
XF6 iref vbnr vbcr vss finger
XF7 iref vbnr vbcr vss finger
XF8 vbnr vbnr vbcr vss finger ; sinks the lift current

* low-range fingers, 24 more, joined through the range switches
XF9 low vbnr vbcr vss finger
XF10 low vbnr vbcr vss finger
XF11 low vbnr vbcr vss finger
XF12 low vbnr vbcr vss finger
XF13 low vbnr vbcr vss finger
XF14 low vbnr vbcr vss finger
XF15 low vbnr vbcr vss finger
XF16 low vbnr vbcr vss finger
XF17 low vbnr vbcr vss finger
XF18 low vbnr vbcr vss finger
XF19 low vbnr vbcr vss finger
XF20 low vbnr vbcr vss finger
XF21 low vbnr vbcr vss finger
XF22 low vbnr vbcr vss finger
XF23 low vbnr vbcr vss finger
XF24 low vbnr vbcr vss finger
XF25 low vbnr vbcr vss finger
XF26 low vbnr vbcr vss finger
XF27 low vbnr vbcr vss finger
XF28 low vbnr vbcr vss finger
XF29 low vbnr vbcr vss finger
XF30 lowr vbnr vbcr vss finger ; sinks the lift current in the low range
XF31 lowr vbnr vbcr vss finger ; sinks the lift current in the low range
XF32 lowr vbnr vbcr vss finger ; sinks the lift current in the low range
* trim finger, a fifth of a finger more in the low range
* The units sit 0.3 % low against the reference in the high range and 0.2 % high in
* the low range, because their drains ride on the switches' common nodes while the
* reference drains sit at the IREF pin. The ratio read 3.963 to 3.977 over the corners.
XMTC low vbcr xt vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger cascode
XMTS xt vbnr vss vss sg13_lv_nmos w=2.5u l=20u ng=1 ; five times the unit source's length, about a fifth of its current
XMSW iref rangeb low vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 47 uA at 0.5 V overdrive, drop absorbed by the cascodes
XMLD low range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds the unused drains at vss, a floating node stalls the operating point
XMSR vbnr rangeb lowr vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 6 uA, drop absorbed by the cascodes
XMLR lowr range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds the unused drains at vss

* lift
* The reference cascodes' drains sit one lift above the sources' gates, so the
* cascodes stay saturated at fast_hot in the low range, where the gate voltage
* alone (0.28 V) is less than both devices' vdsat together. One finger's
* worth of current (7.8 uA in either range) returns through XRL, and its
* fingers are an eighth of the diode in both ranges, so their error cancels
* in the range ratio.
XRL iref vbnr vss rppd w=0.5u l=56u ; 29 kohm, 0.22 V at 7.8 uA

* cascode bias branch, 4 I_LSB high and 6 low, so vbc moves less than the sources' vdsat
XMK1 pg vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit source finger, no cascode so the branch starts with vbc at 0
XMK2 pg vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit source finger
XMK3 pg vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit source finger
XMK4 pg vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit source finger
XMK5 pgl vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit source finger, low range only
XMK6 pgl vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit source finger, low range only
XMKS pg rangeb pgl vss sg13_lv_nmos w=1u l=0.13u ng=1 ; switch for 4 uA
XMKD pgl range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds the unused drains at vss
XMPD pg pg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; gmid_pmos typical l=1 gm/id 7 at 31 uA
XMPO vbcr pg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; mirror of XMPD
XMB vbcr vbcr vss vss sg13_lv_nmos w=1.25u l=2u ng=1 ; 1.25u balances the unit cascode at ss, 1.08 V, 85 C and 75 uA against the unit source at slow_cold and 50 uA

* filters
XRN vbnr vbn vss rppd w=0.5u l=38u ; 19.4 kohm and flat over temperature, with the array gates about 0.4 us
* XCN returns to VDD so that the supply ramp precharges vbn. Charged through XRL alone,
* vbn held the IREF pin within 0.19 V of VDD 300 ns after a 100 ns power-up at slow_cold.
* Supply ripple above the filter corner reaches vbn at about 5/17 of its size.
XCN vbn vdd cap_cmim w=58u l=58u ; about 5 pF
XRC vbcr vbc vss rppd w=0.5u l=38u ; 19.4 kohm and flat over temperature
XCC vbc vss cap_cmim w=58u l=58u ; about 5 pF
.ends bias

* one finger of the unit (circuits/unit.spice), for the reference diode
* signoff takes a cell's subcircuits from its own schematic, and write_array.py and
* layout/array.py read the unit's device lines, so the finger is typed here and must
* follow the unit.
.subckt finger d vbn vbc vss
XMC d vbc n vss sg13_lv_nmos w=2.5u l=0.2u ng=1
XMS n vbn vss vss sg13_lv_nmos w=2.5u l=4u ng=1
.ends finger

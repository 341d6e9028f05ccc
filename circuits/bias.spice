* huesteer bias generator
.subckt bias iref range vbn vbc vdd vss

* range decode
XMRN rangeb range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum inverter, static pin
XMRP rangeb range vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum inverter, static pin

* reference diode, 8 fingers always in
XMC1 iref vbc x1 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS1 x1 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC2 iref vbc x2 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS2 x2 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC3 iref vbc x3 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS3 x3 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC4 iref vbc x4 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS4 x4 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC5 iref vbc x5 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS5 x5 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC6 iref vbc x6 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS6 x6 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC7 iref vbc x7 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS7 x7 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC8 vbnr vbc x8 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger, sinks the lift current
XMS8 x8 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger

* low-range fingers, 24 more, joined through the range switches
XMC9 low vbc x9 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS9 x9 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC10 low vbc x10 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS10 x10 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC11 low vbc x11 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS11 x11 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC12 low vbc x12 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS12 x12 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC13 low vbc x13 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS13 x13 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC14 low vbc x14 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS14 x14 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC15 low vbc x15 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS15 x15 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC16 low vbc x16 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS16 x16 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC17 low vbc x17 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS17 x17 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC18 low vbc x18 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS18 x18 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC19 low vbc x19 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS19 x19 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC20 low vbc x20 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS20 x20 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC21 low vbc x21 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS21 x21 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC22 low vbc x22 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS22 x22 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC23 low vbc x23 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS23 x23 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC24 low vbc x24 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS24 x24 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC25 low vbc x25 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS25 x25 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC26 low vbc x26 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS26 x26 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC27 low vbc x27 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS27 x27 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC28 low vbc x28 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS28 x28 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC29 low vbc x29 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger
XMS29 x29 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC30 lowr vbc x30 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger, sinks the lift current in the low range
XMS30 x30 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC31 lowr vbc x31 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger, sinks the lift current in the low range
XMS31 x31 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
XMC32 lowr vbc x32 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger, sinks the lift current in the low range
XMS32 x32 vbnr vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger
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
XMB vbcr vbcr vss vss sg13_lv_nmos w=1.15u l=2u ng=1 ; gmid_nmos typical l=2 vgs 0.80 at 31 uA, unit source vds 0.35 high and 0.26 low

* filters
XRN vbnr vbn vss rppd w=0.5u l=38u ; 19.4 kohm and flat over temperature, with the array gates about 0.4 us
XCN vbn vss cap_cmim w=58u l=58u ; about 5 pF
XRC vbcr vbc vss rppd w=0.5u l=38u ; 19.4 kohm and flat over temperature
XCC vbc vss cap_cmim w=58u l=58u ; about 5 pF
.ends bias

* huesteer switch-gate off level
.subckt offlevel voff sense vbn vbc vdd vss

* replica of an on switch at the switches' current density, from four fingers
* of the bias so that it follows IREF and RANGE
XMON vdd vdd x vss sg13_lv_nmos w=6u l=0.2u ng=3 ; msb switch density, 1.5 um per finger current
XSC1 x vbc n1 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; unit finger cascode
XSS1 n1 vbn vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; unit finger source
XSC2 x vbc n2 vss sg13_lv_nmos w=2.5u l=0.2u ng=1
XSS2 n2 vbn vss vss sg13_lv_nmos w=2.5u l=4u ng=1
XSC3 x vbc n3 vss sg13_lv_nmos w=2.5u l=0.2u ng=1
XSS3 n3 vbn vss vss sg13_lv_nmos w=2.5u l=4u ng=1
XSC4 x vbc n4 vss sg13_lv_nmos w=2.5u l=0.2u ng=1
XSS4 n4 vbn vss vss sg13_lv_nmos w=2.5u l=4u ng=1

* replica of an off switch at 1/4000 of that density
* Its gate is the port sense, which the core ties to voff, so that a bench can
* open the loop there.
XMOFF d2 sense x vss sg13_lv_nmos w=240u l=0.2u ng=120 ; 4000 x 1.5 um over 25

* folded cascode, voff settles where xmoff takes one unit (a 25th of a finger)
XIA1 ia vbn vss vss sg13_lv_nmos w=0.5u l=20u ng=1 ; a 25th of a finger
XIA2 ia vbn vss vss sg13_lv_nmos w=0.5u l=20u ng=1 ; a 25th of a finger
XPA ia ia vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; mirror of two units
XPB d2 ia vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; two units into d2
XPC z x d2 vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; gate on x holds xmoff's drain one vsg above its source
XIB z vbn vss vss sg13_lv_nmos w=0.5u l=20u ng=1 ; one unit out of z

* dominant pole on z, to vdd so that voff follows the supply
XCZ vdd z vdd vdd sg13_lv_pmos w=65u l=2u ng=5 ; about 2 pF

* output follower, pull-up and decoupling
* A full-scale step drops 17 gate lines by the swing and dumps 0.4 to 0.6 pC
* into voff within about 150 ps, which only local capacitance can take. The
* follower then returns voff within a few nanoseconds, and the loop through
* xmoff trims its level within a few microseconds.
XPS vss z voff vdd sg13_lv_pmos w=60u l=0.13u ng=12 ; gm/id 15 at 150 uA, about 450 ohm, sinks the gates' discharge
XRU vdd voff vss rppd w=2u l=15.4u ; 2 kohm, the swing over it sets 110 to 200 uA in the follower
XCL1 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10 ; 20 of these, about 20 pF in inversion: 0.6 pC lifts voff by 20 mV at most; l=1u keeps the channel's rc near 10 ps
XCL2 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10
XCL3 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10
XCL4 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10
XCL5 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10
XCL6 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10
XCL7 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10
XCL8 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10
XCL9 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10
XCL10 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10
XCL11 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10
XCL12 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10
XCL13 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10
XCL14 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10
XCL15 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10
XCL16 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10
XCL17 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10
XCL18 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10
XCL19 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10
XCL20 vss voff vss vss sg13_lv_nmos w=100u l=1u ng=10
.ends offlevel

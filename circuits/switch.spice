* huesteer differential current switch
.subckt switch outp outn gp gn common vss w=8u ng=4
XMP outp gp common vss sg13_lv_nmos w={w} l=0.2u ng={ng} ; gmid_nmos slow_cold l=0.2 vds=0.6 gm/id 11.7, vgs 0.60 at 125 uA for w=8u
XMN outn gn common vss sg13_lv_nmos w={w} l=0.2u ng={ng} ; matched to XMP

* gate feedthrough neutralizers
* Each gate also drives a device on the opposite output, drain and source both
* on that output. Its gate stays below the output plus 0.1 V, so it never forms
* a channel, and the on-gate keeps VDD for the cascode's headroom. At half the
* switch's width its two overlap edges match the switch's C_gd, but a switch
* that turns on also sends part of its channel charge out through the drain,
* and the low range kept a -65 dBc third harmonic at slow_cold; 0.6 of the
* width brings it to -67 dBc.
XNP outn gp outn vss sg13_lv_nmos w={0.6*w} l=0.2u ng={ng} ; 0.6 of XMP, feeds gp into outn
XNN outp gn outp vss sg13_lv_nmos w={0.6*w} l=0.2u ng={ng} ; 0.6 of XMN, feeds gn into outp
.ends switch

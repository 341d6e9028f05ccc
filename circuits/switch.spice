* huesteer differential current switch
.subckt switch outp outn gp gn common vss w=8u ng=4
XMP outp gp common vss sg13_lv_nmos w={w} l=0.2u ng={ng} ; gmid_nmos slow_cold l=0.2 vds=0.6 gm/id 11.7, vgs 0.60 at 125 uA for w=8u
XMN outn gn common vss sg13_lv_nmos w={w} l=0.2u ng={ng} ; matched to XMP

* gate feedthrough neutralizers
* Each gate also drives a half-width device on the opposite output, drain and
* source both on that output, so it adds the overlap of two edges, the same
* C_gd as the switch. Its gate stays below the output plus 0.1 V, so it never
* forms a channel. The charge of a full gate swing then reaches both outputs
* alike and the on-gate keeps VDD for the cascode's headroom.
XNP outn gp outn vss sg13_lv_nmos w={w/2} l=0.2u ng={ng} ; half of XMP, feeds gp into outn
XNN outp gn outp vss sg13_lv_nmos w={w/2} l=0.2u ng={ng} ; half of XMN, feeds gn into outp
.ends switch

* huesteer differential current switch
.subckt switch outp outn gp gn common vss w=8u ng=4
XMP outp gp common vss sg13_lv_nmos w={w} l=0.2u ng={ng} ; gmid_nmos slow_cold l=0.2 vds=0.6 gm/id 11.7, vgs 0.60 at 125 uA for w=8u
XMN outn gn common vss sg13_lv_nmos w={w} l=0.2u ng={ng} ; matched to XMP
.ends switch

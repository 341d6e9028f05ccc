* huesteer unit current source
.subckt unit d vbn vbc vss
XMC1 d vbc n1 vss sg13_lv_nmos w=1.5u l=0.5u ng=1 ; gmid_nmos slow_cold l=0.5 vds=0.15 gm/id 14 at 7.8 uA
XMS1 n1 vbn vss vss sg13_lv_nmos w=1.5u l=4u ng=1 ; gmid_nmos slow_cold l=4 vds=0.3 gm/id 12.5 at 1.95 uA, 1.0% unit sigma
XMC2 d vbc n2 vss sg13_lv_nmos w=1.5u l=0.5u ng=1 ; as finger 1
XMS2 n2 vbn vss vss sg13_lv_nmos w=1.5u l=4u ng=1 ; as finger 1
XMC3 d vbc n3 vss sg13_lv_nmos w=1.5u l=0.5u ng=1 ; as finger 1
XMS3 n3 vbn vss vss sg13_lv_nmos w=1.5u l=4u ng=1 ; as finger 1
XMC4 d vbc n4 vss sg13_lv_nmos w=1.5u l=0.5u ng=1 ; as finger 1
XMS4 n4 vbn vss vss sg13_lv_nmos w=1.5u l=4u ng=1 ; as finger 1
.ends unit

* huesteer unit current source
.subckt unit d vbn vbc vss
XMC1 d vbc n1 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; slow_hot l=0.2 vdsat 0.19 V at 7.8 uA against 0.26 V at l=0.5, width of the source for one diffusion strip
XMS1 n1 vbn vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; slow_hot l=4 vdsat 0.30 V at 7.8 uA, slow_cold gm/id 8.6 over 10 um2 matches the old 1.5/4 finger
XMC2 d vbc n2 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; as finger 1
XMS2 n2 vbn vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; as finger 1
XMC3 d vbc n3 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; as finger 1
XMS3 n3 vbn vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; as finger 1
XMC4 d vbc n4 vss sg13_lv_nmos w=2.5u l=0.2u ng=1 ; as finger 1
XMS4 n4 vbn vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; as finger 1
.ends unit

* huesteer switch row, the 20 steering pairs and their neutralizers
.subckt switchrow ioutp ioutn gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gp19 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 gn19 cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18 cell19 vss

* Each device is written as m copies of its drawn finger, because the kit's
* model gives a multi-finger device the gate fringe of its outer edges only,
* while every drawn finger has fringe to its own diffusion (17.0 against
* 11.8 fF for an msb neutralizer). The copies share one mismatch draw, which
* the steering does not depend on.

* msb pairs, 125 uA in the high range
XMP0 ioutp gp0 cell0 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12 ; gmid_nmos slow_cold l=0.2 vds=0.6, vgs 0.60 V at 125 uA for 8u, three times wider for the hot headroom
XMN0 ioutn gn0 cell0 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12 ; matched to XMP0
XNP0 ioutn gp0 ioutn vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12 ; 0.6 of the switch, cancels its c_gd and part of its channel charge
XNN0 ioutp gn0 ioutp vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12 ; matched to XNP0
XMP1 ioutp gp1 cell1 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XMN1 ioutn gn1 cell1 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XNP1 ioutn gp1 ioutn vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XNN1 ioutp gn1 ioutp vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XMP2 ioutp gp2 cell2 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XMN2 ioutn gn2 cell2 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XNP2 ioutn gp2 ioutn vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XNN2 ioutp gn2 ioutp vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XMP3 ioutp gp3 cell3 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XMN3 ioutn gn3 cell3 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XNP3 ioutn gp3 ioutn vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XNN3 ioutp gn3 ioutp vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XMP4 ioutp gp4 cell4 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XMN4 ioutn gn4 cell4 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XNP4 ioutn gp4 ioutn vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XNN4 ioutp gn4 ioutp vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XMP5 ioutp gp5 cell5 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XMN5 ioutn gn5 cell5 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XNP5 ioutn gp5 ioutn vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XNN5 ioutp gn5 ioutp vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XMP6 ioutp gp6 cell6 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XMN6 ioutn gn6 cell6 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XNP6 ioutn gp6 ioutn vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XNN6 ioutp gn6 ioutp vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XMP7 ioutp gp7 cell7 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XMN7 ioutn gn7 cell7 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XNP7 ioutn gp7 ioutn vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XNN7 ioutp gn7 ioutp vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XMP8 ioutp gp8 cell8 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XMN8 ioutn gn8 cell8 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XNP8 ioutn gp8 ioutn vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XNN8 ioutp gn8 ioutp vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XMP9 ioutp gp9 cell9 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XMN9 ioutn gn9 cell9 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XNP9 ioutn gp9 ioutn vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XNN9 ioutp gn9 ioutp vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XMP10 ioutp gp10 cell10 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XMN10 ioutn gn10 cell10 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XNP10 ioutn gp10 ioutn vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XNN10 ioutp gn10 ioutp vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XMP11 ioutp gp11 cell11 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XMN11 ioutn gn11 cell11 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XNP11 ioutn gp11 ioutn vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XNN11 ioutp gn11 ioutp vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XMP12 ioutp gp12 cell12 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XMN12 ioutn gn12 cell12 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XNP12 ioutn gp12 ioutn vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XNN12 ioutp gn12 ioutp vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XMP13 ioutp gp13 cell13 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XMN13 ioutn gn13 cell13 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XNP13 ioutn gp13 ioutn vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XNN13 ioutp gn13 ioutp vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XMP14 ioutp gp14 cell14 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XMN14 ioutn gn14 cell14 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=12
XNP14 ioutn gp14 ioutn vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12
XNN14 ioutp gn14 ioutp vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=12

* isb pairs, a quarter of the msb
XMP15 ioutp gp15 cell15 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=3 ; a quarter of the msb switch at a quarter of its current, one vgs for every weight
XMN15 ioutn gn15 cell15 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=3 ; matched to XMP15
XNP15 ioutn gp15 ioutn vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=3 ; 0.6 of the switch
XNN15 ioutp gn15 ioutp vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=3 ; matched to XNP15
XMP16 ioutp gp16 cell16 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=3
XMN16 ioutn gn16 cell16 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=3
XNP16 ioutn gp16 ioutn vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=3
XNN16 ioutp gn16 ioutp vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=3
XMP17 ioutp gp17 cell17 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=3
XMN17 ioutn gn17 cell17 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=3
XNP17 ioutn gp17 ioutn vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=3
XNN17 ioutp gn17 ioutp vss sg13_lv_nmos w=1.2u l=0.2u ng=1 m=3

* binary pairs, 2 and 1 lsb
XMP18 ioutp gp18 cell18 vss sg13_lv_nmos w=3u l=0.2u ng=1 ; half the isb switch
XMN18 ioutn gn18 cell18 vss sg13_lv_nmos w=3u l=0.2u ng=1 ; matched to XMP18
XNP18 ioutn gp18 ioutn vss sg13_lv_nmos w=1.8u l=0.2u ng=1 ; 0.6 of the switch
XNN18 ioutp gn18 ioutp vss sg13_lv_nmos w=1.8u l=0.2u ng=1 ; matched to XNP18
XMP19 ioutp gp19 cell19 vss sg13_lv_nmos w=1.5u l=0.2u ng=1 ; half the 2 lsb switch
XMN19 ioutn gn19 cell19 vss sg13_lv_nmos w=1.5u l=0.2u ng=1 ; matched to XMP19
XNP19 ioutn gp19 ioutn vss sg13_lv_nmos w=0.9u l=0.2u ng=1 ; 0.6 of the switch
XNN19 ioutp gn19 ioutp vss sg13_lv_nmos w=0.9u l=0.2u ng=1 ; matched to XNP19
.ends switchrow

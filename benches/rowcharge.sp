huesteer switch row, differential charge of one msb pair steered across and back
* The rails sit on ideal sources, so the figure is the row's own charge and no load's.
* msb15 (cell 14) is the pair that turns. Every gate line crosses both rails over the
* same width, and the lines of msb15 carry the most extracted coupling to them.

* rails near the supply, read through zero-volt sources
Vrail rail 0 {vdd - 0.05}
Vmp rail ioutp 0
Vmn rail ioutn 0

* common nodes at the high-range cell currents
I0 cell0 0 125u
I1 cell1 0 125u
I2 cell2 0 125u
I3 cell3 0 125u
I4 cell4 0 125u
I5 cell5 0 125u
I6 cell6 0 125u
I7 cell7 0 125u
I8 cell8 0 125u
I9 cell9 0 125u
I10 cell10 0 125u
I11 cell11 0 125u
I12 cell12 0 125u
I13 cell13 0 125u
I14 cell14 0 125u
I15 cell15 0 31.25u
I16 cell16 0 31.25u
I17 cell17 0 31.25u
I18 cell18 0 15.625u
I19 cell19 0 7.8125u

* Every gate swings between VDD and the shared off level, held here at VDD - 0.3 V, near
* the typical level in the high range. The static pairs are steered to ioutn with their
* off gates at that level.
Voff off 0 {vdd - 0.3}
Vhigh high 0 {vdd}
* msb15 steered to ioutp at 1 ns and back at 4 ns, 50 ps edges that cross halfway
Vgp gp14 0 pwl(0 {vdd - 0.3} 1n {vdd - 0.3} 1.05n {vdd} 4n {vdd} 4.05n {vdd - 0.3})
Vgn gn14 0 pwl(0 {vdd} 1n {vdd} 1.05n {vdd - 0.3} 4n {vdd - 0.3} 4.05n {vdd})

Xdut ioutp ioutn off off off off off off off off off off off off off off gp14 off off off off off
+ high high high high high high high high high high high high high high gn14 high high high high high
+ cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18 cell19 0 switchrow

* charge of i(ioutp) - i(ioutn) against the ideal step at each crossing, from the
* settled levels before and after it
.control
set num_threads=1
save i(Vmp) i(Vmn)
tran 0.5p 7n 0 1p
let idiff = i(Vmp) - i(Vmn)
meas tran level0 avg idiff from=0.5n to=0.95n
meas tran level1 avg idiff from=3.4n to=3.95n
meas tran level2 avg idiff from=6.4n to=6.95n
meas tran area_up integ idiff from=0.5n to=3.95n
meas tran area_down integ idiff from=3.5n to=6.95n
let charge_up_fc = (area_up - level0 * 0.525n - level1 * 2.925n) * 1e15
let charge_down_fc = (area_down - level1 * 0.525n - level2 * 2.925n) * 1e15
let step_ua = (level1 - level0) * 1e6
let charge_fc = max(abs(charge_up_fc), abs(charge_down_fc))
echo "charge_up_fc = $&charge_up_fc"
echo "charge_down_fc = $&charge_down_fc"
echo "step_ua = $&step_ua"
echo "charge_fc = $&charge_fc"
wrdata rowcharge.txt idiff
.endc
.end

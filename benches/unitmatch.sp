huesteer unit current spread over mismatch, 16 schematic units on the bias

* supplies, reference and range
Vdd vdd 0 {vdd}
Iref vdd iref 62.5u
Rref vdd iref 100meg
Vrange ranges 0 {vdd * high_range}
Rrange ranges range 1k
Xbias iref range vbn vbc vdd 0 bias

* drains at the common node of a conducting switch pair, each through its own meter
Vdrain drain 0 0.55
Vm0 drain d0 0
Xu0 d0 vbn vbc 0 unit
Vm1 drain d1 0
Xu1 d1 vbn vbc 0 unit
Vm2 drain d2 0
Xu2 d2 vbn vbc 0 unit
Vm3 drain d3 0
Xu3 d3 vbn vbc 0 unit
Vm4 drain d4 0
Xu4 d4 vbn vbc 0 unit
Vm5 drain d5 0
Xu5 d5 vbn vbc 0 unit
Vm6 drain d6 0
Xu6 d6 vbn vbc 0 unit
Vm7 drain d7 0
Xu7 d7 vbn vbc 0 unit
Vm8 drain d8 0
Xu8 d8 vbn vbc 0 unit
Vm9 drain d9 0
Xu9 d9 vbn vbc 0 unit
Vm10 drain d10 0
Xu10 d10 vbn vbc 0 unit
Vm11 drain d11 0
Xu11 d11 vbn vbc 0 unit
Vm12 drain d12 0
Xu12 d12 vbn vbc 0 unit
Vm13 drain d13 0
Xu13 d13 vbn vbc 0 unit
Vm14 drain d14 0
Xu14 d14 vbn vbc 0 unit
Vm15 drain d15 0
Xu15 d15 vbn vbc 0 unit

.control
dc vdrain 0.55 0.55 0.01
wrdata unitmatch.txt i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12) i(vm13) i(vm14) i(vm15)
.endc
.end

IREF compliance at power-up
===========================

Failure
-------

The power-up bench ramps VDD, VDDD and IREF in 100 ns, with IREF from a PMOS
mirror on VDD. With the bias of commit e07a7ab (run ``build/work/bias/unrepaired``), VDD minus the IREF pin fell to
0.094 V at slow_cold in the high range from 200 ns after the ramp (limit
0.25 V), and the pin sat within 0.1 V of VDD until 0.3 us. The other five
runs passed, and the output recovered within 4.7 us everywhere, so the
``powerup`` row alone cannot see this failure.

Cause
-----

Two paths held the pin up. The reference cascodes took their gate from vbc
behind its filter (19.4 kohm and 5 pF plus the array's cascode gates), so the
reference could not sink IREF until that filter had charged. With the gates
moved to vbcr the margin only rose to 0.19 V, because the vbn filter (5 pF
plus about 12 pF of array gates) was charged from vbnr, and that current
came from IREF through the 29 kohm lift resistor. About 9 uA of charging
current lifted the pin by 0.27 V above its settled value.

A source follower from VDD to vbn, gated by the IREF pin, charged the filter
quickly but leaked into vbn in steady state and raised the low-range full
scale by 3.5 % at fast_hot. A vbn filter resistor three times larger gave
0.2499 V of margin and doubled the recovery time to 12.7 us. A diode-connected
NMOS across the lift resistor, from the IREF pin to vbnr, gave 0.200 V
(1/1 um) and 0.193 V (2/0.13 um) at slow_cold in the high range, because
at ss and -40 C it stays off at the 0.4 V that the lift then carries.

Fix
---

The reference cascodes take their gate from vbcr, ahead of the filter, and
the vbn filter capacitor XCN returns to VDD instead of VSS, so that the
supply ramp precharges vbn by about 5/17 of VDD and the lift resistor
carries little charging current. Neither change moves a DC operating point.
Supply ripple above the filter corner now reaches vbn at about 5/17 of its
size, which a supply rejection figure must show when one is specified.

The lowest margin is now 0.282 V (slow_cold, high range) and the longest
recovery 3.8 us (``signoff sim signoff/huesteer.toml powerup``).

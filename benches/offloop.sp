huesteer off-level loop gain, opened at the replica's gate
.include circuits/offlevel.spice
.include circuits/switch.spice

* supplies and reference
Vdd vdd 0 {vdd}
Iref vdd iref 62.5u
Rref vdd iref 100meg
Vrange ranges 0 {vdd * high_range}
Rrange ranges range 1k
Xbias iref range vbn vbc vdd 0 bias

* the loop opened at sense, closed for dc, with 1 V of ac in series
Xoff voff sense vbn vbc vdd 0 offlevel
Vinject sense voff dc 0 ac 1

* every off gate line of code 0 on voff, each pair at its cell's current
Ilsb vdd lsb {62.5u / (8 + 24 * (1 - high_range))}
Vlsb lsb 0 0
Xs0 vdd vdd voff vdd c0 0 switch w=24u ng=12
Xs1 vdd vdd voff vdd c1 0 switch w=24u ng=12
Xs2 vdd vdd voff vdd c2 0 switch w=24u ng=12
Xs3 vdd vdd voff vdd c3 0 switch w=24u ng=12
Xs4 vdd vdd voff vdd c4 0 switch w=24u ng=12
Xs5 vdd vdd voff vdd c5 0 switch w=24u ng=12
Xs6 vdd vdd voff vdd c6 0 switch w=24u ng=12
Xs7 vdd vdd voff vdd c7 0 switch w=24u ng=12
Xs8 vdd vdd voff vdd c8 0 switch w=24u ng=12
Xs9 vdd vdd voff vdd c9 0 switch w=24u ng=12
Xs10 vdd vdd voff vdd c10 0 switch w=24u ng=12
Xs11 vdd vdd voff vdd c11 0 switch w=24u ng=12
Xs12 vdd vdd voff vdd c12 0 switch w=24u ng=12
Xs13 vdd vdd voff vdd c13 0 switch w=24u ng=12
Xs14 vdd vdd voff vdd c14 0 switch w=24u ng=12
Xs15 vdd vdd voff vdd c15 0 switch w=6u ng=3
Xs16 vdd vdd voff vdd c16 0 switch w=6u ng=3
Xs17 vdd vdd voff vdd c17 0 switch w=6u ng=3
Xs18 vdd vdd voff vdd c18 0 switch w=3u ng=1
Xs19 vdd vdd voff vdd c19 0 switch w=1.5u ng=1
F0 c0 0 Vlsb 16
F1 c1 0 Vlsb 16
F2 c2 0 Vlsb 16
F3 c3 0 Vlsb 16
F4 c4 0 Vlsb 16
F5 c5 0 Vlsb 16
F6 c6 0 Vlsb 16
F7 c7 0 Vlsb 16
F8 c8 0 Vlsb 16
F9 c9 0 Vlsb 16
F10 c10 0 Vlsb 16
F11 c11 0 Vlsb 16
F12 c12 0 Vlsb 16
F13 c13 0 Vlsb 16
F14 c14 0 Vlsb 16
F15 c15 0 Vlsb 4
F16 c16 0 Vlsb 4
F17 c17 0 Vlsb 4
F18 c18 0 Vlsb 2
F19 c19 0 Vlsb 1

* loop gain -v(voff)/v(sense), its crossing and phase margin
.control
op
let swing_v = v(vdd) - v(voff)
echo "swing_v = $&swing_v"
ac dec 40 100 10g
let gain = -v(voff) / v(sense)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac unity_hz when gain_db=0 fall=1
meas ac unity_phase find phase_deg at=unity_hz
let dc_gain_db = gain_db[0]
let margin_deg = 180 + unity_phase
echo "dc_gain_db = $&dc_gain_db"
echo "unity_hz = $&unity_hz"
echo "margin_deg = $&margin_deg"
.endc
.end

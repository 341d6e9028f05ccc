huesteer bias recovery after a change of RANGE, on the array's gate load
.include circuits/array.spice
.include circuits/unit.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 62.5u
Rref vdd iref 100meg

* high range, low from 1 us to 51 us
Vrange ranges 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.001u 0 51u 0 51.001u {vdd})
Rrange ranges range 1k

* dut and the array's gates, its drains held at VDD - 0.1 V
* Vsn and Vsc stay at zero in the transient and step the gates for the band.
Xdut iref range vbn vbc vdd 0 bias
Vsn gn vbn 0
Vsc gc vbc 0
Vd vdd drain 0.1
Xarray drain drain drain drain drain drain drain drain drain drain drain drain drain drain drain drain drain drain
+ drain drain gn gc 0 array
* bias lines of the drawn array, from its capacitance-only extraction
Cwn gn 0 0.76p
Cwc gc 0 0.28p

.control
set num_threads=1
save v(vbn) v(vbc) i(Vd)
tran 10n 101u 0 20n

* final values and 0.5 LSB bands from the operating point of each range
* A 1 mV step on one gate line gives the array's slope. Its drains carry 255 I_LSB,
* and the band is the step that moves them by 0.5 I_LSB.
op
let idrain = i(Vd)
let vn = v(vbn)
let vc = v(vbc)
set high_i = $&idrain
set high_vbn = $&vn
set high_vbc = $&vc
alter Vsn dc = 1m
op
let band = 0.5 * $high_i / 255 / abs(i(Vd) - $high_i) * 1m
set high_band_vbn = $&band
alter Vsn dc = 0
alter Vsc dc = 1m
op
let band = 0.5 * $high_i / 255 / abs(i(Vd) - $high_i) * 1m
set high_band_vbc = $&band
alter Vsc dc = 0
alter Vrange dc = 0
op
let idrain = i(Vd)
let vn = v(vbn)
let vc = v(vbc)
set low_i = $&idrain
set low_vbn = $&vn
set low_vbc = $&vc
alter Vsn dc = 1m
op
let band = 0.5 * $low_i / 255 / abs(i(Vd) - $low_i) * 1m
set low_band_vbn = $&band
alter Vsn dc = 0
alter Vsc dc = 1m
op
let band = 0.5 * $low_i / 255 / abs(i(Vd) - $low_i) * 1m
set low_band_vbc = $&band

* last sample outside the band after each change
setplot tran1
let low = (time gt 1u) * (time lt 51u)
let high = time gt 51u
let last = vecmax(low * (abs(v(vbn) - $low_vbn) gt $low_band_vbn) * time)
let to_low_vbn_us = (last gt 0) * (last - 1u) * 1e6
let last = vecmax(low * (abs(v(vbc) - $low_vbc) gt $low_band_vbc) * time)
let to_low_vbc_us = (last gt 0) * (last - 1u) * 1e6
let last = vecmax(high * (abs(v(vbn) - $high_vbn) gt $high_band_vbn) * time)
let to_high_vbn_us = (last gt 0) * (last - 51u) * 1e6
let last = vecmax(high * (abs(v(vbc) - $high_vbc) gt $high_band_vbc) * time)
let to_high_vbc_us = (last gt 0) * (last - 51u) * 1e6
let each = vector(4)
let each[0] = to_low_vbn_us
let each[1] = to_low_vbc_us
let each[2] = to_high_vbn_us
let each[3] = to_high_vbc_us
let recovery_us = vecmax(each)
let band_low_vbn_mv = $low_band_vbn * 1000
let band_low_vbc_mv = $low_band_vbc * 1000
let band_high_vbn_mv = $high_band_vbn * 1000
let band_high_vbc_mv = $high_band_vbc * 1000
let idrain_high_ma = $high_i * 1000
let idrain_low_ma = $low_i * 1000
print to_low_vbn_us to_low_vbc_us to_high_vbn_us to_high_vbc_us recovery_us
print band_low_vbn_mv band_low_vbc_mv band_high_vbn_mv band_high_vbc_mv idrain_high_ma idrain_low_ma
wrdata biasrange.txt v(vbn) v(vbc)
.endc
.end

* Hayslew slew-rate testbench

.include fixture.inc

* supply, gain code 00 (0 dB)
VSUPPLY vdd 0 {vdd}
VG1 gain1 0 0
VG0 gain0 0 0

* 0.8 V differential step up then down, 1 ns edges
VINP srcp 0 pwl(0 {vcm_in-0.21} 1u {vcm_in-0.21} 1.001u {vcm_in+0.21} 2u {vcm_in+0.21} 2.001u {vcm_in-0.21})
BINN srcn 0 v=2*{vcm_in}-v(srcp)

.options method=gear
.control
tran 0.1n 3u 0 0.2n
let vod = v(outp)-v(outn)
let rate = deriv(vod)
meas tran sr_rise max rate from=1u to=2u
meas tran sr_fall min rate from=2u to=3u
meas tran vod_low find vod at=0.99u
meas tran vod_high find vod at=1.99u

* the lesser of both edges, in V/us
let sr_rise_vus = sr_rise/1e6
let sr_fall_vus = -sr_fall/1e6
let sr_vus = sr_rise_vus+(sr_fall_vus-sr_rise_vus)*(sr_fall_vus lt sr_rise_vus)
let step_v = vod_high-vod_low
print sr_vus sr_rise_vus sr_fall_vus step_v

* The peak can include the recovery from the step that the network feeds
* straight through to the outputs, so the mean rate from 20 to 80 % of
* each edge is printed beside it.
let level20 = vod_low+0.2*step_v
let level80 = vod_low+0.8*step_v
meas tran rise20 when vod=level20 rise=1 from=1u to=2u
meas tran rise80 when vod=level80 rise=1 from=1u to=2u
meas tran fall80 when vod=level80 fall=1 from=2u to=3u
meas tran fall20 when vod=level20 fall=1 from=2u to=3u
let sr_mean_rise_vus = 0.6*step_v/(rise80-rise20)/1e6
let sr_mean_fall_vus = 0.6*step_v/(fall20-fall80)/1e6
print sr_mean_rise_vus sr_mean_fall_vus
.endc
.end

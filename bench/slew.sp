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
let sr_vus = min(abs(sr_rise),abs(sr_fall))/1e6
let sr_rise_vus = sr_rise/1e6
let sr_fall_vus = -sr_fall/1e6
let step_v = vod_high-vod_low
print sr_vus sr_rise_vus sr_fall_vus step_v
.endc
.end

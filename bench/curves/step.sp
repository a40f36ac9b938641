* Hayslew 0.8 V differential output step at 0 dB

.include ../fixture.inc

* supply, gain code 00 (0 dB)
VSUPPLY vdd 0 {vdd}
VG1 gain1 0 0
VG0 gain0 0 0

* 0.8 V differential step up then down, 1 ns edges
VINP srcp 0 pwl(0 {vcm_in-0.21} 1u {vcm_in-0.21} 1.001u {vcm_in+0.21} 2u {vcm_in+0.21} 2.001u {vcm_in-0.21})
BINN srcn 0 v=2*{vcm_in}-v(srcp)

.options method=gear
.control
tran 2n 3u 0 0.2n
let vod = v(outp)-v(outn)
let rate = deriv(vod)

* peak rate of each edge and the step's levels
meas tran sr_rise max rate from=1u to=2u
meas tran sr_fall min rate from=2u to=3u
meas tran vod_low find vod at=0.99u
meas tran vod_high find vod at=1.99u
let sr_rise_vus = sr_rise/1e6
let sr_fall_vus = -sr_fall/1e6
let sr_vus = sr_rise_vus+(sr_fall_vus-sr_rise_vus)*(sr_fall_vus lt sr_rise_vus)
let step_v = vod_high-vod_low
print sr_vus sr_rise_vus sr_fall_vus step_v

* rate from 10 to 90 % of each edge
let level10 = vod_low+0.1*step_v
let level90 = vod_low+0.9*step_v
meas tran rise10 when vod=level10 rise=1 from=1u to=2u
meas tran rise90 when vod=level90 rise=1 from=1u to=2u
meas tran fall90 when vod=level90 fall=1 from=2u to=3u
meas tran fall10 when vod=level10 fall=1 from=2u to=3u
let rise_time = rise90-rise10
let fall_time = fall10-fall90
if step_v le 0 or rise_time le 0 or fall_time le 0
  echo "error: the output did not step up and back, or a 10 % level comes after its 90 %"
end
let sr_1090_rise_vus = 0.8*step_v/rise_time/1e6
let sr_1090_fall_vus = 0.8*step_v/fall_time/1e6
let sr_1090_vus = sr_1090_rise_vus+(sr_1090_fall_vus-sr_1090_rise_vus)*(sr_1090_fall_vus lt sr_1090_rise_vus)
print sr_1090_vus sr_1090_rise_vus sr_1090_fall_vus

* resample on a 2 ns grid and write the table into the run folder
linearize vod
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata step.txt vod
.endc
.end

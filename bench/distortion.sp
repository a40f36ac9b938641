* Hayslew distortion testbench

.include fixture.inc

* supply, gain code 10 (12 dB)
VSUPPLY vdd 0 {vdd}
VG1 gain1 0 {vdd}
VG0 gain0 0 0

* 1 MHz tone for 0.8 Vppd at the outputs
VINP srcp 0 dc {vcm_in} sin({vcm_in} 0.05625 1meg)
BINN srcn 0 v=2*{vcm_in}-v(srcp)

.options method=gear
.control
tran 1n 6u 0 1n
let vod = v(outp)-v(outn)
let w = 2*pi*1e6

* first and third harmonics over four whole periods
let h1_s = vod*sin(w*time)
let h1_c = vod*cos(w*time)
let h3_s = vod*sin(3*w*time)
let h3_c = vod*cos(3*w*time)
meas tran a1s integ h1_s from=2u to=6u
meas tran a1c integ h1_c from=2u to=6u
meas tran a3s integ h3_s from=2u to=6u
meas tran a3c integ h3_c from=2u to=6u
meas tran vod_pp pp vod from=2u to=6u
let hd3_dbc = 20*log10(sqrt(a3s^2+a3c^2)/sqrt(a1s^2+a1c^2))
let vout_ppd = 2*sqrt(a1s^2+a1c^2)/2e-6
print hd3_dbc vout_ppd vod_pp
.endc
.end

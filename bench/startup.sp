* Hayslew start-up testbench

.include fixture.inc

* supply ramp from 0 V in 1 us; gain code 10 follows the supply
VSUPPLY vdd 0 pwl(0 0 1u {vdd})
RG1 gain1 vdd 1k
RG0 gain0 0 1k
VINP srcp 0 dc {vcm_in}
VINN srcn 0 dc {vcm_in}

.options method=gear
.control
tran 2n 20u 0 5n uic
meas tran outp_final avg v(outp) from=18u to=20u
meas tran outn_final avg v(outn) from=18u to=20u
let errp = abs(v(outp)-outp_final)
let errn = abs(v(outn)-outn_final)
let err = errp+(errn-errp)*(errn gt errp)

* last time either output leaves the 10 mV band
meas tran t_last when err=0.01 cross=last
* an output already settled before the ramp ends counts as 0
let settle_us = (t_last gt 1u)*abs(t_last-1u)*1e6
let t_last_us = t_last*1e6
let vocm_final_mv = ((outp_final+outn_final)/2-0.5)*1e3
print settle_us t_last_us vocm_final_mv
.endc
.end

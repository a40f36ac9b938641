* Hayslew start-up testbench

.include fixture.inc

* supply ramp from 0 V in 1 us; gain code 10 follows the supply
VSUPPLY vdd 0 pwl(0 0 1u {vdd})
RG1 gain1 vdd 1k
RG0 gain0 0 1k
VINP srcp 0 dc {vcm_in}
VINN srcn 0 dc {vcm_in}

* Take the fixture's reference back to zero at time zero and let it rise
* with the supply, as a reference on the same chip does.
IREF_RAMP iref 0 pwl(0 20u 1u 0)

.options method=gear
.control
tran 2n 20u 0 5n uic
let isupply = -i(VSUPPLY)
meas tran outp_final avg v(outp) from=18u to=20u
meas tran outn_final avg v(outn) from=18u to=20u
meas tran idd_final avg isupply from=18u to=20u
let errp = abs(v(outp)-outp_final)
let errn = abs(v(outn)-outn_final)
let err = errp+(errn-errp)*(errn gt errp)

* last time either output leaves the 10 mV band
meas tran t_last when err=0.01 cross=last
let t_last_us = t_last*1e6
let settle_us = (t_last gt 1u)*abs(t_last-1u)*1e6

* The final state must be the working one, whatever the settling, because a
* dead or stuck bias settles too. The output common mode must be within
* 20 mV of vocm, and the supply current within 1.3 to 2.2 mA (the power
* testbench gives 1.54 to 1.90 mA at the corners). The outputs must be
* within 50 mV of each other: the inputs are equal, and 50 mV is four times
* the 12 dB output of the 3 mV offset sigma, while a latched loop holds
* them hundreds of mV apart.
let vocm_final_mv = ((outp_final+outn_final)/2-vocm_v)*1e3
let vod_final_mv = (outp_final-outn_final)*1e3
let idd_final_ma = idd_final*1e3
let state_ok = (abs(vocm_final_mv) le 20)*(abs(vod_final_mv) le 50)*(idd_final_ma ge 1.3)*(idd_final_ma le 2.2)
if state_ok eq 0
  echo "startup: the final state is not the working one, so settle_us is the whole run after the ramp"
end
let settle_us = settle_us*state_ok+19*(1-state_ok)
print settle_us t_last_us vocm_final_mv vod_final_mv idd_final_ma state_ok
.endc
.end

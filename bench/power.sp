* Hayslew power testbench

.include fixture.inc

* supply, gain code 10, inputs idle at the mixer common mode
VSUPPLY vdd 0 {vdd}
VG1 gain1 0 {vdd}
VG0 gain0 0 0
VINP srcp 0 dc {vcm_in}
VINN srcn 0 dc {vcm_in}

* idle current from a transient, which settles where an operating point may not
.options method=gear
.control
tran 10n 5u
let isupply = -i(VSUPPLY)
meas tran idd avg isupply from=3u to=5u
meas tran vsupply avg v(vdd) from=3u to=5u
let power_mw = idd*vsupply*1e3
let idd_ma = idd*1e3
print power_mw idd_ma

* The hold sources more current as the input common mode falls, so the same
* idle run is repeated at the low end of the range, 0.25 V.
alter VINP dc=0.25
alter VINN dc=0.25
tran 10n 5u
let isupply = -i(VSUPPLY)
meas tran idd_low avg isupply from=3u to=5u
meas tran vsupply_low avg v(vdd) from=3u to=5u
let power_low_input_mw = idd_low*vsupply_low*1e3
let idd_low_input_ma = idd_low*1e3
print power_low_input_mw idd_low_input_ma
.endc
.end

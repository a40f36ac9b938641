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
.endc
.end

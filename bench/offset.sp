* Hayslew offset testbench

.include fixture.inc

* supply, gain code 00, where the OTA offset counts most at the input
VSUPPLY vdd 0 {vdd}
VG1 gain1 0 0
VG0 gain0 0 0

* inputs at the mixer common mode
VINP srcp 0 dc {vcm_in}
VINN srcn 0 dc {vcm_in}

.control
* output offset with the inputs shorted
op
let vout_short = v(outp)-v(outn)
let vocm_mv = ((v(outp)+v(outn))/2-vocm_v)*1e3
print vocm_mv
set vout_short = $&vout_short

* gain from the source, with 10 mV differential
let vinp_step = vcm_in_v+0.005
let vinn_step = vcm_in_v-0.005
alter VINP dc=$&vinp_step
alter VINN dc=$&vinn_step
op
let gain = (v(outp)-v(outn)-$vout_short)/0.01

* offset referred to the source
let vos_mv = $vout_short/gain*1e3
print vos_mv gain
.endc
.end

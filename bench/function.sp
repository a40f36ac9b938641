* Hayslew function testbench

.include fixture.inc
.param code1=0 code0=0 amp=0.21

* supply and gain pins
VSUPPLY vdd 0 {vdd}
VG1 gain1 0 {code1*vdd}
VG0 gain0 0 {code0*vdd}

* differential 1 MHz source, sized for 0.8 Vppd at the outputs
VINP srcp 0 dc {vcm_in} sin({vcm_in} {amp} 1meg)
BINN srcn 0 v=2*{vcm_in}-v(srcp)

.options method=gear
.control
let w = 2*pi*1e6

* input pin current and the output common mode over the full swing
alterparam code1=0
alterparam code0=0
reset
op
let i_inp_ua = (v(inp)-v(srcp))/100*1e6
let i_inn_ua = (v(inn)-v(srcn))/100*1e6
let vgate_cm = (v(xdut.vgp)+v(xdut.vgn))/2
let i_vocm_ua = i(VOCM)*1e6
print i_inp_ua i_inn_ua vgate_cm i_vocm_ua

* polarity: 10 mV differential at the source must give a positive output
let vinp_step = vcm_in_v+0.005
alter VINP dc=$&vinp_step
op
let polarity_vod_mv = (v(outp)-v(outn))*1e3
print polarity_vod_mv

* sweep 0.2 V either side of the input common mode
alter VINP dc=$&vcm_in_v
let sweep_low = vcm_in_v-0.2
let sweep_high = vcm_in_v+0.2
set sweep_low = $&sweep_low
set sweep_high = $&sweep_high
dc VINP $sweep_low $sweep_high 0.01
let vocm_out = (v(outp)+v(outn))/2
let vocm_dev = abs(vocm_out-vocm_v)*1e3
meas dc vocm_swing max vocm_dev
set vocm_swing = $&vocm_swing
let vod_dc = v(outp)-v(outn)
meas dc vod_low find vod_dc at=$sweep_low
meas dc vod_high find vod_dc at=$sweep_high
print vod_low vod_high

* each gain code in turn: 00, 01, 10
set worst_err = 0
set worst_cm = 0
foreach code 00 01 10
  if $code = 00
    alterparam code1=0
    alterparam code0=0
    alterparam amp=0.21
    set target = 0
  end
  if $code = 01
    alterparam code1=0
    alterparam code0=1
    alterparam amp=0.1075
    set target = 6
  end
  if $code = 10
    alterparam code1=1
    alterparam code0=0
    alterparam amp=0.05625
    set target = 12
  end
  reset
  tran 2n 3u 0 2n
  let vod = v(outp)-v(outn)
  let vid = v(inp)-v(inn)
  let vsd = v(srcp)-v(srcn)
  let od_s = vod*sin(w*time)
  let od_c = vod*cos(w*time)
  let id_s = vid*sin(w*time)
  let id_c = vid*cos(w*time)
  let sd_s = vsd*sin(w*time)
  let sd_c = vsd*cos(w*time)
  let cm = (v(outp)+v(outn))/2
  let i_in = (v(inp)-v(srcp))/100*1e6
  meas tran o_s integ od_s from=1u to=3u
  meas tran o_c integ od_c from=1u to=3u
  meas tran i_s integ id_s from=1u to=3u
  meas tran i_c integ id_c from=1u to=3u
  meas tran s_s integ sd_s from=1u to=3u
  meas tran s_c integ sd_c from=1u to=3u
  meas tran cm_avg avg cm from=1u to=3u
  meas tran cm_max max cm from=1u to=3u
  meas tran cm_min min cm from=1u to=3u
  meas tran i_in_avg avg i_in from=1u to=3u

  * signed gain at the pins, and from the source for the datasheet
  let inphase = o_s*i_s+o_c*i_c
  let gsign = 2*(inphase gt 0)-1
  let gain_db = 20*log10(sqrt(o_s^2+o_c^2)/sqrt(i_s^2+i_c^2))
  let gain_src_db = 20*log10(sqrt(o_s^2+o_c^2)/sqrt(s_s^2+s_c^2))
  let err = abs(gain_db-$target)+100*(gsign lt 0)
  let cm_err = abs(cm_avg-vocm_v)*1e3
  echo gain_db_$code = $&gain_db
  echo gain_sign_$code = $&gsign
  echo gain_source_db_$code = $&gain_src_db
  echo vocm_out_mv_$code = $&cm_err
  echo i_inp_ua_$code = $&i_in_avg
  let worst = $worst_err+(err-$worst_err)*(err gt $worst_err)
  set worst_err = $&worst
  let worst = $worst_cm+(cm_err-$worst_cm)*(cm_err gt $worst_cm)
  set worst_cm = $&worst
end

* worst of the three codes
echo gain_error_db = $worst_err
echo vocm_error_mv = $worst_cm
echo vocm_swing_mv = $vocm_swing
echo vocm_v = $&vocm_v
.endc
.end

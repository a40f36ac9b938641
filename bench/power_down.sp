* Hayslew power-down testbench

.include ../circuit/hayslew.spice

* defaults for a run by hand; the corner sets vdd
.param vdd=1.2 vcm_in=0.3 vocm=0.5 code1=0 code0=0 pd_start=0 t_fall=30u

* One channel has its pd pin driven, the other has it left open throughout.
* Each has its own supply, reference and bias current, so their currents
* read apart.
XDUT inp inn outp outn vocm iref gain1 gain0 pd vdd 0 hayslew
XOPEN open_inp open_inn open_outp open_outn open_vocm open_iref open_gain1 open_gain0 open_pd vdd_open 0 hayslew

* supplies
VSUPPLY vdd 0 {vdd}
VOPEN vdd_open 0 {vdd}

* pd drive with 5 ns edges through the pin's 1 kohm: up at 0.5 us unless
* it starts high, and down at t_fall
VPD pd_drive 0 pwl(0 {pd_start*vdd} 0.5u {pd_start*vdd} 0.505u {vdd} {t_fall} {vdd} {t_fall+5n} 0)
RPD pd_drive pd 1k

* gain pins, shared code
VG1 code1_drive 0 {code1*vdd}
VG0 code0_drive 0 {code0*vdd}
RG1 code1_drive gain1 1k
RG0 code0_drive gain0 1k
RG1_OPEN code1_drive open_gain1 1k
RG0_OPEN code0_drive open_gain0 1k

* mixer outputs at the input common mode through 100 ohm
VINP srcp 0 {vcm_in}
VINN srcn 0 {vcm_in}
RSP srcp inp 100
RSN srcn inn 100
RSP_OPEN srcp open_inp 100
RSN_OPEN srcn open_inn 100

* ADC sampling capacitors and common-mode reference
CLP outp 0 2p
CLN outn 0 2p
CLP_OPEN open_outp 0 2p
CLN_OPEN open_outn 0 2p
VOCM vocm_ref 0 {vocm}
RVOCM vocm_ref vocm 2k
RVOCM_OPEN vocm_ref open_vocm 2k

* bias currents, still driven in power-down
IREF 0 iref 20u
IREF_OPEN 0 open_iref 20u

.nodeset v(outp)={vocm} v(outn)={vocm}
.csparam vocm_v={vocm}

.options method=gear
.control
save v(outp) v(outn) v(inp) v(inn) i(VSUPPLY) i(VOPEN) v(pd) v(open_pd)
set worst_current = 0
set worst_wake = 0
set worst_shift = 0
foreach code 00 01 10
  if $code = 00
    alterparam code1=0
    alterparam code0=0
  end
  if $code = 01
    alterparam code1=0
    alterparam code0=1
  end
  if $code = 10
    alterparam code1=1
    alterparam code0=0
  end

  * Power down from the working state for 20.5 us, with a coarse step
  * because nothing moves after the first microsecond.
  alterparam pd_start=0
  alterparam t_fall=30u
  reset
  tran 50n 21u 0 200n
  let idd = -i(VSUPPLY)
  let idd_open = -i(VOPEN)

  * working state before power-down, from the operating point
  meas tran outp_on find v(outp) at=0.4u
  meas tran outn_on find v(outn) at=0.4u
  meas tran idd_on find idd at=0.4u
  meas tran pin_on find v(pd) at=0.4u

  * current over the last microsecond, iref still flowing
  meas tran idd_off avg idd from=20u to=21u
  meas tran idd_open_off avg idd_open from=20u to=21u
  meas tran outp_off avg v(outp) from=20u to=21u
  meas tran outn_off avg v(outn) from=20u to=21u
  meas tran inp_off avg v(inp) from=20u to=21u
  meas tran inn_off avg v(inn) from=20u to=21u
  meas tran pd_open_v avg v(open_pd) from=20u to=21u

  * The working state must be the one the startup testbench accepts,
  * because a dead channel powers down and wakes just as quickly.
  let cm_on_mv = ((outp_on+outn_on)/2-vocm_v)*1e3
  let vod_on_mv = (outp_on-outn_on)*1e3
  let idd_on_ma = idd_on*1e3
  let state_ok = (abs(cm_on_mv) le 20)*(abs(vod_on_mv) le 50)*(idd_on_ma ge 1.3)*(idd_on_ma le 2.2)
  let current_high = idd_off*1e6
  let current_open = idd_open_off*1e6
  let out_off_mv = (outp_off+outn_off)/2*1e3
  echo "pd_current_ua_high_$code = $&current_high"
  echo "pd_current_ua_open_$code = $&current_open"
  echo "pd_output_mv_$code = $&out_off_mv"

  * outputs against the input pins, which an unclamped cmc pulls apart
  let shift_mv = abs(outp_off+outn_off-inp_off-inn_off)/2*1e3
  echo "pd_output_shift_mv_$code = $&shift_mv"
  if shift_mv > $worst_shift
    set worst_shift = $&shift_mv
  end
  echo "pd_open_pin_v_$code = $&pd_open_v"
  let pullup_ua = pin_on/1k*1e6
  echo "pd_pullup_ua_$code = $&pullup_ua"
  print cm_on_mv vod_on_mv idd_on_ma state_ok
  if current_high > $worst_current
    set worst_current = $&current_high
  end
  if current_open > $worst_current
    set worst_current = $&current_open
  end

  * the next run's plot sees these as variables only
  set outp_on = $&outp_on
  set outn_on = $&outn_on
  set state_ok = $&state_ok

  * Wake from the clamped state, the operating point with pd high, with a
  * fine step; pd falls at 1 us.
  alterparam pd_start=1
  alterparam t_fall=1u
  reset
  tran 5n 4u 0 5n

  * last time after the edge that an output is 10 mV from the working state
  let errp = abs(v(outp)-$outp_on)
  let errn = abs(v(outn)-$outn_on)
  let err = errp+(errn-errp)*(errn gt errp)
  meas tran err_edge find err at=1u
  meas tran err_end max err from=3.5u to=4u

  * Take the last step above 10 mV, within one 5 ns step of the crossing,
  * because a measure of the crossing fails on a wake that never settles.
  let late = time*(err gt 0.01)*(time ge 1u)
  let wake_us = (vecmax(late)-1u)*1e6
  let awake = $state_ok*(err_edge gt 0.01)*(err_end lt 0.01)
  if awake eq 0
    echo "power_down: code $code did not return to the working state, so its wake time is the whole run after the edge"
  end
  let wake_us = wake_us*awake+3*(1-awake)

  echo "pd_wake_us_$code = $&wake_us"
  print err_edge err_end
  if wake_us > $worst_wake
    set worst_wake = $&wake_us
  end
end
echo "pd_current_ua = $worst_current"
echo "pd_wake_us = $worst_wake"
echo "pd_output_shift_mv = $worst_shift"
.endc
.end

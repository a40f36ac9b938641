* Hayslew model slew rate against load

.include corner.inc
.include hayslew_card.sp
.param vcm_in=0.3

* model with the 0 dB tap selected
VSUPPLY vdd 0 {vdd}
VSEL0 sel0 0 {vdd}
VSEL6 sel6 0 0
VSEL12 sel12 0 0
N1 inp inn outp outn vocm sel0 sel6 sel12 pd vdd 0 hayslew_card

* power-down held low
VPD pd_drive 0 0
RPD pd_drive pd 1k

* source, loads and common-mode reference as in the testbench fixture
RSP srcp inp 100 noisy=0
RSN srcn inn 100 noisy=0
CLP outp 0 2p
CLN outn 0 2p
VOCM vocm_ref 0 0.5
RVOCM vocm_ref vocm 2k

* 0.8 V differential step up then down, 1 ns edges
VINP srcp 0 pwl(0 {vcm_in-0.21} 1u {vcm_in-0.21} 1.001u {vcm_in+0.21} 2u {vcm_in+0.21} 2.001u {vcm_in-0.21})
BINN srcn 0 v=2*{vcm_in}-v(srcp)

.options method=gear
.control
pre_osdi hayslew.osdi
echo "load_pf sr_vus sr_1090_vus" > slew_load.txt

* each load a side in turn, in pF
foreach load 0.5 1 1.5 2 3 5 7 10
  let cap = $load*1e-12
  alter CLP = $&cap
  alter CLN = $&cap
  tran 0.1n 3u 0 0.2n
  let vod = v(outp)-v(outn)
  let rate = deriv(vod)

  * peak rate of each edge, the lesser of both
  meas tran sr_rise max rate from=1u to=2u
  meas tran sr_fall min rate from=2u to=3u
  meas tran vod_low find vod at=0.99u
  meas tran vod_high find vod at=1.99u
  let sr_rise_vus = sr_rise/1e6
  let sr_fall_vus = -sr_fall/1e6
  let sr_vus = sr_rise_vus+(sr_fall_vus-sr_rise_vus)*(sr_fall_vus lt sr_rise_vus)
  let step_v = vod_high-vod_low

  * rate from 10 to 90 % of each edge, the lesser of both
  let level10 = vod_low+0.1*step_v
  let level90 = vod_low+0.9*step_v
  meas tran rise10 when vod=level10 rise=1 from=1u to=2u
  meas tran rise90 when vod=level90 rise=1 from=1u to=2u
  meas tran fall90 when vod=level90 fall=1 from=2u to=3u
  meas tran fall10 when vod=level10 fall=1 from=2u to=3u
  let rise_time = rise90-rise10
  let fall_time = fall10-fall90
  if step_v le 0.7 or rise_time le 0 or fall_time le 0
    echo "error: at $load pF the output did not step 0.8 V up and back"
  end
  let sr_1090_rise_vus = 0.8*step_v/rise_time/1e6
  let sr_1090_fall_vus = 0.8*step_v/fall_time/1e6
  let sr_1090_vus = sr_1090_rise_vus+(sr_1090_fall_vus-sr_1090_rise_vus)*(sr_1090_fall_vus lt sr_1090_rise_vus)
  echo "$load $&sr_vus $&sr_1090_vus" >> slew_load.txt
end
.endc
.end

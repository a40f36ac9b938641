* Hayslew HD3 against output level at 1 MHz and 12 dB

.include ../fixture.inc
.param amp=0.05625

* supply, gain code 10 (12 dB)
VSUPPLY vdd 0 {vdd}
VG1 gain1 0 {vdd}
VG0 gain0 0 0

* 1 MHz tone; 0.05625 V a side gives 0.8 Vppd at the outputs
VINP srcp 0 dc {vcm_in} sin({vcm_in} {amp} 1meg)
BINN srcn 0 v=2*{vcm_in}-v(srcp)

.options method=gear
.control
let w = 2*pi*1e6
echo "level_vppd vout_ppd hd3_dbc" > hd3_level.txt

* each output level in turn, in tenths of a volt peak to peak
foreach tenths 2 4 6 8 10 12
  let level = $tenths/10
  let amp_v = 0.05625*level/0.8
  alterparam amp = $&amp_v
  reset
  tran 1n 6u 0 1n
  let vod = v(outp)-v(outn)

  * first and third harmonics over four whole periods
  let h1_s = vod*sin(w*time)
  let h1_c = vod*cos(w*time)
  let h3_s = vod*sin(3*w*time)
  let h3_c = vod*cos(3*w*time)
  meas tran a1s integ h1_s from=2u to=6u
  meas tran a1c integ h1_c from=2u to=6u
  meas tran a3s integ h3_s from=2u to=6u
  meas tran a3c integ h3_c from=2u to=6u
  let hd3 = 20*log10(sqrt(a3s^2+a3c^2)/sqrt(a1s^2+a1c^2))
  let vout = 2*sqrt(a1s^2+a1c^2)/2e-6
  echo "$&level $&vout $&hd3" >> hd3_level.txt
  echo hd3_dbc_$tenths = $&hd3
  echo vout_ppd_$tenths = $&vout
end
.endc
.end

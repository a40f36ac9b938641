* Hayslew gain against frequency at each code

.include ../fixture.inc
.param code1=0 code0=0

* supply and gain pins
VSUPPLY vdd 0 {vdd}
VG1 gain1 0 {code1*vdd}
VG0 gain0 0 {code0*vdd}

* differential AC source
VINP srcp 0 dc {vcm_in} ac 0.5
VINN srcn 0 dc {vcm_in} ac 0.5 180

.control
* sweep each code in turn: 00, 01, 10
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
  reset
  ac dec 40 10k 300meg
  let gain = vdb(outp,outn)-db(v(inp)-v(inn))
  let gain_$code = gain
  set plot_$code = $curplot

  * low-frequency gain and -3 dB edge, at the pins
  meas ac gain_lf find gain at=100k
  let edge = gain_lf-3
  meas ac bw when gain=edge fall=1
  meas ac peak max gain
  let bw_mhz = bw/1e6
  let peaking = peak-gain_lf
  echo gain_lf_db_$code = $&gain_lf
  echo bw_mhz_$code = $&bw_mhz
  echo peaking_db_$code = $&peaking
end

* write the table into the run folder
set wr_singlescale
set wr_vecnames
option numdgt=7
let gain_00 = {$plot_00}.gain_00
let gain_01 = {$plot_01}.gain_01
wrdata gain_frequency.txt gain_00 gain_01 gain_10
.endc
.end

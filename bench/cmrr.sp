* Hayslew common-mode rejection testbench

.include fixture.inc

* supply, gain code 10 (12 dB)
VSUPPLY vdd 0 dc {vdd} ac 0
VG1 gain1 0 {vdd}
VG0 gain0 0 0

* the same sine on both mixer outputs
VINP srcp 0 dc {vcm_in} ac 1
VINN srcn 0 dc {vcm_in} ac 1

.control
foreach band 100k 1m
  if $band = 100k
    set freq = 100k
  else
    set freq = 1meg
  end

  * common-mode input to differential output
  alter VINN acphase=0
  alter VINP acmag=1
  alter VINN acmag=1
  alter VSUPPLY acmag=0
  ac lin 1 $freq $freq
  let acm = abs((v(outp)-v(outn))/((v(inp)+v(inn))/2))
  set acm = $&acm

  * differential gain at the pins
  alter VINN acphase=180
  ac lin 1 $freq $freq
  let gdm = abs((v(outp)-v(outn))/(v(inp)-v(inn)))
  set gdm = $&gdm

  * supply ripple to differential output
  alter VINP acmag=0
  alter VINN acmag=0
  alter VSUPPLY acmag=1
  ac lin 1 $freq $freq
  let aps = abs(v(outp)-v(outn))

  * rejection referred to the gain at the pins
  let cmrr = 20*log10($gdm/$acm)
  let psrr = 20*log10($gdm/aps)
  let cm_gain = 20*log10($acm)
  echo cm_gain_$band{_db} = $&cm_gain
  echo cmrr_$band{_db} = $&cmrr
  echo psrr_$band{_db} = $&psrr
  set cmrr_$band = $&cmrr
end

* the lesser of both frequencies
let cmrr_low = $cmrr_100k
let cmrr_high = $cmrr_1m
let cmrr_db = cmrr_low+(cmrr_high-cmrr_low)*(cmrr_high lt cmrr_low)
echo cmrr_db = $&cmrr_db
.endc
.end

* Hayslew summing-node hold stability testbench

* This deck mirrors circuit/hayslew.spice, with the same instances, and puts a
* loop probe between the summing nodes and the hold. Keep the two in step when
* the top level changes.
.include ../circuit/bias.spice
.include ../circuit/gain_decode.spice
.include ../circuit/gain_network.spice
.include ../circuit/vg_hold.spice
.include ../circuit/cmfb.spice
.include ../circuit/ota.spice

* defaults for a run by hand; the corner sets vdd
.param vdd=1.2 vcm_in=0.3 vocm=0.5 ikick=20u code1=0 code0=0

* supply and gain pins, the code set in the control block
VSUPPLY vdd 0 {vdd}
VG1 gain1 0 {code1*vdd}
VG0 gain0 0 {code0*vdd}
VPD pd_drive 0 0
RPD pd_drive pd 1k

* mixer side through 100 ohm
VINP srcp 0 {vcm_in}
VINN srcn 0 {vcm_in}
RSP srcp inp 100
RSN srcn inn 100

* ADC side and bias current
CLP outp 0 2p
CLN outn 0 2p
.nodeset v(outp)={vocm} v(outn)={vocm}
VOCM vocm_ref 0 {vocm}
RVOCM vocm_ref vocm 2k
IREF 0 iref 20u

* top level with the hold's summing-node ports kept apart
XBIAS iref vbp vbn pd pdo pdb vdd 0 bias
XDECODE gain1 gain0 pd sel0 sel6 sel12 pdo pdb vdd 0 gain_decode
XNETWORK inp inn outp outn vgp vgn sel0 sel6 sel12 0 gain_network
XCMFB outp outn vocm cmc vbn pdo vdd 0 cmfb
XHOLD hold_p hold_n feed_p feed_n vbp vbn pdo pdb vdd 0 vg_hold
XOTA vgp vgn outp outn outp outn cmc vbp vbn pdo pdb vdd 0 ota

* common-mode probe between the summing nodes and the hold's sense, main loop closed
* A 0 V series source and a 0 A shunt source on each side, driven alike.
VPHP hold_p vgp 0 ac 0
VPHN hold_n vgn 0 ac 0
IPHP 0 vgp 0 ac 0
IPHN 0 vgn 0 ac 0

* ammeters of the hold's source current
VFP feed_p vgp 0
VFN feed_n vgn 0

* common-mode current kick into both summing nodes
IKP 0 vgp 0 pulse(0 {ikick} 20n 1n 1n 20n)
IKN 0 vgn 0 pulse(0 {ikick} 20n 1n 1n 20n)

.control
save v(srcp) v(vgp) v(vgn) v(hold_p) v(hold_n) i(vphp) i(vphn) i(vfp) i(vfn)

* return ratio from the voltage and current injections, (Tv Ti - 1)/(Tv + Ti + 2)
define return_ratio(va, vb, ia, ib) (-va*ia-vb*ib)/(ia*vb-va*ib+2*vb*ib)

* input common mode of the row, from a first operating point
op
let vcm_row = v(srcp)
set vcm_row = $&vcm_row

* worst of the three codes, kept in the constant plot
setplot const
let pm_hold_deg = 180
let dc_hold_db = 1000
let hold_ua = 0
let kick_decay = 0
let hold_now = 0
let decay_now = 0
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

  * Step the input common mode down from the row's point, 25 mV at a time,
  * until the hold's return ratio at 1 Hz exceeds one. The hold rests off
  * wherever the input pair has its headroom, and a hold that never turns
  * on gets no margin.
  set vcm_next = $vcm_row
  repeat 10
    set vcm_hold = $vcm_next
    alter VINP dc=$vcm_hold
    alter VINN dc=$vcm_hold
    alter @vphp[acmag]=1
    alter @vphn[acmag]=1
    ac lin 1 1 1
    set low_plot = $curplot
    alter @vphp[acmag]=0
    alter @vphn[acmag]=0
    alter @iphp[acmag]=1
    alter @iphn[acmag]=1
    ac lin 1 1 1
    alter @iphp[acmag]=0
    alter @iphn[acmag]=0
    let va = {$low_plot}.vgp+{$low_plot}.vgn
    let vb = {$low_plot}.hold_p+{$low_plot}.hold_n
    let ib = -(vphp#branch+vphn#branch)
    let ia = 2-ib
    let loop_low = real(return_ratio(va, vb, ia, ib))
    set low_gain = $&loop_low
    if $low_gain gt 1
      break
    end
    let next = $vcm_hold - 0.025
    set vcm_next = $&next
  end

  * source current of the hold into each summing node there
  op
  let hold_now = (i(vfp)+i(vfn))/2*1e6
  echo "vcm_hold_v_$code = $vcm_hold"
  let const.hold_now = hold_now

  * kick the summing nodes' common mode and compare two equal windows after it
  tran 0.5n 1.02u
  let vcm = (v(vgp)+v(vgn))/2
  meas tran cm_rest find vcm at=19n
  let cm_dev = abs(vcm-cm_rest)
  meas tran kick_early max cm_dev from=20n to=520n
  meas tran kick_late max cm_dev from=520n to=1.02u
  let decay_now = kick_late/kick_early
  let const.decay_now = decay_now

  * hold loop, voltage then current injection
  alter @vphp[acmag]=1
  alter @vphn[acmag]=1
  ac dec 40 1 10g
  set voltage_plot = $curplot
  alter @vphp[acmag]=0
  alter @vphn[acmag]=0
  alter @iphp[acmag]=1
  alter @iphn[acmag]=1
  ac dec 40 1 10g
  alter @iphp[acmag]=0
  alter @iphn[acmag]=0

  * return ratio of the sweep, as the stability testbench writes it
  let va = {$voltage_plot}.vgp+{$voltage_plot}.vgn
  let vb = {$voltage_plot}.hold_p+{$voltage_plot}.hold_n
  let ib = -(vphp#branch+vphn#branch)
  let ia = 2-ib
  let loop_hold = return_ratio(va, vb, ia, ib)

  * margin at every unity crossing, the worst one kept; no crossing gives none
  let freq = real(frequency)
  let count = length(freq)
  let loop_db = db(mag(loop_hold)+1e-20)
  let loop_deg = 180/pi*cph(loop_hold)
  let margin = 180
  let crossing = 0
  let k = 1
  while k < count
    let low = loop_db[k-1]
    let high = loop_db[k]
    if low*high <= 0 & low <> high
      let share = low/(low-high)
      let phase = loop_deg[k-1]+share*(loop_deg[k]-loop_deg[k-1])
      let here = 180+phase
      if here > 180
        let here = 360-here
      end
      if here < margin
        let margin = here
        let crossing = freq[k-1]*(freq[k]/freq[k-1])^share
      end
    end
    let k = k+1
  end
  if crossing = 0
    let margin = 0
  end
  if real(loop_hold[0]) < 0
    let margin = 0
  end
  let crossing_mhz = crossing/1e6
  let dc_db = loop_db[0]
  echo "pm_hold_deg_$code = $&margin"
  echo "fc_hold_mhz_$code = $&crossing_mhz"
  echo "dc_hold_db_$code = $&dc_db"
  let hold_now = const.hold_now
  let decay_now = const.decay_now
  echo "hold_ua_$code = $&hold_now"
  echo "kick_decay_$code = $&decay_now"

  if margin < const.pm_hold_deg
    let const.pm_hold_deg = margin
  end
  if dc_db < const.dc_hold_db
    let const.dc_hold_db = dc_db
  end
  if const.hold_now > const.hold_ua
    let const.hold_ua = const.hold_now
  end
  if const.decay_now > const.kick_decay
    let const.kick_decay = const.decay_now
  end
end

* figures; a kick that holds or grows means no margin
setplot const
let hold_growth = 0
if kick_decay >= 1
  let pm_hold_deg = 0
  let hold_growth = 1
end
print pm_hold_deg dc_hold_db hold_ua kick_decay hold_growth
.endc
.end

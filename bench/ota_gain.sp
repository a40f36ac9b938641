* Hayslew OTA open-loop gain testbench
.include ../circuit/ota.spice

* defaults for a run by hand; the corner sets vdd
.param vdd=1.2 vcm_in=0.34 vcm_out=0.5

VSUPPLY vdd 0 {vdd}

* bias diodes at the bias block's current density, each at 20 uA
IBN 0 vbn 20u
XMB1 vbn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
IBP vbp 0 20u
XMB3 vbp vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=2 as=13.6p ad=7.6p ps=81.35u pd=40.75u

* ADC sampling capacitors, stage-3 drains tied to the outputs
CLP outp 0 2p
CLN outn 0 2p
XDUT vgp vgn outp outn outp outn cmc vbp vbn pd pdb vdd 0 ota

* power-down lines at their working levels
VPD pd 0 0
VPDB pdb 0 {vdd}

* Hold the output common mode at 0.5 V through cmc and the differential
* output at zero through the gates, with integrators of 1 nS into 1 F. Both
* settle the operating point exactly and stay open above a microhertz.
* Clamp what they drive, because an unbounded cmc far below ground gives the
* operating point a second, dead solution.
BCM cm_error 0 v = (v(outp) + v(outn)) / 2 - {vcm_out}
GCM 0 cm_hold cm_error 0 1n
CCM cm_hold 0 1
RCM cm_hold 0 1e15
BCMC cmc 0 v = max(0, min({vdd}, v(cm_hold)))
GDM 0 dm_hold outp outn 1n
CDM dm_hold 0 1
RDM dm_hold 0 1e15

* input: common mode, the differential servo and the AC drive
VICM icm 0 {vcm_in}
VAC ac_drive 0 0 ac 1
BINP vgp icm v = -max(-0.1, min(0.1, v(dm_hold))) / 2 + v(ac_drive) / 2
BINN vgn icm v = max(-0.1, min(0.1, v(dm_hold))) / 2 - v(ac_drive) / 2

.control
save v(outp) v(outn) v(cmc) v(dm_hold) i(VSUPPLY)
op
let offset_mv = 1000 * (v(outp) - v(outn))
let vcm_out_v = (v(outp) + v(outn)) / 2
let cmc_v = v(cmc)
let idd_ua = -1e6 * i(VSUPPLY)
echo ota_cmc_v = $&cmc_v
echo ota_idd_ua = $&idd_ua
if abs(offset_mv) > 1 | abs(vcm_out_v - 0.5) > 1e-3
  echo "ota_gain.sp: the servos did not settle the outputs"
  let ota_gain_db = -100
else
  ac dec 10 0.1 1g
  let gain = db(v(outp) - v(outn))
  let in_phase = real(v(outp) - v(outn))
  meas ac gain_1hz find gain at=1
  meas ac in_phase_1hz find in_phase at=1
  meas ac ugf find frequency when gain=0
  let ota_gain_db = gain_1hz

  * outp - outn must follow vgp - vgn at low frequency
  if in_phase_1hz < 0
    echo "ota_gain.sp: the output is inverted"
    let ota_gain_db = -100
  end
  let ota_ugf_mhz = ugf / 1e6
  echo ota_ugf_mhz = $&ota_ugf_mhz
end
echo ota_gain_db = $&ota_gain_db
.endc
.end

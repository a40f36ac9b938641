* Hayslew CMFB gain testbench
.include ../circuit/cmfb.spice

* defaults for a run by hand; the corner sets vdd
.param vdd=1.2 cm_center=0.5

* supply, reference through the ADC's 2 kohm and the NMOS bias line
VSUPPLY vdd 0 {vdd}
VOCM vocm_ref 0 0.5
RVOCM vocm_ref vocm 2k
IREF 0 vbn 20u
XMB1 vbn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* outputs driven together at one common mode
VCM cm 0 {cm_center}
VOP outp cm 0
VON outn cm 0

* the controlled stage-3 sinks as the load, drains held at the output common mode
XMN7 d7 cmc 0 0 sg13_lv_nmos w=24u l=1u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
XMN8 d8 cmc 0 0 sg13_lv_nmos w=24u l=1u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
VD7 d7 0 0.5
VD8 d8 0 0.5

XDUT outp outn vocm cmc vbn pd vdd 0 cmfb

* power-down line at its working level
VPD pd 0 0

.control
save v(cmc) v(cm) i(VSUPPLY) i(VOCM)
dc VCM 0.44 0.56 0.25m

* Take the steepest rise of cmc against the output common mode, because the
* high-impedance output moves through its linear range at one common mode only.
* A falling cmc is the wrong sign for the loop and gives no gain.
let slope = deriv(v(cmc))
meas dc peak_slope max slope
let cm_sweep = v(cm)
let last = length(slope) - 1
let k = 0
let peak_index = 0
while k <= last
  if slope[k] > slope[peak_index]
    let peak_index = k
  end
  let k = k + 1
end
let peak_cm = cm_sweep[peak_index]
if peak_index = 0 | peak_index = last
  echo "cmfb_gain.sp: the steepest point lies at the end of the sweep"
end
meas dc cmc_low min v(cmc)
meas dc cmc_high max v(cmc)
meas dc idd_center find i(VSUPPLY) at=0.5
meas dc ivocm_center find i(VOCM) at=0.5

if peak_slope > 1e-3
  let gain_db = 20 * log10(peak_slope)
else
  echo "cmfb_gain.sp: cmc does not rise with the output common mode"
  let gain_db = -100
end
let offset_mv = 1000 * (peak_cm - 0.5)
let swing_mv = 1000 * (cmc_high - cmc_low)
let idd_ua = -1e6 * idd_center
let ivocm_ua = 1e6 * ivocm_center
echo cmfb_gain_db = $&gain_db
echo cmfb_offset_mv = $&offset_mv
echo cmc_swing_mv = $&swing_mv
echo cmfb_idd_ua = $&idd_ua
echo cmfb_vocm_ua = $&ivocm_ua
.endc
.end

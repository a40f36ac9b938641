* Hayslew summing-node hold current testbench
.include ../circuit/bias.spice
.include ../circuit/vg_hold.spice

* defaults for a run by hand; the corner sets vdd
.param vdd=1.2 v_rest=0.4 v_act=0.25
.csparam v_act_level={v_act}

* make the bias lines as the top level does
VSUPPLY vdd 0 {vdd}
IREF 0 iref 20u
VPD pd 0 0
VPDB pdb 0 {vdd}
XBIAS iref vbp vbn pd pd pdb vdd 0 bias

* Hold both summing nodes at one common mode, above the hold's onset for 1 ms
* and then low for 1 ms. Forcing the nodes opens the hold's loop, so the end of
* each window shows where its 10 pF node comes to rest.
VCM cm 0 pwl(0 {v_rest} 1m {v_rest} 1.01m {v_act} 2m {v_act})
VGP vgp cm 0
VGN vgn cm 0
XDUT vgp vgn vgp vgn vbp vbn pd pdb vdd 0 vg_hold

.control
save v(cm) i(VGP) i(VGN)

* find the common mode below which the hold sources more than 1 uA
dc VCM 0.15 0.5 2m
meas dc onset_v when i(VGP)=1u fall=last
meas dc at_034_p find i(VGP) at=0.34
meas dc act_p_dc find i(VGP) at=$&v_act_level
meas dc act_n_dc find i(VGN) at=$&v_act_level
let at_034_ua = 1e6 * at_034_p
echo hold_onset_v = $&onset_v
echo hold_034_ua = $&at_034_ua
set act_p_dc = $&act_p_dc
set act_n_dc = $&act_n_dc

tran 2u 2m

* average each node's source current over the end of each window
meas tran rest_p avg i(VGP) from=0.95m to=1m
meas tran rest_n avg i(VGN) from=0.95m to=1m
meas tran act_p avg i(VGP) from=1.95m to=2m
meas tran act_n avg i(VGN) from=1.95m to=2m

* repeat 200 us earlier for the drift
meas tran rest_p_early avg i(VGP) from=0.75m to=0.8m
meas tran act_p_early avg i(VGP) from=1.75m to=1.8m
meas tran act_n_early avg i(VGN) from=1.75m to=1.8m

let rest_ua = 1e6 * max(abs(rest_p), abs(rest_n))
let act_ua = 1e6 * min(act_p, act_n)
let diff_ua = 1e6 * abs(act_p - act_n)
let diff_pct = 0
if act_ua > 1
  let diff_pct = 100 * diff_ua / act_ua
else
  echo "hold_current.sp: the hold sources no current at the low level"
  let diff_pct = 100
end
let drift_rest = abs(rest_p - rest_p_early)
let drift_act = max(abs(act_p - act_p_early), abs(act_n - act_n_early))
let drift_dc = max(abs(act_p - $act_p_dc), abs(act_n - $act_n_dc))
let drift_ua = 1e6 * max(max(drift_rest, drift_act), drift_dc)
let rest_p_ua = 1e6 * rest_p
let rest_n_ua = 1e6 * rest_n
let act_p_ua = 1e6 * act_p
let act_n_ua = 1e6 * act_n
echo hold_rest_p_ua = $&rest_p_ua
echo hold_rest_n_ua = $&rest_n_ua
echo hold_act_p_ua = $&act_p_ua
echo hold_act_n_ua = $&act_n_ua
echo hold_rest_ua = $&rest_ua
echo hold_act_ua = $&act_ua
echo hold_diff_ua = $&diff_ua
echo hold_diff_pct = $&diff_pct
echo hold_drift_ua = $&drift_ua
.endc
.end

* Hayslew bias lines testbench
.include ../circuit/bias.spice

* defaults for a run by hand; the corner sets vdd
.param vdd=1.2 tail_drop=0.3 sink_drain=0.3

VSUPPLY vdd 0 {vdd}

* drive 20 uA into iref with pd low, the pd pin held with it
IREF 0 iref 20u
VPD pd 0 0
VPDB pdb 0 {vdd}
VPIN pin 0 0
XDUT iref vbp vbn pin pd pdb vdd 0 bias

* mirror vbp into one stage-1 tail finger and vbn into one sink unit, drains held
XMTP tp vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMTN tn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VTP tp 0 {vdd - tail_drop}
VTN tn 0 {sink_drain}

* repeat in power-down with iref still driven
IREF_OFF 0 iref_off 20u
VPD_OFF pd_off 0 {vdd}
VPDB_OFF pdb_off 0 0
VPIN_OFF pin_off 0 {vdd}
XOFF iref_off vbp_off vbn_off pin_off pd_off pdb_off vdd 0 bias
XMTP_OFF tp_off vbp_off vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMTN_OFF tn_off vbn_off 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VTP_OFF tp_off 0 {vdd - tail_drop}
VTN_OFF tn_off 0 {sink_drain}

.control
save v(vbp) v(vbn) v(iref) v(vbp_off) v(vbn_off) i(VTP) i(VTN) i(VTP_OFF) i(VTN_OFF) i(VSUPPLY)
op

* take the currents into the test devices, positive as they flow
let tail_finger_ua = 1e6 * i(VTP)
let sink_unit_ua = -1e6 * i(VTN)
let tail_finger_off_ua = 1e6 * abs(i(VTP_OFF))
let sink_unit_off_ua = 1e6 * abs(i(VTN_OFF))
let off_max_ua = max(tail_finger_off_ua, sink_unit_off_ua)
let vbp_v = v(vbp)
let vbn_v = v(vbn)
let vbp_off_v = v(vbp_off)
let vbn_off_v = v(vbn_off)
echo tail_finger_ua = $&tail_finger_ua
echo sink_unit_ua = $&sink_unit_ua
echo tail_finger_off_ua = $&tail_finger_off_ua
echo sink_unit_off_ua = $&sink_unit_off_ua
echo lines_off_ua = $&off_max_ua
echo vbp_v = $&vbp_v
echo vbn_v = $&vbn_v
echo vbp_off_v = $&vbp_off_v
echo vbn_off_v = $&vbn_off_v
.endc
.end

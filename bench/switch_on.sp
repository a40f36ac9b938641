* Hayslew gain network 0 dB switch on-resistance testbench
.include ../circuit/gain_network.spice

* defaults for a run by hand; the corner sets vdd
.param vdd=1.2 vsum=0.40

* code 00 on at the corner's supply
VSEL0 sel0 0 {vdd}
VSEL6 sel6 0 0
VSEL12 sel12 0 0

* Hold both summing nodes at 0.40 V, above every level that the channel gives
* them at code 00, so the switches see their least gate drive.
VSUMP vgp 0 {vsum}
VSUMN vgn 0 {vsum}

* drive each string from its input, outputs left open
IDRIVEP 0 inp 100u
IDRIVEN 0 inn 100u
XDUT inp inn outp outn vgp vgn sel0 sel6 sel12 0 gain_network

.control
save v(xdut.tp15) v(xdut.tn15) v(vgp) v(vgn) i(vsump) i(vsumn)

* The shunt on the tap takes part of the drive, so a first point finds its
* share and a second one tops the drive up, leaving the wanted current in
* the switch whatever the shunt's size.
op
let target = @idrivep[dc]
let drive_p = target + target - i(vsump)
let drive_n = target + target - i(vsumn)
alter IDRIVEP dc = drive_p
alter IDRIVEN dc = drive_n
op

* check the switches carry the drive from tap to summing node
let switch_p_ua = i(vsump)*1e6
let switch_n_ua = i(vsumn)*1e6
echo "switch_on.sp: switch currents $&switch_p_ua and $&switch_n_ua uA"
if switch_p_ua < 50 | switch_n_ua < 50 | switch_p_ua > 150 | switch_n_ua > 150
  echo "switch_on.sp: the switches do not carry about 100 uA from tap to vgp and vgn"
  quit 1
end

* on-resistance, the worse side
let ron_p_ohm = (v(xdut.tp15) - v(vgp))/i(vsump)
let ron_n_ohm = (v(xdut.tn15) - v(vgn))/i(vsumn)
let ron_sw0_ohm = ron_p_ohm
if ron_n_ohm > ron_p_ohm
  let ron_sw0_ohm = ron_n_ohm
end
echo ron_p_ohm = $&ron_p_ohm
echo ron_n_ohm = $&ron_n_ohm
echo ron_sw0_ohm = $&ron_sw0_ohm
.endc
.end

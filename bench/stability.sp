* Hayslew stability testbench

* This deck mirrors circuit/hayslew.spice, with the same instances, and adds
* loop probes between the blocks. Keep the two in step when the top level changes.
.include ../circuit/bias.spice
.include ../circuit/gain_decode.spice
.include ../circuit/gain_network.spice
.include ../circuit/vg_hold.spice
.include ../circuit/cmfb.spice
.include ../circuit/ota.spice

* defaults for a run by hand; the corner sets vdd
.param vdd=1.2 vcm_in=0.3 vocm=0.5 ikick=100u

* supply, gain code 00 (0 dB)
VSUPPLY vdd 0 {vdd}
VG1 gain1 0 0
VG0 gain0 0 0
VPD pd_drive 0 0
RPD pd_drive pd 1k

* mixer side at the input common mode through 100 ohm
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

* top level with the stage-3 drains, the gates and the CMFB output kept apart
XBIAS iref vbp vbn pd pdo pdb vdd 0 bias
XDECODE gain1 gain0 pd sel0 sel6 sel12 pdo pdb vdd 0 gain_decode
XNETWORK inp inn outp outn vgp vgn sel0 sel6 sel12 0 gain_network
XCMFB outp outn vocm cmc vbn pdo vdd 0 cmfb
XHOLD vgp vgn vgp vgn vbp vbn pdo pdb vdd 0 vg_hold
XOTA gate_p gate_n outp outn o3p o3n cmc_ota vbp vbn pdo pdb vdd 0 ota

* differential probe at the OTA gates
* Every probe is a 0 V series source and a 0 A shunt source, so both sides keep
* their loading and the common-mode paths through the Miller capacitors stay closed.
VPGP gate_p vgp 0 ac 0
VPGN gate_n vgn 0 ac 0 180
IPGP 0 vgp 0 ac 0
IPGN 0 vgn 0 ac 0 180

* common-mode probe at the outputs
VPOP outp o3p 0 ac 0
VPON outn o3n 0 ac 0
IPOP 0 o3p 0 ac 0
IPON 0 o3n 0 ac 0

* common-mode probe at the CMFB output
* CHOLD is negligible until the Miller-only run, where it holds the OTA's cmc
* still at AC, so the CMFB drops out and the DC point stays the same.
VPCM cmc_ota cmc 0 ac 0
IPCM 0 cmc 0 ac 0
CHOLD cmc_ota 0 1e-18

* common-mode current kick into both outputs
IKP 0 outp 0 pulse(0 {ikick} 20n 1n 1n 5n)
IKN 0 outn 0 pulse(0 {ikick} 20n 1n 1n 5n)

.control
save v(vgp) v(vgn) v(gate_p) v(gate_n) v(o3p) v(o3n) v(outp) v(outn) v(cmc) v(cmc_ota)
save i(vpgp) i(vpgn) i(vpop) i(vpon) i(vpcm)

* kick the output common mode and compare two equal windows after it
tran 0.2n 420n
let vcm = (v(outp)+v(outn))/2
meas tran cm_rest find vcm at=19n
let cm_dev = abs(vcm-cm_rest)
meas tran kick_early max cm_dev from=20n to=220n
meas tran kick_late max cm_dev from=220n to=420n
let kick_decay = kick_late/kick_early
let kick_early_mv = kick_early*1e3

* differential loop, voltage then current injection
alter @vpgp[acmag]=1
alter @vpgn[acmag]=1
ac dec 40 10 10g
let gate_dm = v(gate_p)-v(gate_n)

* input capacitance of each gate for differential signals
let cin = imag(-(i(vpgp)-i(vpgn))/gate_dm)/(2*pi*real(frequency))
meas ac cin_ota find cin at=1meg
let cin_ota_pf = cin_ota*1e12

alter @vpgp[acmag]=0
alter @vpgn[acmag]=0
alter @ipgp[acmag]=1
alter @ipgn[acmag]=1
ac dec 40 10 10g
alter @ipgp[acmag]=0
alter @ipgn[acmag]=0

* common-mode loop at the outputs
alter @vpop[acmag]=1
alter @vpon[acmag]=1
ac dec 40 10 10g
alter @vpop[acmag]=0
alter @vpon[acmag]=0
alter @ipop[acmag]=1
alter @ipon[acmag]=1
ac dec 40 10 10g

* Miller paths alone, with the CMFB held out
alter chold=1
alter @ipop[acmag]=0
alter @ipon[acmag]=0
alter @vpop[acmag]=1
alter @vpon[acmag]=1
ac dec 40 10 10g
alter @vpop[acmag]=0
alter @vpon[acmag]=0
alter @ipop[acmag]=1
alter @ipon[acmag]=1
ac dec 40 10 10g
alter @ipop[acmag]=0
alter @ipon[acmag]=0
alter chold=1e-18

* common-mode loop at the CMFB output
alter @vpcm[acmag]=1
ac dec 40 10 10g
alter @vpcm[acmag]=0
alter @ipcm[acmag]=1
ac dec 40 10 10g

* combine each pair of runs into the return ratio, (Tv Ti - 1)/(Tv + Ti + 2)
* With Tv = -va/vb and Ti = ia/ib this is written without a division by vb or ib,
* which vanish where a side is an ideal current source. The current source feeds
* the driving side (a), so the driven side (b) takes the probe current reversed.
let va = ac1.vgp-ac1.vgn
let vb = ac1.gate_p-ac1.gate_n
let ib = -(ac2.vpgp#branch-ac2.vpgn#branch)
let ia = 2-ib
let loop_dm = (-va*ia-vb*ib)/(ia*vb-va*ib+2*vb*ib)
let va = ac3.o3p+ac3.o3n
let vb = ac3.outp+ac3.outn
let ib = -(ac4.vpop#branch+ac4.vpon#branch)
let ia = 2-ib
let loop_out = (-va*ia-vb*ib)/(ia*vb-va*ib+2*vb*ib)
let va = ac5.o3p+ac5.o3n
let vb = ac5.outp+ac5.outn
let ib = -(ac6.vpop#branch+ac6.vpon#branch)
let ia = 2-ib
let loop_miller = (-va*ia-vb*ib)/(ia*vb-va*ib+2*vb*ib)
let va = ac7.cmc
let vb = ac7.cmc_ota
let ib = -ac8.vpcm#branch
let ia = 1-ib
let loop_cmc = (-va*ia-vb*ib)/(ia*vb-va*ib+2*vb*ib)

* margin at every unity crossing, the worst one kept
* The phase is read continuously from DC, so a loop that passes -180 degrees keeps
* its negative margin. A reading above 180 degrees is a phase advance, taken as the distance to +180.
* A loop with no crossing in the sweep, or with positive feedback at DC, gets no margin.
let freq = real(frequency)
let count = length(freq)
foreach name dm out cmc
  let loop_now = loop_$name
  let loop_db = db(mag(loop_now)+1e-20)
  let loop_deg = 180/pi*cph(loop_now)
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
  let dc_real = real(loop_now[0])
  if crossing = 0
    let margin = 0
  end
  if dc_real < 0
    let margin = 0
  end
  let pm_$name = margin
  let fc_$name = crossing
  let dc_$name = loop_db[0]
end

* figures
let pm_main_deg = pm_dm
let fc_main_mhz = fc_dm/1e6
let dc_main_db = dc_dm
let pm_cm_out_deg = pm_out
let pm_cm_cmc_deg = pm_cmc
let fc_cm_out_mhz = fc_out/1e6
let fc_cm_cmc_mhz = fc_cmc/1e6
let dc_cm_db = dc_cmc
let kick_decay = tran1.kick_decay
let kick_early_mv = tran1.kick_early_mv
let cin_ota_pf = ac1.cin_ota_pf

* peak positive common-mode gain of the Miller paths alone
* It is measured as a loop gain, so the real current ratios and any tail in the
* path count, where the hand rule assumes mirrored currents.
let cm_miller_net = vecmax(-real(loop_miller))

* take the worse probe, and no margin at all if the kick does not die away
* A kick that holds or grows means a right-half-plane pole or no margin, which a Bode reading can miss.
let pm_cmfb_deg = pm_cm_out_deg
if pm_cm_cmc_deg < pm_cmfb_deg
  let pm_cmfb_deg = pm_cm_cmc_deg
end
let cm_growth = 0
if kick_decay >= 1
  let pm_cmfb_deg = 0
  let cm_growth = 1
end

print pm_main_deg fc_main_mhz dc_main_db
print pm_cmfb_deg pm_cm_out_deg pm_cm_cmc_deg fc_cm_out_mhz fc_cm_cmc_mhz dc_cm_db
print kick_decay kick_early_mv cm_growth cm_miller_net cin_ota_pf
.endc
.end

* Hayslew slew-rate bound operating point

.param step_in=0.21

* circuit under test at code 00 (0 dB)
XDUT inp inn outp outn vocm iref gain1 gain0 pd vdd 0 hayslew
VPD pd_drive 0 0
RPD pd_drive pd 1k
VSUPPLY vdd 0 {vdd}
VG1 gain1 0 0
VG0 gain0 0 0

* mixer outputs at the input common mode
VINP srcp 0 0.3
VINN srcn 0 0.3
RSP srcp inp 100
RSN srcn inn 100

* ADC sampling capacitors, reference and bias
CLP outp 0 2p
CLN outn 0 2p
.nodeset v(outp)=0.5 v(outn)=0.5
VOCM vocm 0 0.5
IREF 0 iref 20u

* spare networks at code 00, outputs at 0.5 V and 0.6 V
XSPA spa_inp spa_inn spa_outp spa_outn spa_vgp spa_vgn vdd 0 0 0 gain_network
VSPA_SRCP spa_srcp 0 0.3
VSPA_SRCN spa_srcn 0 0.3
RSPA_P spa_srcp spa_inp 100
RSPA_N spa_srcn spa_inn 100
VSPA_OUTP spa_outp 0 0.5
VSPA_OUTN spa_outn 0 0.5
XSPB spb_inp spb_inn spb_outp spb_outn spb_vgp spb_vgn vdd 0 0 0 gain_network
VSPB_SRCP spb_srcp 0 0.3
VSPB_SRCN spb_srcn 0 0.3
RSPB_P spb_srcp spb_inp 100
RSPB_N spb_srcn spb_inn 100
VSPB_OUTP spb_outp 0 0.6
VSPB_OUTN spb_outn 0 0.6

* spare network at mid-edge: the input has taken the step, the outputs are at 0.5 V
XSPC spc_inp spc_inn spc_outp spc_outn spc_vgp spc_vgn vdd 0 0 0 gain_network
VSPC_SRCP spc_srcp 0 {0.3+step_in}
VSPC_SRCN spc_srcn 0 {0.3-step_in}
RSPC_P spc_srcp spc_inp 100
RSPC_N spc_srcn spc_inn 100
VSPC_OUTP spc_outp 0 0.5
VSPC_OUTN spc_outn 0 0.5

* Drive a spare OTA's pair from the mid-edge gates and hold its stage-1
* outputs at the circuit's quiescent common mode, as the Miller capacitors
* hold them while the output slews. Sources on the spares' inner nets reach
* them by their flattened names, which the layout's labels keep. The static
* network gives the gates somewhat less than the transient does at mid-edge
* (0.16 against 0.19 V at tt), so the split and the bound err low.
XSPLIT spc_vgp spc_vgn split_out split_out split_out split_out xdut.cmc xdut.vbp xdut.vbn 0 vdd vdd 0 ota
VSPLIT_OUT split_out 0 0.5
BSPLIT_X1P xsplit.x1p 0 v=(v(xdut.xota.x1p)+v(xdut.xota.x1n))/2
BSPLIT_X1N xsplit.x1n 0 v=(v(xdut.xota.x1p)+v(xdut.xota.x1n))/2

* steer stage 2 of two more spares fully, one each way, outputs at mid-edge
XPEAKP xdut.vgp xdut.vgn peakp_out peakp_out peakp_out peakp_out xdut.cmc xdut.vbp xdut.vbn 0 vdd vdd 0 ota
VPEAKP_OUT peakp_out 0 0.5
BPEAKP_X1P xpeakp.x1p 0 v=(v(xdut.xota.x1p)+v(xdut.xota.x1n))/2+0.2
BPEAKP_X1N xpeakp.x1n 0 v=(v(xdut.xota.x1p)+v(xdut.xota.x1n))/2-0.2
XPEAKN xdut.vgp xdut.vgn peakn_out peakn_out peakn_out peakn_out xdut.cmc xdut.vbp xdut.vbn 0 vdd vdd 0 ota
VPEAKN_OUT peakn_out 0 0.5
BPEAKN_X1P xpeakn.x1p 0 v=(v(xdut.xota.x1p)+v(xdut.xota.x1n))/2-0.2
BPEAKN_X1N xpeakn.x1n 0 v=(v(xdut.xota.x1p)+v(xdut.xota.x1n))/2+0.2

.control
op

* Take each output's incremental resistance into the network from two spare
* networks at code 00 whose outputs are held 0.1 V apart. The shunts at the
* summing nodes make the current at the input pins no measure of it.
let rnet_outp = 0.1 / (i(vspa_outp) - i(vspb_outp))
let rnet_outn = 0.1 / (i(vspa_outn) - i(vspb_outn))
let vgate_step_mv = (v(spc_vgp) - v(spc_vgn))*1e3
let inet_step_ua = (i(vspc_outn) - i(vspa_outn))*1e6
print vgate_step_mv inet_step_ua

echo "* Hayslew slew-rate operating point" > slew_bound.op
echo "outp.c = $&@clp[capacitance]" >> slew_bound.op
echo "outn.c = $&@cln[capacitance]" >> slew_bound.op
echo "outp.rnet = $&rnet_outp" >> slew_bound.op
echo "outn.rnet = $&rnet_outn" >> slew_bound.op
.endc

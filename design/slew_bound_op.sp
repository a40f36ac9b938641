* Hayslew slew-rate bound operating point

* circuit under test at code 00 (0 dB)
XDUT inp inn outp outn vocm iref gain1 gain0 vdd 0 hayslew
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

.control
op

* Take each output's incremental resistance into the network from two spare
* networks at code 00 whose outputs are held 0.1 V apart. The shunts at the
* summing nodes make the current at the input pins no measure of it.
let rnet_outp = 0.1 / (i(vspa_outp) - i(vspb_outp))
let rnet_outn = 0.1 / (i(vspa_outn) - i(vspb_outn))

echo "* Hayslew slew-rate operating point" > slew_bound.op
echo "outp.c = $&@clp[capacitance]" >> slew_bound.op
echo "outn.c = $&@cln[capacitance]" >> slew_bound.op
echo "outp.rnet = $&rnet_outp" >> slew_bound.op
echo "outn.rnet = $&rnet_outn" >> slew_bound.op
.endc

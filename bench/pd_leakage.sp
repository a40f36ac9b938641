* Hayslew power-down leakage split

.include ../circuit/hayslew.spice

* defaults for a run by hand; the corner sets vdd
.param vdd=1.2 vcm_in=0.3 vocm=0.5 code1=0 code0=0

* The blocks are wired as in circuit/hayslew.spice, each on its own supply,
* with the decoder's pd and select lines through ammeters so their gate
* loads read apart. The whole top level sits beside them on one supply, and
* the run is voided where the two disagree.
XBIAS iref vbp vbn pd pdo pdb vdd_bias 0 bias
XDECODE gain1 gain0 pd sel0 sel6 sel12_out pdo_out pdb_out vdd_decode 0 gain_decode
XNETWORK inp inn outp outn vgp vgn sel0 sel6 sel12 0 gain_network
XCMFB outp outn vocm cmc vbn pdo vdd_cmfb 0 cmfb
XHOLD vgp vgn vgp vgn vbp vbn pdo pdb vdd_hold 0 vg_hold
XOTA vgp vgn outp outn outp outn cmc vbp vbn pdo pdb vdd_ota 0 ota
XDUT dut_inp dut_inn dut_outp dut_outn dut_vocm dut_iref gain1 gain0 pd vdd 0 hayslew

* supplies
VBIAS vdd_bias 0 {vdd}
VDECODE vdd_decode 0 {vdd}
VCMFB vdd_cmfb 0 {vdd}
VHOLD vdd_hold 0 {vdd}
VOTA vdd_ota 0 {vdd}
VSUPPLY vdd 0 {vdd}

* ammeters on the decoder's outputs
VSEL12 sel12_out sel12 0
VPDO pdo_out pdo 0
VPDB pdb_out pdb 0

* pd held high through the pin's 1 kohm, gain pins at the code
VPD pd_drive 0 {vdd}
RPD pd_drive pd 1k
VG1 code1_drive 0 {code1*vdd}
VG0 code0_drive 0 {code0*vdd}
RG1 code1_drive gain1 1k
RG0 code0_drive gain0 1k

* mixer outputs, ADC loads, vocm and iref as in the power-down testbench
VINP srcp 0 {vcm_in}
VINN srcn 0 {vcm_in}
RSP srcp inp 100
RSN srcn inn 100
RSP_DUT srcp dut_inp 100
RSN_DUT srcn dut_inn 100
CLP outp 0 2p
CLN outn 0 2p
CLP_DUT dut_outp 0 2p
CLN_DUT dut_outn 0 2p
VOCM vocm_ref 0 {vocm}
RVOCM vocm_ref vocm 2k
RVOCM_DUT vocm_ref dut_vocm 2k
IREF 0 iref 20u
IREF_DUT 0 dut_iref 20u

.options method=gear
.control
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
  echo "pd_leakage: code $code, operating point with pd high"
  op

  * supply current of each block, nA
  let bias_na = -i(VBIAS)*1e9
  let decode_na = -i(VDECODE)*1e9
  let ota_na = -i(VOTA)*1e9
  let cmfb_na = -i(VCMFB)*1e9
  let hold_na = -i(VHOLD)*1e9
  let total_na = bias_na+decode_na+ota_na+cmfb_na+hold_na
  let dut_na = -i(VSUPPLY)*1e9

  * Gate loads that the decoder feeds: the 12 dB switches on sel12, the
  * clamps on pdo, and the PMOS gates on pdb, whose tunnelling flows into
  * the line from the PMOS channels and so from their blocks' supplies.
  let sel12_na = i(VSEL12)*1e9
  let pdo_na = i(VPDO)*1e9
  let pdb_na = -i(VPDB)*1e9
  let cells_na = decode_na-sel12_na-pdo_na

  echo "pd_leak_bias_na_$code = $&bias_na"
  echo "pd_leak_decode_na_$code = $&decode_na"
  echo "pd_leak_decode_cells_na_$code = $&cells_na"
  echo "pd_leak_sel12_gates_na_$code = $&sel12_na"
  echo "pd_leak_pdo_gates_na_$code = $&pdo_na"
  echo "pd_leak_pdb_gates_na_$code = $&pdb_na"
  echo "pd_leak_ota_na_$code = $&ota_na"
  echo "pd_leak_cmfb_na_$code = $&cmfb_na"
  echo "pd_leak_hold_na_$code = $&hold_na"
  echo "pd_leak_total_na_$code = $&total_na"
  echo "pd_leak_top_level_na_$code = $&dut_na"

  * void the run where the split no longer matches the top level
  let gap = abs(total_na-dut_na)
  if gap > 0.01*dut_na+0.1
    echo "Error: pd_leakage: the blocks draw $&total_na nA but the top level $&dut_na nA, so the wiring here no longer matches circuit/hayslew.spice"
  end
end
.endc
.end

* Hayslew testbench fixture

.include ../circuit/hayslew.spice

* defaults for a run by hand; the corner sets vdd
.param vdd=1.2 vcm_in=0.3 vocm=0.5 rvocm=2k

* both common modes for the control blocks
.csparam vcm_in_v={vcm_in}
.csparam vocm_v={vocm}

* circuit under test
XDUT inp inn outp outn vocm iref gain1 gain0 pd vdd 0 hayslew

* power-down pin held low, on
VPD pd_drive 0 0
RPD pd_drive pd 1k

* mixer output resistance, noiseless so noise is referred to the source
RSP srcp inp 100 noisy=0
RSN srcn inn 100 noisy=0

* ADC sampling capacitors
CLP outp 0 2p
CLN outn 0 2p

* ADC common-mode reference at its highest source resistance
VOCM vocm_ref 0 {vocm}
RVOCM vocm_ref vocm {rvocm}

* bias current into the diode
IREF 0 iref 20u

* Start every operating point near the outputs' common mode. At ss, 1.32 V and
* 85 C the operating point of code 01 once landed on a non-physical point
* (x1p and x1n at 0 V, m1 far out of range) and the transient stopped.
.nodeset v(outp)={vocm} v(outn)={vocm}

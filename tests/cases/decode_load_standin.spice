* Hayslew stand-in of a top level with known loads on the decoder's outputs

* Loads, largest in the state named:
*   sel0   1.5 pF, 1.8 pF while pdo is high (pd)
*   sel6   0.4 pF, 1.5 pF while sel6 is high (01)
*   sel12  0.2 pF in every state
*   pdo    0.3 pF in every state
*   pdb    0.25 pF, 0.35 pF while sel0 is high (00)

.subckt hayslew inp inn outp outn vocm iref gain1 gain0 pd vdd vss
XDECODE gain1 gain0 pd sel0 sel6 sel12 pdo pdb vdd vss gain_decode
XLOAD sel0 sel6 sel12 pdo pdb outp outn vocm vss standin_load
RIREF iref vss 10k
.ends hayslew

* a decoder that the testbench takes out
.subckt gain_decode gain1 gain0 pd sel0 sel6 sel12 pdo pdb vdd vss
RTIE sel0 vss 1
.ends gain_decode

.subckt standin_load sel0 sel6 sel12 pdo pdb outp outn vocm vss
C0 sel0 vss 1.5p
C0PD sel0 held0 0.3p
B0 held0 vss i=v(held0, vss) * (v(pdo, vss) > 0.6 ? 1 : 1e-12)
C6 sel6 vss 0.4p
C6ON sel6 held6 1.1p
B6 held6 vss i=v(held6, vss) * (v(sel6, vss) > 0.6 ? 1 : 1e-12)
C12 sel12 vss 0.2p
CPDO pdo vss 0.3p
CPDB pdb vss 0.25p
CPDB0 pdb heldb 0.1p
BB heldb vss i=v(heldb, vss) * (v(sel0, vss) > 0.6 ? 1 : 1e-12)

* Each switched part is grounded through a conductance of 1 S while its
* control is high. ngspice's sw switch read as open in the AC analysis.

* outputs at the reference, as the CMFB would hold them
ROUTP outp vocm 1k
ROUTN outn vocm 1k
.ends standin_load

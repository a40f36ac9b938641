* Hayslew top level

.include bias.spice
.include gain_decode.spice
.include gain_network.spice
.include vg_hold.spice
.include cmfb.spice
.include ota.spice

.subckt hayslew inp inn outp outn vocm iref gain1 gain0 pd vdd vss
XBIAS iref vbp vbn pd pdo pdb vdd vss bias
XDECODE gain1 gain0 pd sel0 sel6 sel12 pdo pdb vdd vss gain_decode
XNETWORK inp inn outp outn vgp vgn sel0 sel6 sel12 vss gain_network
XCMFB outp outn vocm cmc vbn pdo vdd vss cmfb

* summing-node hold
XHOLD vgp vgn vgp vgn vbp vbn pdo pdb vdd vss vg_hold

* stage-3 drains tied to the outputs here, kept apart on the OTA for loop probes
XOTA vgp vgn outp outn outp outn cmc vbp vbn pdo pdb vdd vss ota
.ends hayslew

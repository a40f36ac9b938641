* Hayslew slew-rate probe netlist, named devices and a few other parts

.subckt ota vgp vgn outp outn o3p o3n cmc vbp vbn pd pdb vdd vss
XMPT tail vbp vdd vdd sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMP1 x1p vgp tail tail sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMP2 x1n vgn tail tail sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMN1L x1p m1 vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2L x1n m1 vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR1P x1p m1 vss rhigh w=1u l=6.65u
XR1N x1n m1 vss rhigh w=1u l=6.65u
XMNT2 tail2 vbn vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN3 x2p x1p tail2 vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN4 x2n x1n tail2 vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3L x2p m2 vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP4L x2n m2 vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP5 o3n x2p vdd vdd sg13_lv_pmos w=40u l=0.5u
+ as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMP6 o3p x2n vdd vdd sg13_lv_pmos w=40u l=0.5u
+ as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMN5 o3n vbn vss vss sg13_lv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMN6 o3p vbn vss vss sg13_lv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMN7 o3n cmc vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; controlled sinks
XMN8 o3p cmc vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMX1P x1p pd vss vss sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMX1N x1n pd vss vss sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMX2P x2p pdb vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMX2N x2n pdb vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCM1P outp x1p cap_cmim w=85u l=85u
XCM1N outn x1n cap_cmim w=85u l=85u
XCM2P outn x2p cap_cmim w=30u l=30u
XCM2N outp x2n cap_cmim w=30u l=30u
XW1P x1p vss cparasitic c=15f
.ends ota

.subckt cmfb outp outn vocm cmc vbn pd vdd vss
XCXP outp cmc cap_cmim w=30u l=30u
XRP1 outp gp vss rhigh w=1u l=13.4u
.ends cmfb

.subckt hayslew inp inn outp outn vocm iref gain1 gain0 pd vdd vss
XCMFB outp outn vocm cmc vbn pd vdd vss cmfb
XOTA vgp vgn outp outn outp outn cmc vbp vbn pd pdb vdd vss ota
.ends hayslew

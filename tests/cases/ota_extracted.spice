* Hayslew OTA in the extracted style: flat, renumbered, a device a finger, coupling capacitors

* ota, extracted by Magic
.subckt ota vgp vgn outp outn o3p o3n cmc vbp vbn pd pdb vdd vss
X0 tail vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u pre_layout=0
X1 vdd vbp tail vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u pre_layout=0
X2 x1p vgp tail tail sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u pre_layout=0
X3 tail vgp x1p tail sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u pre_layout=0
X4 x1n vgn tail tail sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u pre_layout=0
X5 x1n vgn tail tail sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u pre_layout=0
X6 tail tail tail tail sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u pre_layout=0
X7 x1p m1 vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u pre_layout=0
X8 x1n m1 vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u pre_layout=0
X9 vss vss vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u pre_layout=0
X10 tail2 vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u pre_layout=0
X11 x2p x1p tail2 vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u pre_layout=0
X12 tail2 x1p x2p vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u pre_layout=0
X13 x2n x1n tail2 vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u pre_layout=0
X14 x2n x1n tail2 vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u pre_layout=0
X15 x2p m2 vdd vdd sg13_lv_pmos w=13u l=0.5u ng=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u pre_layout=0
X16 x2n m2 vdd vdd sg13_lv_pmos w=13u l=0.5u ng=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u pre_layout=0
X17 o3n x2p vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u pre_layout=0
X18 vdd x2p o3n vdd sg13_lv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u pre_layout=0
X19 o3p x2n vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u pre_layout=0
X20 o3p x2n vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u pre_layout=0
X21 o3n vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u pre_layout=0
X22 o3p vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u pre_layout=0
X23 o3n cmc vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u pre_layout=0
X24 vss cmc o3p vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u pre_layout=0
X35 x1p pd vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u pre_layout=0
X36 vss pd x1n vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u pre_layout=0
X37 x2p pdb vdd vdd sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u pre_layout=0
X38 vdd pdb x2n vdd sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u pre_layout=0
X25 outp x1p cap_cmim w=60u l=60u
X26 x1p outp cap_cmim w=60u l=60u
X27 outn x1n cap_cmim w=60u l=60u
X28 outn x1n cap_cmim w=60u l=60u
X29 outn x2p cap_cmim w=28u l=28u
X30 outp x2n cap_cmim w=28u l=28u
X31 x1p m1 vss rhigh w=1u l=6.65u
X32 x1n m1 vss rhigh w=1u l=6.65u
X33 x2p m2 vss rhigh w=1u l=6.65u
X34 x2n m2 vss rhigh w=1u l=6.65u
Cw0 outp x1p 2.5e-15
Cw1 vss x1p 1e-15
Cw2 outn x2n 8e-16
Cw3 net_12_34 vss 1e-16
Cw4 tail vdd 3e-15
Rfloat0 net_12_34 0 1e15
Rtie0 o3p outp 1m
.ends ota

.subckt cmfb outp outn vocm cmc vbn pd vdd vss
XCXP outp cmc cap_cmim w=30u l=30u
XRP1 outp gp vss rhigh w=1u l=13.4u
.ends cmfb

.subckt hayslew inp inn outp outn vocm iref gain1 gain0 pd vdd vss
XCMFB outp outn vocm cmc vbn pd vdd vss cmfb
XOTA vgp vgn outp outn outp outn cmc vbp vbn pd pdb vdd vss ota
.ends hayslew

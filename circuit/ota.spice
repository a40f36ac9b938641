* Hayslew three-stage OTA

.subckt ota vgp vgn outp outn o3p o3n cmc vbp vbn pd pdb vdd vss

* amplify at the input pair
* Keep PMOS fingers at 20 um or less: in the kit's models 40 um fingers raise
* the threshold by about 0.14 V, which the tail's headroom cannot take.
XMPT tail vbp vdd vdd sg13_lv_pmos w=960u l=0.5u ng=48 as=188.4p ad=182.4p ps=1018.8u pd=978.24u ; 520 uA, twelve times the bias diode, for a 10-90 % slew rate near 29 V/us at ss_hot
XMP1 x1p vgp tail tail sg13_lv_pmos w=360u l=1u ng=18 as=74.4p ad=68.4p ps=407.44u pd=366.84u ; gm/Id 11.5 at ss_hot for noise
XMP2 x1n vgn tail tail sg13_lv_pmos w=360u l=1u ng=18 as=74.4p ad=68.4p ps=407.44u pd=366.84u

* load stage 1, diodes for common mode only
XMN1L x1p m1 vss vss sg13_lv_nmos w=30u l=2u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u ; gm/Id 5.4, x1 low enough for the pair's VSD
XMN2L x1n m1 vss vss sg13_lv_nmos w=30u l=2u ng=5 as=6.6p ad=6.6p ps=38.2u pd=38.2u
XR1P x1p m1 vss rhigh w=1u l=6.65u ; 10 kohm a side
XR1N x1n m1 vss rhigh w=1u l=6.65u

* drive stage 3 from a tailed pair, which passes no common mode from Cm1
XMNT2 tail2 vbn vss vss sg13_lv_nmos w=52u l=1u ng=13 as=10.48p ad=10.48p ps=61.24u pd=61.24u ; 240 uA at its low drain voltage
XMN3 x2p x1p tail2 vss sg13_lv_nmos w=216u l=1u ng=18 as=44.64p ad=41.04p ps=247.44u pd=222.84u ; near weak inversion, low VGS leaves the tail about 40 mV at ss_cold
XMN4 x2n x1n tail2 vss sg13_lv_nmos w=216u l=1u ng=18 as=44.64p ad=41.04p ps=247.44u pd=222.84u
XMP3L x2p m2 vdd vdd sg13_lv_pmos w=52u l=0.5u ng=4 as=13.78p ad=9.88p ps=80.12u pd=53.52u ; 117 uA from the stage 2 tail, wide for a high x2 over the pair at ss_hot
XMP4L x2n m2 vdd vdd sg13_lv_pmos w=52u l=0.5u ng=4 as=13.78p ad=9.88p ps=80.12u pd=53.52u
XR2P x2p m2 vss rhigh w=1u l=6.65u ; 10 kohm a side
XR2N x2n m2 vss rhigh w=1u l=6.65u

* drive the outputs, crossed, mirrored from the stage 2 loads
XMP5 o3n x2p vdd vdd sg13_lv_pmos w=192u l=0.5u ng=12 as=41.28p ad=36.48p ps=229.16u pd=196.56u ; 3.7 times the stage 2 load in the same fingers, 420 uA for the node-3 slew bound at ss_cold
XMP6 o3p x2n vdd vdd sg13_lv_pmos w=192u l=0.5u ng=12 as=41.28p ad=36.48p ps=229.16u pd=196.56u

* sink stage 3, fixed part and common-mode controlled part
XMN5 o3n vbn vss vss sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 160 uA, eight times the bias diode
XMN6 o3p vbn vss vss sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMN7 o3n cmc vss vss sg13_lv_nmos w=24u l=1u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u ; 160 to 200 uA with the code, gm sets the common-mode loop gain
XMN8 o3p cmc vss vss sg13_lv_nmos w=24u l=1u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u

* clamp the stage-2 and stage-3 gates in power-down
XMX1P x1p pd vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 3 um for the row's three tracks, 0.13 um to leak less than 1 um would in this kit and tunnel 1 nA while on
XMX1N x1n pd vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMX2P x2p pdb vdd vdd sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMX2N x2n pdb vdd vdd sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* compensate, nested Miller
XCM1PA outp x1p cap_cmim w=67.1u l=67.1u ; 13.5 pF a side in two halves
XCM1PB outp x1p cap_cmim w=67.1u l=67.1u
XCM1NA outn x1n cap_cmim w=67.1u l=67.1u
XCM1NB outn x1n cap_cmim w=67.1u l=67.1u
XCM2PA outn x2p cap_cmim w=14.1u l=14.1u ; 0.6 pF a side, more costs the 0 dB phase margin
XCM2PB outn x2p cap_cmim w=14.1u l=14.1u
XCM2NA outp x2n cap_cmim w=14.1u l=14.1u
XCM2NB outp x2n cap_cmim w=14.1u l=14.1u

.ends ota

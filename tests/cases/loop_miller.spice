* Loop-gain known answer, positive common-mode path
* The known case with a positive path L = 0.4/(1 + s/2pi 10 MHz) around the outputs.
* At the outputs T = G - L: 67.00 deg at 25.74 MHz. At the CMFB output T = G/(1 - L): 62.74 deg at 29.16 MHz.
* The path alone peaks at 0.400.
.param cin=2p gm1=1m r1=1meg c1s=4.547p gm2=1m r2=1k c2s=2.653p
.param gmc=1m rc=100k ccs=53.05p gm3c=1m r3c=10k c3c=0.1989p

.subckt ota vgp vgn outp outn o3p o3n cmc vbp vbn pd pdb vdd vss
cgp vgp vss {cin}
cgn vgn vss {cin}

* differential gain, two poles
g1 vss d1 vgp vgn {gm1}
rd1 d1 vss {r1}
cd1 d1 vss {c1s}
g2 vss d2 d1 vss {gm2}
rd2 d2 vss {r2}
cd2 d2 vss {c2s}

* common-mode control, one pole after the CMFB's own
rc cmc vss {rc}
cc cmc vss {ccs}
g3 vss c1 cmc vss {gm3c}
r3 c1 vss {r3c}
c3 c1 vss {c3c}

* outputs around 0.5 V
vref ref vss 0.5
* positive common-mode path, 0.4 with a pole at 10.0 MHz
gmp vss m1 outp ref 0.5m
gmn vss m1 outn ref 0.5m
rm m1 vss 400
cm1 m1 vss 39.79p
em ref2 ref m1 vss 1
ecm cmo ref2 c1 vss 1
eop o3pi cmo d2 vss 0.5
eon o3ni cmo vss d2 0.5
ro3p o3pi o3p 1
ro3n o3ni o3n 1
rtiep outp vss 1g
rtien outn vss 1g
rb1 vbp vss 1meg
rb2 vbn vss 1meg
.ends ota

.subckt cmfb outp outn vocm cmc vbn pd vdd vss
gcp cmc vss outp vocm {gmc/2}
gcn cmc vss outn vocm {gmc/2}
rout cmc vss 100meg
.ends cmfb

.subckt bias iref vbp vbn pin pd pdb vdd vss
rd iref vss 10k
rp vbp vss 1meg
rn vbn vss 1meg
.ends bias

.subckt gain_decode gain1 gain0 pd sel0 sel6 sel12 pdo pdb vdd vss
rpd pd vss 1meg
rpdo pdo vss 1k
rpdb pdb vdd 1k
rs0 sel0 vdd 1k
rs6 sel6 vss 1k
rs12 sel12 vss 1k
rg1 gain1 vss 1meg
rg0 gain0 vss 1meg
.ends gain_decode

* 0 dB taps with a 40 ohm switch; the kit devices only give the bench its switch names
.subckt gain_network inp inn outp outn vgp vgn sel0 sel6 sel12 vss
rp1 inp tp15 2k
rp2 tp15 outn 2k
rsp tp15 vgp 40
rn1 inn tn15 2k
rn2 tn15 outp 2k
rsn tn15 vgn 40
XMS0P dp sel0 dp vss sg13_lv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124u pd=104u
XMS0N dn sel0 dn vss sg13_lv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124u pd=104u
rs6 sel6 vss 1meg
rs12 sel12 vss 1meg
.ends gain_network

* the summing-node hold, idle
.subckt vg_hold sense_p sense_n source_p source_n vbp vbn pd pdb vdd vss
rhp source_p vss 1e12
rhn source_n vss 1e12
.ends vg_hold

* gain_network, written in the extracted style: flat, one device a finger, renumbered
.subckt gain_network inp inn outp outn vgp vgn sel0 sel6 sel12 vss
X46 net_n18_220 net_n18_230 vss rsil l=37.2u w=2u
X10 net_n18_40 net_n18_50 vss rsil l=37.2u w=2u
X15 net_18_80 net_18_70 vss rsil l=37.2u w=2u
X112 tn10 sel6 vgn vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X74 net_40_60 net_40_80 vss rsil l=0.178m w=2u
X124 vss sel6 sh6n vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X36 net_n18_180 net_n18_170 vss rsil l=37.2u w=2u
X98 net_64_140 net_64_160 vss rsil l=0.402m w=2u
X80 net_40_180 sh0n vss rsil l=0.178m w=2u
X35 net_18_170 net_18_180 vss rsil l=37.2u w=2u
X30 tp15 net_n18_140 vss rsil l=37.2u w=2u
X79 net_40_180 net_40_160 vss rsil l=0.178m w=2u
X59 net_18_290 outp vss rsil l=37.2u w=2u
X7 net_18_40 net_18_30 vss rsil l=37.2u w=2u
X116 vgn sel12 tn6 vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=11u l=0.25u
X67 net_n40_140 net_n40_120 vss rsil l=0.178m w=2u
X41 net_18_200 net_18_210 vss rsil l=37.2u w=2u
X92 net_64_20 net_64_40 vss rsil l=0.402m w=2u
X90 net_n64_180 sh6p vss rsil l=0.402m w=2u
X97 net_64_140 net_64_120 vss rsil l=0.402m w=2u
X72 net_40_20 net_40_40 vss rsil l=0.178m w=2u
X93 net_64_60 net_64_40 vss rsil l=0.402m w=2u
X82 net_n64_20 net_n64_40 vss rsil l=0.402m w=2u
X83 net_n64_60 net_n64_40 vss rsil l=0.402m w=2u
X6 net_n18_30 net_n18_20 vss rsil l=37.2u w=2u
X110 vgp sel6 tp10 vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X101 tp15 sel0 vgp vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X11 net_18_50 tn6 vss rsil l=37.2u w=2u
X27 net_18_130 net_18_140 vss rsil l=37.2u w=2u
X103 tp15 sel0 vgp vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X1 inn net_18_10 vss rsil l=37.2u w=2u
X123 sh6n sel6 vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X64 net_n40_60 net_n40_80 vss rsil l=0.178m w=2u
X65 net_n40_100 net_n40_80 vss rsil l=0.178m w=2u
X125 vss vss vss rsil l=37.2u w=2u
X56 net_n18_270 net_n18_280 vss rsil l=37.2u w=2u
X108 tn15 sel0 vgn vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X119 vss sel0 sh0n vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X71 net_40_20 tn15 vss rsil l=0.178m w=2u
X26 net_n18_120 net_n18_130 vss rsil l=37.2u w=2u
X18 net_n18_90 net_n18_80 vss rsil l=37.2u w=2u
X114 vgp sel12 tp6 vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=11u l=0.25u
X17 net_18_80 net_18_90 vss rsil l=37.2u w=2u
X107 vgn sel0 tn15 vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X21 tn10 net_18_110 vss rsil l=37.2u w=2u
X14 tp6 net_n18_70 vss rsil l=37.2u w=2u
X40 net_n18_190 net_n18_200 vss rsil l=37.2u w=2u
X66 net_n40_100 net_n40_120 vss rsil l=0.178m w=2u
X55 net_18_280 net_18_270 vss rsil l=37.2u w=2u
X111 vgn sel6 tn10 vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X47 net_18_240 net_18_230 vss rsil l=37.2u w=2u
X20 net_n18_90 tp10 vss rsil l=37.2u w=2u
X43 net_18_210 net_18_220 vss rsil l=37.2u w=2u
X50 net_n18_240 net_n18_250 vss rsil l=37.2u w=2u
X69 net_n40_180 net_n40_160 vss rsil l=0.178m w=2u
X19 net_18_90 tn10 vss rsil l=37.2u w=2u
X122 vss sel6 sh6p vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X33 net_18_160 net_18_170 vss rsil l=37.2u w=2u
X115 tn6 sel12 vgn vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=11u l=0.25u
X37 net_18_180 net_18_190 vss rsil l=37.2u w=2u
X4 net_n18_10 net_n18_20 vss rsil l=37.2u w=2u
X13 tn6 net_18_70 vss rsil l=37.2u w=2u
X61 net_n40_20 tp15 vss rsil l=0.178m w=2u
X22 tp10 net_n18_110 vss rsil l=37.2u w=2u
X73 net_40_60 net_40_40 vss rsil l=0.178m w=2u
X42 net_n18_210 net_n18_200 vss rsil l=37.2u w=2u
X29 net_18_140 tn15 vss rsil l=37.2u w=2u
X63 net_n40_60 net_n40_40 vss rsil l=0.178m w=2u
X31 net_18_160 tn15 vss rsil l=37.2u w=2u
X86 net_n64_100 net_n64_120 vss rsil l=0.402m w=2u
X3 net_18_10 net_18_20 vss rsil l=37.2u w=2u
X39 net_18_200 net_18_190 vss rsil l=37.2u w=2u
X60 outn net_n18_290 vss rsil l=37.2u w=2u
X105 vgn sel0 tn15 vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X113 tp6 sel12 vgp vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=11u l=0.25u
X24 net_n18_120 net_n18_110 vss rsil l=37.2u w=2u
X118 vss sel0 sh0p vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X34 net_n18_160 net_n18_170 vss rsil l=37.2u w=2u
X49 net_18_240 net_18_250 vss rsil l=37.2u w=2u
X77 net_40_140 net_40_120 vss rsil l=0.178m w=2u
X32 tp15 net_n18_160 vss rsil l=37.2u w=2u
X70 net_n40_180 sh0p vss rsil l=0.178m w=2u
X54 net_n18_270 net_n18_260 vss rsil l=37.2u w=2u
X78 net_40_140 net_40_160 vss rsil l=0.178m w=2u
X12 tp6 net_n18_50 vss rsil l=37.2u w=2u
X104 vgp sel0 tp15 vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X16 net_n18_70 net_n18_80 vss rsil l=37.2u w=2u
X106 tn15 sel0 vgn vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X100 net_64_180 sh6n vss rsil l=0.402m w=2u
X121 sh6p sel6 vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X91 net_64_20 tn10 vss rsil l=0.402m w=2u
X62 net_n40_20 net_n40_40 vss rsil l=0.178m w=2u
X89 net_n64_180 net_n64_160 vss rsil l=0.402m w=2u
X25 net_18_120 net_18_130 vss rsil l=37.2u w=2u
X44 net_n18_210 net_n18_220 vss rsil l=37.2u w=2u
X75 net_40_100 net_40_80 vss rsil l=0.178m w=2u
X76 net_40_100 net_40_120 vss rsil l=0.178m w=2u
X88 net_n64_140 net_n64_160 vss rsil l=0.402m w=2u
X120 sh0n sel0 vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X57 net_18_280 net_18_290 vss rsil l=37.2u w=2u
X28 net_n18_130 net_n18_140 vss rsil l=37.2u w=2u
X81 net_n64_20 tp10 vss rsil l=0.402m w=2u
X85 net_n64_100 net_n64_80 vss rsil l=0.402m w=2u
X99 net_64_180 net_64_160 vss rsil l=0.402m w=2u
X87 net_n64_140 net_n64_120 vss rsil l=0.402m w=2u
X68 net_n40_140 net_n40_160 vss rsil l=0.178m w=2u
X2 inp net_n18_10 vss rsil l=37.2u w=2u
X5 net_18_20 net_18_30 vss rsil l=37.2u w=2u
X48 net_n18_240 net_n18_230 vss rsil l=37.2u w=2u
X9 net_18_40 net_18_50 vss rsil l=37.2u w=2u
X96 net_64_100 net_64_120 vss rsil l=0.402m w=2u
X84 net_n64_60 net_n64_80 vss rsil l=0.402m w=2u
X102 vgp sel0 tp15 vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X95 net_64_100 net_64_80 vss rsil l=0.402m w=2u
X109 tp10 sel6 vgp vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X52 net_n18_250 net_n18_260 vss rsil l=37.2u w=2u
X58 net_n18_280 net_n18_290 vss rsil l=37.2u w=2u
X38 net_n18_180 net_n18_190 vss rsil l=37.2u w=2u
X53 net_18_260 net_18_270 vss rsil l=37.2u w=2u
X94 net_64_60 net_64_80 vss rsil l=0.402m w=2u
X23 net_18_120 net_18_110 vss rsil l=37.2u w=2u
X117 sh0p sel0 vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X45 net_18_220 net_18_230 vss rsil l=37.2u w=2u
X51 net_18_250 net_18_260 vss rsil l=37.2u w=2u
X8 net_n18_30 net_n18_40 vss rsil l=37.2u w=2u
Rfloat0 net_n64_100 0 1e15
Cw0 vgp vss 2.1e-15
Cw1 vgp tp15 3.2e-17
Cw2 tp15 vss 1.4e-15
Cw3 inp net_n18_10 5e-17
Cw4 vgn vss 2.1e-15
Cw5 outp vgp 8e-17
Cw6 sh0p vss 4.4e-16
.ends gain_network

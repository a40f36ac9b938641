* Hayslew gain network

* one rsil string of 30 equal units, input to output
.subckt gain_string in t6 t10 t15 out vss
XR1 in n1 vss rsil w=2u l=37.2u ; 133 ohm unit, 4.0 kohm string, 2 um wide for matching
XR2 n1 n2 vss rsil w=2u l=37.2u
XR3 n2 n3 vss rsil w=2u l=37.2u
XR4 n3 n4 vss rsil w=2u l=37.2u
XR5 n4 n5 vss rsil w=2u l=37.2u
XR6 n5 t6 vss rsil w=2u l=37.2u
XR7 t6 n7 vss rsil w=2u l=37.2u
XR8 n7 n8 vss rsil w=2u l=37.2u
XR9 n8 n9 vss rsil w=2u l=37.2u
XR10 n9 t10 vss rsil w=2u l=37.2u
XR11 t10 n11 vss rsil w=2u l=37.2u
XR12 n11 n12 vss rsil w=2u l=37.2u
XR13 n12 n13 vss rsil w=2u l=37.2u
XR14 n13 n14 vss rsil w=2u l=37.2u
XR15 n14 t15 vss rsil w=2u l=37.2u
XR16 t15 n16 vss rsil w=2u l=37.2u
XR17 n16 n17 vss rsil w=2u l=37.2u
XR18 n17 n18 vss rsil w=2u l=37.2u
XR19 n18 n19 vss rsil w=2u l=37.2u
XR20 n19 n20 vss rsil w=2u l=37.2u
XR21 n20 n21 vss rsil w=2u l=37.2u
XR22 n21 n22 vss rsil w=2u l=37.2u
XR23 n22 n23 vss rsil w=2u l=37.2u
XR24 n23 n24 vss rsil w=2u l=37.2u
XR25 n24 n25 vss rsil w=2u l=37.2u
XR26 n25 n26 vss rsil w=2u l=37.2u
XR27 n26 n27 vss rsil w=2u l=37.2u
XR28 n27 n28 vss rsil w=2u l=37.2u
XR29 n28 n29 vss rsil w=2u l=37.2u
XR30 n29 out vss rsil w=2u l=37.2u
.ends gain_string

* ten rsil units in series, half the strings' width
.subckt shunt_string a b vss unit=89.2u
XR1 a n1 vss rsil w=1u l={unit} ; matches a 2 um unit of twice the length within 0.12 % at every corner and temperature
XR2 n1 n2 vss rsil w=1u l={unit}
XR3 n2 n3 vss rsil w=1u l={unit}
XR4 n3 n4 vss rsil w=1u l={unit}
XR5 n4 n5 vss rsil w=1u l={unit}
XR6 n5 n6 vss rsil w=1u l={unit}
XR7 n6 n7 vss rsil w=1u l={unit}
XR8 n7 n8 vss rsil w=1u l={unit}
XR9 n8 n9 vss rsil w=1u l={unit}
XR10 n9 b vss rsil w=1u l={unit}
.ends shunt_string

.subckt gain_network inp inn outp outn vgp vgn sel0 sel6 sel12 vss

* strings, crossed so the loop closes through the opposite output
XSP inp tp6 tp10 tp15 outn vss gain_string
XSN inn tn6 tn10 tn15 outp vss gain_string

* tap switches, exactly one pair on
* The 12 dB pair is the one on in power-down, and its gate tunnelling drew
* 143 nA from sel12 at ff_hot with 0.5 um gates. Gates of 0.25 um at the same
* on-resistance at ss_hot have a third of the area and draw 45 nA.
XMS12P tp6 sel12 vgp vss sg13_lv_nmos w=66u l=0.25u ng=6 as=15.84p ad=12.54p ps=90.4u pd=68.4u ; 12 dB, 41 ohm against the 0.5 um pair's 44 at ss_hot (tap at 0.34 V), for the noise budget
XMS12N tn6 sel12 vgn vss sg13_lv_nmos w=66u l=0.25u ng=6 as=15.84p ad=12.54p ps=90.4u pd=68.4u
XMS6P tp10 sel6 vgp vss sg13_lv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124u pd=104u ; off in power-down, so kept at the first size
XMS6N tn10 sel6 vgn vss sg13_lv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124u pd=104u
XMS0P tp15 sel0 vgp vss sg13_lv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124u pd=104u ; 0 dB, 39 ohm at ss_cold with 0.68 V of gate drive
XMS0N tn15 sel0 vgn vss sg13_lv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124u pd=104u

* Pull the summing node at codes 00 and 01 down to the 12 dB level, 0.34 V,
* so the stage-1 tail and the input pair share the headroom alike at every
* code. The shunts are rsil like the strings, so the shift tracks the strings
* over corners, and they are off at 12 dB. Their units are half the strings'
* width and length, a quarter of the area, because their mismatch only moves
* the summing node's level.
XSH0P tp15 sh0p vss shunt_string unit=89.2u ; 6.3 kohm, summing node from 0.40 to 0.34 V
XSH0N tn15 sh0n vss shunt_string unit=89.2u
XMSH0P sh0p sel0 vss vss sg13_lv_nmos w=20u l=0.5u ng=2 as=4.4p ad=3.8p ps=24.4u pd=20.8u ; under 100 ohm, 2 % of the shunt
XMSH0N sh0n sel0 vss vss sg13_lv_nmos w=20u l=0.5u ng=2 as=4.4p ad=3.8p ps=24.4u pd=20.8u
XSH6P tp10 sh6p vss shunt_string unit=202.3u ; 14.1 kohm, summing node from 0.37 to 0.34 V
XSH6N tn10 sh6n vss shunt_string unit=202.3u
XMSH6P sh6p sel6 vss vss sg13_lv_nmos w=20u l=0.5u ng=2 as=4.4p ad=3.8p ps=24.4u pd=20.8u
XMSH6N sh6n sel6 vss vss sg13_lv_nmos w=20u l=0.5u ng=2 as=4.4p ad=3.8p ps=24.4u pd=20.8u
.ends gain_network

* Hayslew common-mode feedback

* chain ten 20 kohm units
.subckt cmfb_string10 a b vss
XR1 a n1 vss rhigh w=1u l=13.4u
XR2 n1 n2 vss rhigh w=1u l=13.4u
XR3 n2 n3 vss rhigh w=1u l=13.4u
XR4 n3 n4 vss rhigh w=1u l=13.4u
XR5 n4 n5 vss rhigh w=1u l=13.4u
XR6 n5 n6 vss rhigh w=1u l=13.4u
XR7 n6 n7 vss rhigh w=1u l=13.4u
XR8 n7 n8 vss rhigh w=1u l=13.4u
XR9 n8 n9 vss rhigh w=1u l=13.4u
XR10 n9 b vss rhigh w=1u l=13.4u
.ends cmfb_string10

.subckt cmfb outp outn vocm cmc vbn pd vdd vss

* divide the outputs a third of the way to vdd
XRP1 outp gp vss rhigh w=1u l=13.4u ; 20 kohm, 12 uA of output current at 0.5 V
XRP2 gp rp vss rhigh w=1u l=13.4u
XRP3 rp top vss rhigh w=1u l=13.4u
XRN1 outn gn vss rhigh w=1u l=13.4u
XRN2 gn rn vss rhigh w=1u l=13.4u
XRN3 rn top vss rhigh w=1u l=13.4u

* Divide vocm once for both pairs, with ten times the resistance of the output
* dividers and from the same units so the ratio still matches. The vocm pin
* sinks this string's current alone, about 2 uA at ff_hot.
XRA1 vocm ga vss cmfb_string10
XRA2 ga ra vss cmfb_string10
XRA3 ra top vss cmfb_string10

* feed the three dividers from one switch
* A common switch drops the same voltage on every divider, so the divided
* outputs and the divided vocm still meet at equal common modes.
XMSW top pd vdd vdd sg13_lv_pmos w=40u l=0.5u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; a few mV at the dividers' 25 uA, alike on each

* compare the outputs with vocm
XMCT1 tail1 vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA
XMCT2 tail2 vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC1 dn gp tail1 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 8 by 2 um for the output common mode over mismatch, no degeneration for headroom at ss_cold
XMC2 dp ga tail1 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC3 dn gn tail2 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC4 dp ga tail2 vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* load the pairs with diodes high enough to keep them saturated
XMCL1 dn dn vdd vdd sg13_lv_pmos w=40u l=4u ng=2 as=8.8p ad=7.6p ps=48.8u pd=40.8u ; low VSG keeps the pairs saturated
XMCL2 dp dp vdd vdd sg13_lv_pmos w=40u l=4u ng=2 as=8.8p ad=7.6p ps=48.8u pd=40.8u

* mirror to cmc so rising outputs raise it
XMCL3 cmc dn vdd vdd sg13_lv_pmos w=40u l=4u ng=2 as=8.8p ad=7.6p ps=48.8u pd=40.8u ; 4 um for the loop's 40 dB at cmc
XMCL4 nm dp vdd vdd sg13_lv_pmos w=40u l=4u ng=2 as=8.8p ad=7.6p ps=48.8u pd=40.8u
XMCN1 nm nm vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4 um, matched to XMCN2
XMCN2 cmc nm vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Pull the load diodes to vdd in power-down, on the dividers' switched end,
* which sits at vdd while working and falls to the outputs' level when the
* switch opens. Left alone, dp sat 0.12 V under vdd on the tails' leakage and
* XMCL4 mirrored it once more into nm, 32 nA at ff_hot.
XMPUN dn top vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small gate, so little tunnelling into top
XMPUP dp top vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold cmc at vss in power-down
XMCLAMP cmc pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.13 um leaks less than 1 um in this kit, and tunnels less while on

* compensate across the controlled sinks, common mode only
XCXP outp cmc cap_cmim w=31.6u l=31.6u ; 1.5 pF, common-mode crossover near 6 MHz
XCXN outn cmc cap_cmim w=31.6u l=31.6u

.ends cmfb

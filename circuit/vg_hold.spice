* Hayslew summing-node hold

.subckt vg_hold sense_p sense_n source_p source_n vbp vbn pd pdb vdd vss

* gate the copy's tail from the stage-1 tail line
XMPG vbp pd gt vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pass both ways, no current flows
XMNG vbp pdb gt vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPU gt pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tail off in power-down

* copy one half of stage 1 at the summing nodes' common mode
* The copy's tail node and load sit where the input pair's do, so the hold
* keeps the pair's VSD whatever the process skew, and never follows vocm.
XMT th gt vdd vdd sg13_lv_pmos w=60u l=0.5u ng=3 as=14.4p ad=14.4p ps=81.44u pd=81.44u ; three fingers of the stage-1 tail, 32 uA
XMFP x1r sense_p th th sg13_lv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; one input-pair finger, 16 uA against the pair's 14 uA a finger
XMFN x1r sense_n th th sg13_lv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMLR x1r x1r vss vss sg13_lv_nmos w=3.4u l=2u ng=1 as=1.16p ad=1.16p ps=7.48u pd=7.48u ; stage-1 load's current density, x1r within 15 mV of x1
XMNC th pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the copy off in power-down, short for less leakage

* scale both to the error amplifier's input range
XRA1 th na vss rhigh w=1u l=98.3u ; 0.46 of th, about 0.38 V
XRA2 na vss vss rhigh w=1u l=83.7u
XRB1 x1r nb vss rhigh w=1u l=55.1u ; 0.70 of x1r, so the hold starts where th falls to 1.52 x1r
XRB2 nb vss vss rhigh w=1u l=127.9u

* Compare them slowly. A loop far below the band answers little of an
* input common-mode sine, whose current the sources' mismatch would turn
* differential. It reaches its level about 0.4 ms after wake.
XMET te gt vdd vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 60 to 80 nA, with XCC a crossover near 1 kHz
XMEA da nb te te sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion, long for gain
XMEB va na te te sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMENA da da vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long for output resistance near 0.1 V at ff_hot
XMENB va da vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCC va vss cap_cmim w=81.6u l=81.6u ; 10 pF, the loop's dominant pole
XMNA va pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; sources off in power-down, short for less leakage on va

* set the source current in a degenerated diode
XMC dp va cc vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; short for its higher threshold, off with va near ground at ff_hot
XMCS cc pdb cs vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; opens the diode's path in power-down, where XMC alone leaked 140 nA
XRC cs vss vss rhigh w=1u l=3.7u ; 5 kohm, spreads the turn-on over va
XMD dp dp sd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; a quarter of each source
XRD vdd sd vss rhigh w=1u l=8u ; about 12 kohm, four times the sources' resistors
XMPC dp pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* source current into each summing node
XMIP source_p dp sp vdd sg13_lv_pmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; up to 60 uA at the five corners and 110 uA at slow NMOS with fast PMOS, degenerated for noise
XMIN source_n dp sn vdd sg13_lv_pmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
XRIP vdd sp vss rhigh w=2u l=4u ; about 3 kohm
XRIN vdd sn vss rhigh w=2u l=4u
.ends vg_hold

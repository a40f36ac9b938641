* Hayslew summing-node hold

.subckt vg_hold sense_p sense_n source_p source_n vbp vbn pd pdb vdd vss

* gate the replica's tail from the stage-1 tail line
XMPG vbp pd gt vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pass both ways, no current flows
XMNG vbp pdb gt vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPU gt pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tail off in power-down

* copy one half of stage 1 at the summing nodes' common mode
* The pair's tail node and the load's gate sit where the input pair's do, so
* their difference is the pair's VSD whatever the process skew or vocm.
XMT th gt vdd vdd sg13_lv_pmos w=60u l=0.5u ng=3 as=12.6p ad=12.6p ps=125.4u pd=125.4u ; three fingers of the stage-1 tail, 32 uA
XMFP x1r sense_p th th sg13_lv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; input-pair finger near its current density
XMFN x1r sense_n th th sg13_lv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMLR x1r x1r vss vss sg13_lv_nmos w=3.4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; stage-1 load's current density
XMNC th pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the copy off in power-down, short for less leakage

* scale both to the error amplifier's input range
XRA1 th na vss rhigh w=1u l=98.3u ; 
XRA2 na vss vss rhigh w=1u l=83.7u
XRB1 x1r nb vss rhigh w=1u l=55.1u
XRB2 nb vss vss rhigh w=1u l=127.9u

* compare them slowly, far below the band
XMET te gt vdd vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEA da nb te te sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMEB va na te te sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMENA da da vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMENB va da vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCC va vss cap_cmim w=81.6u l=81.6u
XMNA va pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; sources off in power-down, short for less leakage on va

* set the source current in a degenerated diode
XMC dp va cc vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMCS cc pdb cs vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; opens the diode's path in power-down, where XMC alone leaked 140 nA
XRC cs vss vss rhigh w=1u l=3.7u
XMD dp dp sd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; a quarter of each source
XRD vdd sd vss rhigh w=1u l=8u ; about 12 kohm, four times the sources' resistors
XMPC dp pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* source current into each summing node
XMIP source_p dp sp vdd sg13_lv_pmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; degenerated for noise
XMIN source_n dp sn vdd sg13_lv_pmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
XRIP vdd sp vss rhigh w=2u l=4u ; about 3 kohm
XRIN vdd sn vss rhigh w=2u l=4u

* add estimated wire loads
XWGP source_p vss cparasitic c=20f
XWGN source_n vss cparasitic c=20f
XWVA va vss cparasitic c=10f
XWDP dp vss cparasitic c=20f
.ends vg_hold

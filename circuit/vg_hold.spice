* Hayslew summing-node hold

.subckt vg_hold sense_p sense_n source_p source_n outp outn vbp pd pdb vdd vss

* take the floor from the outputs' common mode
XRTP outp ref vss rhigh w=1u l=80.4u ; 120 kohm a side, 1.25 uA from each output
XRTN outn ref vss rhigh w=1u l=80.4u
XRB ref rb vss rhigh w=1u l=93.8u ; 140 kohm, floor at 0.7 of the output common mode
XMRS rb pdb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; under 1 kohm, opens the divider in power-down

* gate the tail from the stage-1 tail line
XMPG vbp pd gt vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pass both ways, no current flows
XMNG vbp pdb gt vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPU gt pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tail off in power-down

* compare the summing nodes with the floor
* The sense and source ports are apart only for a loop probe; the top level
* joins each pair at its summing node.
XMT th gt vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; one finger of the stage-1 tail, about 11 uA
XMNC th pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the pair off in power-down
XMSP va sense_p th th sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion for gain, small gates on the summing nodes
XMSN va sense_n th th sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRP da ref th th sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRN da ref th th sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA da da vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long for output resistance
XMLB va da vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCC va vss cap_cmim w=36.5u l=36.5u ; 2 pF, the loop's dominant pole
XMNA va pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sources off in power-down

* set the source current in a degenerated diode
XMC dp va vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD dp dp sd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; a quarter of each source
XRD vdd sd vss rhigh w=1u l=8u ; about 12 kohm, four times the sources' resistors
XMPC dp pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* source current into each summing node
* Only sources: the node may rise with the input common mode, which the
* stage-1 tail can take, and a quiet source keeps the 12 dB noise down. The
* diode's own noise reaches both nodes alike, so only common mode.
XMIP source_p dp sp vdd sg13_lv_pmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; up to 90 uA, degenerated for noise
XMIN source_n dp sn vdd sg13_lv_pmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
XRIP vdd sp vss rhigh w=2u l=4u ; about 3 kohm
XRIN vdd sn vss rhigh w=2u l=4u

* add estimated wire loads
XWGP source_p vss cparasitic c=20f
XWGN source_n vss cparasitic c=20f
XWREF ref vss cparasitic c=10f
XWVA va vss cparasitic c=10f
XWDP dp vss cparasitic c=20f
.ends vg_hold

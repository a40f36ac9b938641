* Hayslew bias

.subckt bias iref vbp vbn vdd vss

* take the reference current
XMB1 iref iref vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA, unit of every NMOS mirror
XRBN iref vbn vss rhigh w=1u l=13.4u ; 20 kohm filter to the sink gates
XCBN vbn vss cap_cmim w=25.8u l=25.8u

* make the tail gate line
XMB2 pb vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 40 uA
XMB3 pb pb vdd vdd sg13_lv_pmos w=80u l=0.5u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.5u ; twelfth of the stage-1 tail, same fingers
XRBP pb vbp vss rhigh w=1u l=13.4u
XCBP vdd vbp cap_cmim w=25.8u l=25.8u

* add estimated wire loads
XWN vbn vss cparasitic c=20f
XWP vbp vss cparasitic c=20f
.ends bias

* Hayslew bias

.subckt bias iref vbp vbn pin pd pdb vdd vss

* take the reference current
XMB1 iref iref vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA, unit of every NMOS mirror
XMSN iref pdb fn vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; carries no DC current, so it leaves vbn at the diode's voltage
XRBN fn vbn vss rhigh w=1u l=13.4u ; 20 kohm filter to the sink gates
XCBN vbn vss cap_cmim w=25.8u l=25.8u

* make the tail gate line
XMB2 pb vbn sb vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 40 uA
XMSB sb pdb vss vss sg13_lv_nmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; 0.35 mV at 40 uA takes 0.4 % off the tail current
XMB3 pb pb vdd vdd sg13_lv_pmos w=80u l=0.5u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.5u ; twelfth of the stage-1 tail, same fingers
XRBP pb vbp vss rhigh w=1u l=13.4u
XCBP vdd vbp cap_cmim w=25.8u l=25.8u

* pull an open pd pin high
XMPU pin vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 0.3 to 1.1 uA into a pin held low

* Take both gate lines to their rails in power-down. The series switches
* open the reference's path to vbn and the tail line's mirror, so iref flows
* to vss through XMB1 and the open switches alone. XMB2's switch
* sits at its source because a PMOS at its drain, whose source is pb, had
* too little gate drive at ss_cold. The NMOS switches are 0.13 um long
* because in this kit that length leaks less at zero gate drive than 1 um
* (0.8 against 7.1 nA at ff_hot for 1 um of width), and its small gate
* tunnels less while on.
XMPDN vbn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; under 0.1 mV across XRBN while working
XMPDP vbp pdb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; lifts pb with vbp through XRBP

* Lift XMB2's source to the reference diode in power-down. With its gate and
* source both at vss it leaked 45 nA from vdd at ff_hot, which the wide, short
* XMSB below it could not stack away. With sb at the diode's 0.35 V its gate
* sits below its source, and what XMSB leaks comes from iref, not from vdd.
XMSL iref pd sb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tunnels 0.3 nA from pd
.ends bias

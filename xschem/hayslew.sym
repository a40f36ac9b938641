v {xschem version=3.4.7 file_version=1.2
* Hayslew channel symbol
}
G {}
K {type=subcircuit
format="@name @pinlist hayslew"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path hayslew.sym]]/../circuit/hayslew.spice])"
}
V {}
S {}
E {}
B 4 -120 -110 120 110 {}
L 4 -120 -80 -140 -80 {}
L 4 -120 -60 -140 -60 {}
L 4 120 -70 140 -70 {}
L 4 120 -50 140 -50 {}
L 4 -120 -20 -140 -20 {}
L 4 -120 0 -140 0 {}
L 4 -120 40 -140 40 {}
L 4 -120 60 -140 60 {}
L 4 -120 80 -140 80 {}
L 4 0 -110 0 -130 {}
L 4 0 110 0 130 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=inp dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inn dir=in}
B 5 137.5 -72.5 142.5 -67.5 {name=outp dir=out}
B 5 137.5 -52.5 142.5 -47.5 {name=outn dir=out}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vocm dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=iref dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=gain1 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=gain0 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=pd dir=in}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
T {inp} -115 -86 0 0 0.2 0.2 {}
T {inn} -115 -66 0 0 0.2 0.2 {}
T {outp} 115 -76 0 1 0.2 0.2 {}
T {outn} 115 -56 0 1 0.2 0.2 {}
T {vocm} -115 -26 0 0 0.2 0.2 {}
T {iref} -115 -6 0 0 0.2 0.2 {}
T {gain1} -115 34 0 0 0.2 0.2 {}
T {gain0} -115 54 0 0 0.2 0.2 {}
T {pd} -115 74 0 0 0.2 0.2 {}
T {vdd} 5 -106 0 0 0.2 0.2 {}
T {vss} 5 94 0 0 0.2 0.2 {}
T {@symname} -40 -15 0 0 0.4 0.4 {}
T {@name} 125 -105 0 0 0.25 0.25 {}

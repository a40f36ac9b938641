* Ideal OTA stand-in for the gain testbench tests

* a differential gain with one pole, an output common mode that falls as cmc
* rises and sits at 0.5 V for cmc = 0.48 V; sign = -1 inverts the output and
* stuck = 1 holds both outputs at 0 V
.subckt ota vgp vgn outp outn o3p o3n cmc vbp vbn pd pdb vdd vss
EGAIN d1 vss vgp vgn {sign*gain}
RPOLE d1 d 1k
CPOLE d vss {1/(2*3.14159265*1k*pole)}
BOUTP outp vss v = (1-{stuck})*(0.5 + 0.5*(0.48 - v(cmc)) + v(d)/2)
BOUTN outn vss v = (1-{stuck})*(0.5 + 0.5*(0.48 - v(cmc)) - v(d)/2)
.ends ota

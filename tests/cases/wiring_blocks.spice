* Wiring capacitance case: a top level of two blocks with coupling capacitors

.subckt amp vgp vgn outp outn vss
C0 vgp vss 10f
C1 vgp vgn 2f
C2 outp vss 30f
C3 outn vss 31f
C4 vgp inner 5f
C5 inner vss 7f
.ends amp

.subckt network vgp vgn outp outn vss
C0 vgp vss 1.5e-15
C1 vgn vss 1e-15
C2 outp outn 4f
.ends network

.subckt hayslew outp outn vss
XAMP vgp vgn outp outn vss amp
XNET vgp vgn outp outn vss network
C9 vgp vss 3f
.ends hayslew

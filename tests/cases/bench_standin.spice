* Hayslew stand-in of ideal elements, for the testbenches' own tests

* Parameters, set by the test ahead of this file:
*   g00 g01 g10   signed gain at the pins for each code
*   cubic         third-order term of the output, y + cubic*y^3
*   offset        differential output offset, V
*   cmoff         output common-mode offset, V
*   rise fall     slew rates of the output, V/s
*   pole          output pole, Hz
*   idd           supply current, A
*   settle        start-up and wake time constant, s
*   ioff          supply current with pd high, A
*   rpull         pull-up of the pd pin, ohm; an open pin rests at vdd through it
*                 against 1 Tohm to vss

.subckt hayslew inp inn outp outn vocm iref gain1 gain0 pd vdd vss

* pins terminated at 0.4 V through 1 kohm each
RNP inp bias 1k
RNN inn bias 1k
VBIAS bias vss 0.4

* gain chosen by the code, with the cubic term and the offset
BTARGET target vss v=(v(gain1)>0.6 ? g10 : (v(gain0)>0.6 ? g01 : g00))*(v(inp)-v(inn))
BSHAPE shape vss v=v(target)+cubic*v(target)*v(target)*v(target)+offset

* slew-limited follower, then one pole
BSLEW vss follow i=(v(shape)>v(follow) ? rise : fall)*1p*tanh((v(shape)-v(follow))/1m)
CSLEW follow vss 1p
BPOLE polein vss v=v(follow)
RPOLE polein y 1k noisy=0
CPOLE y vss {1/(2*3.14159265358979*1k*pole)}

* power-down from the pin at half the supply
RPULL vdd pd {rpull}
RLEAK pd vss 1t
BOFF off vss v=(v(pd)>0.6 ? 1 : 0)

* outputs about vocm, enabled once the supply is up and pd is low; in
* power-down they rest at the input common mode
BENABLE enable vss v=(v(vdd)>1.19 ? 1 : 0)*(1-v(off))
RSETTLE enable on 1k noisy=0
CSETTLE on vss {settle/1k}
BOUTP outp vss v=v(on)*(v(vocm)+cmoff+v(y)/2)+v(off)*(v(inp)+v(inn))/2
BOUTN outn vss v=v(on)*(v(vocm)+cmoff-v(y)/2)+v(off)*(v(inp)+v(inn))/2

* supply current and the nodes that some testbenches read
BSUPPLY vdd vss i=(1-v(off))*v(vdd)/1.2*idd+v(off)*ioff
RIREF iref vss 10k
RVGP vgp vss 1meg
RVGN vgn vss 1meg
.ends hayslew

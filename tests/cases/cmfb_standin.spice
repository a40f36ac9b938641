* CMFB stand-in with a known gain, offset, pin current and supply current

.subckt cmfb outp outn vocm cmc vbn pd vdd vss
* cmc swings 0.5 V either side of 0.6 V, with slope {cmfb_gain} at {cmfb_offset} above vocm
BCMC cmc vss V = 0.6 + 0.5 * tanh({cmfb_gain} * ((V(outp) + V(outn)) / 2 - V(vocm) - {cmfb_offset}) / 0.5)
* vocm's divider to vdd, through which the pin takes current as the real one does
RVOCM vocm vdd 250k
RSUPPLY vdd vss 12k
.ends cmfb

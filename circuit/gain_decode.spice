* Hayslew gain decoder

.subckt gain_decode gain1 gain0 sel0 sel6 sel12 vdd vss

* one-hot select, 10 and 11 both 12 dB
XINV g0b gain0 vdd vss sg13g2_inv_1
XNOR0 sel0 gain1 gain0 vdd vss sg13g2_nor2_1
XNOR6 sel6 gain1 g0b vdd vss sg13g2_nor2_1
XBUF12 sel12 gain1 vdd vss sg13g2_buf_1

* select lines run to both switch rows
XW0 sel0 vss cparasitic c=20f
XW6 sel6 vss cparasitic c=20f
XW12 sel12 vss cparasitic c=20f
.ends gain_decode

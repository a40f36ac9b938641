* Hayslew closed-loop bandwidth testbench

.include fixture.inc

* supply, gain code 10 (12 dB)
VSUPPLY vdd 0 {vdd}
VG1 gain1 0 {vdd}
VG0 gain0 0 0

* differential AC source
VINP srcp 0 dc {vcm_in} ac 0.5
VINN srcn 0 dc {vcm_in} ac 0.5 180

.control
ac dec 40 10k 200meg
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
let gain = vdb(outp,outn)-db(vid)

* bandwidth from the 100 kHz gain, at the pins
meas ac gain_lf_db find gain at=100k
let edge = gain_lf_db-3
meas ac bw_12db when gain=edge fall=1
meas ac peak_db max gain
let bw_12db_mhz = bw_12db/1e6
let peaking_db = peak_db-gain_lf_db
print bw_12db_mhz peaking_db
.endc
.end

* Hayslew noise testbench

.include fixture.inc

* supply, gain code 10 (12 dB)
VSUPPLY vdd 0 {vdd}
VG1 gain1 0 {vdd}
VG0 gain0 0 0

* differential source; with inn held, the gain from inp alone is the differential gain
VINP srcp 0 dc {vcm_in} ac 1
VINN srcn 0 dc {vcm_in}

.control
* spot noise at 1 MHz, with each device's share printed
noise v(outp,outn) VINP lin 1 1meg 1meg 1
setplot noise1
let vn_1mhz_nv = inoise_spectrum*1e9
let vout_1mhz_nv = onoise_spectrum*1e9
print vn_1mhz_nv vout_1mhz_nv

* every device's share, for bench/noise_split.py
print all > noise_terms.txt
.endc
.end

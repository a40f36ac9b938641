* Hayslew input-referred noise against frequency at 12 dB

.include ../fixture.inc

* supply, gain code 10 (12 dB)
VSUPPLY vdd 0 {vdd}
VG1 gain1 0 {vdd}
VG0 gain0 0 0

* differential source; with inn held, the gain from inp alone is the differential gain
VINP srcp 0 dc {vcm_in} ac 1
VINN srcn 0 dc {vcm_in}

.control
* sweep 1 kHz to 100 MHz, 20 points a decade
noise v(outp,outn) VINP dec 20 1k 100meg 1
setplot noise1
let input_nv = inoise_spectrum*1e9
let output_nv = onoise_spectrum*1e9
let npoints = length(frequency)
if npoints ne 101
  echo "error: the sweep holds $&npoints points, not 101"
end

* spot values at 1 MHz, the sweep's 61st point
let f_spot = frequency[60]
if abs(f_spot-1e6) gt 1
  echo "error: the sweep's 61st point is not at 1 MHz"
end
let vn_1mhz_nv = input_nv[60]
let vout_1mhz_nv = output_nv[60]
print vn_1mhz_nv vout_1mhz_nv

* write the table into the run folder
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata noise_frequency.txt input_nv output_nv
.endc
.end

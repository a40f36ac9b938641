* Hayslew model two-tone test at 12 dB

.include corner.inc
.include hayslew_card.sp
.param vcm_in=0.3 tone=0.028125

* model with the 12 dB tap selected
VSUPPLY vdd 0 {vdd}
VSEL0 sel0 0 0
VSEL6 sel6 0 0
VSEL12 sel12 0 {vdd}
N1 inp inn outp outn vocm sel0 sel6 sel12 pd vdd 0 hayslew_card

* power-down held low
VPD pd_drive 0 0
RPD pd_drive pd 1k

* source, loads and common-mode reference as in the testbench fixture
RSP srcp inp 100 noisy=0
RSN srcn inn 100 noisy=0
CLP outp 0 2p
CLN outn 0 2p
VOCM vocm_ref 0 0.5
RVOCM vocm_ref vocm 2k

* 0.9 and 1.1 MHz, each 0.4 Vppd at the outputs, 0.8 Vppd together
BINP srcp 0 v={vcm_in}+{tone}*(sin(2*pi*0.9e6*time)+sin(2*pi*1.1e6*time))
BINN srcn 0 v=2*{vcm_in}-v(srcp)

.options method=gear
.control
pre_osdi hayslew.osdi
tran 5n 25u 0 2n
let vod = v(outp)-v(outn)
meas tran vod_pp pp vod from=5u to=25u
print vod_pp

* resample on a 5 ns grid for the spectrum
linearize vod
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata two_tone_wave.txt vod
.endc
.end

* Hayslew model output noise at each gain code

.include corner.inc
.include hayslew_card.sp
.param vcm_in=0.3

* model and its selects
VSUPPLY vdd 0 {vdd}
VSEL0 sel0 0 0
VSEL6 sel6 0 0
VSEL12 sel12 0 0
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

* differential source; with inn held, the gain from inp alone is the differential gain
VINP srcp 0 dc {vcm_in} ac 1
VINN srcn 0 dc {vcm_in}

.control
pre_osdi hayslew.osdi
let high = @VSUPPLY[dc]

* each code in turn: 00, 01, 10
foreach code 00 01 10
  alter VSEL0 dc = 0
  alter VSEL6 dc = 0
  alter VSEL12 dc = 0
  if $code = 00
    alter VSEL0 dc = $&high
  end
  if $code = 01
    alter VSEL6 dc = $&high
  end
  if $code = 10
    alter VSEL12 dc = $&high
  end
  noise v(outp,outn) VINP dec 20 1k 100meg 1

  * step back from the integrated plot to the spectra
  setplot previous
  let output_now = onoise_spectrum*1e9
  let input_now = inoise_spectrum*1e9
  let output_$code = output_now
  let input_$code = input_now
  set plot_$code = $curplot
  let npoints = length(frequency)
  if npoints ne 101
    echo "error: code $code holds $&npoints points, not 101"
  end
  let spot_out = output_now[60]
  let spot_in = input_now[60]
  echo output_1mhz_nv_$code = $&spot_out
  echo input_1mhz_nv_$code = $&spot_in
end

* write the table
setplot $plot_10
let output_00 = {$plot_00}.output_00
let output_01 = {$plot_01}.output_01
let input_00 = {$plot_00}.input_00
let input_01 = {$plot_01}.input_01
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata noise.txt output_00 output_01 output_10 input_00 input_01 input_10
.endc
.end

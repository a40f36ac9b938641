* Hayslew overload testbench

.include fixture.inc
.param amp=0.05625 burst=0

* supply, gain code 10 (12 dB)
VSUPPLY vdd 0 {vdd}
VG1 gain1 0 {vdd}
VG0 gain0 0 0

* 1 MHz tone for 0.8 Vppd at the outputs, six times that from 3 to 5 us
* The burst's edges fall on zero crossings of the tone, so the source has no step.
VENV envelope 0 pwl(0 0 3u 0 3.001u 1 5u 1 5.001u 0)
BINP srcp 0 v={vcm_in}+{amp}*(1+{burst}*v(envelope))*sin(2*pi*1meg*time)
BINN srcn 0 v=2*{vcm_in}-v(srcp)

.save v(outp) v(outn) v(xdut.vgp) v(xdut.vgn)
.options method=gear
.control
let band_dm = 4m
let band_cm = 10m
let burst_end = 5u

* linear response: the full-scale tone alone
alterparam burst=0
reset
tran 1n 8u 0 1n
linearize v(outp) v(outn)
let linear_vod = v(outp)-v(outn)
let linear_cm = (v(outp)+v(outn))/2
set linear_plot = $curplot
meas tran linear_pp pp linear_vod from=1u to=3u
meas tran linear_cm_low min linear_cm from=1u to=8u
meas tran linear_cm_high max linear_cm from=1u to=8u
set linear_vppd = $&linear_pp
set linear_cm_low_v = $&linear_cm_low
set linear_cm_high_v = $&linear_cm_high

* the same tone with the burst
alterparam burst=5
reset
tran 1n 8u 0 1n
linearize v(outp) v(outn) v(xdut.vgp) v(xdut.vgn)
let vod = v(outp)-v(outn)
let cm = (v(outp)+v(outn))/2
let error_dm = abs(vod-{$linear_plot}.linear_vod)
let error_cm = abs(cm-vocm_v)
let error_cm_linear = abs(cm-{$linear_plot}.linear_cm)

* the two runs before the burst, which must agree well inside the band
meas tran before_error max error_dm from=1u to=3u

* excursions during the burst
meas tran burst_error max error_dm from=3u to=5u
meas tran cm_low min cm from=3u to=5u
meas tran cm_high max cm from=3u to=5u
meas tran vgp_low min v(xdut.vgp) from=3u to=5u
meas tran vgp_high max v(xdut.vgp) from=3u to=5u
meas tran vgn_low min v(xdut.vgn) from=3u to=5u
meas tran vgn_high max v(xdut.vgn) from=3u to=5u
meas tran vod_pp pp vod from=3u to=5u

* Recovery is the last time after the burst that either figure is out of its
* band. Out of band at the run's end gives the whole 3 us window, a fail.
let after = time gt burst_end
let last_dm = vecmax((error_dm gt band_dm)*after*time)
let last_cm = vecmax((error_cm gt band_cm)*after*time)
let last_cm_linear = vecmax((error_cm_linear gt band_cm)*after*time)
let recovery_dm_us = (last_dm-burst_end)*(last_dm gt burst_end)*1e6
let recovery_cm_us = (last_cm-burst_end)*(last_cm gt burst_end)*1e6
let recovery_cm_linear_us = (last_cm_linear-burst_end)*(last_cm_linear gt burst_end)*1e6
let recovery_us = recovery_dm_us+(recovery_cm_us-recovery_dm_us)*(recovery_cm_us gt recovery_dm_us)
let vg_low = vgp_low+(vgn_low-vgp_low)*(vgn_low lt vgp_low)
let vg_high = vgp_high+(vgn_high-vgp_high)*(vgn_high gt vgp_high)

* The linear run must swing full scale, the two runs must agree before the
* burst, and the burst must overload the outputs, or the figures below mean
* nothing; the recovery figure is then left out.
echo "overload_linear_vppd = $linear_vppd"
echo "overload_before_error_v = $&before_error"
echo "overload_burst_vppd = $&vod_pp"
echo "overload_burst_error_v = $&burst_error"
if ($linear_vppd gt 0.7) and ($linear_vppd lt 0.9) and (before_error lt band_dm/4) and (burst_error gt 25*band_dm)
  echo "overload_recovery_dm_us = $&recovery_dm_us"
  echo "overload_recovery_cm_us = $&recovery_cm_us"
  echo "overload_recovery_us = $&recovery_us"

  * The full-scale tone alone moves the common mode by a few millivolts, so
  * the time until it is back within 10 mV of the linear run's is printed too.
  echo "overload_recovery_cm_linear_us = $&recovery_cm_linear_us"
else
  echo "overload: the linear run or the burst is not as set, no recovery figure"
end
echo "overload_cm_low_v = $&cm_low"
echo "overload_cm_high_v = $&cm_high"
echo "overload_vg_low_v = $&vg_low"
echo "overload_vg_high_v = $&vg_high"
echo "overload_linear_cm_low_v = $linear_cm_low_v"
echo "overload_linear_cm_high_v = $linear_cm_high_v"
.endc
.end

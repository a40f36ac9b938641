# rows for the datasheet table's tests
[[spec]]
name = "bandwidth"
figure = "closed_loop.bw_12db_mhz"
min = 5
unit = "MHz"
about = "bandwidth at 12 dB"

[[spec]]
name = "noise"
figure = "noise.vn_1mhz_nv"
max = 12
unit = "nV/rtHz"
about = "noise at 1 MHz"

[[spec]]
name = "model_slew_error"
figure = "model.sr_error_pct"
max = 15
unit = "%"

[[spec]]
name = "flow_violations"
figure = "flow.violations"
max = 0

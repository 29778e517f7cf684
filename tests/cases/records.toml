# Rows for the records tests: a max row, min rows, a row with both bounds, a stretch row
# and rows that run once.

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "offset_after_trim"
figure = "offset.vos_max_uv"
max = 500
unit = "uV"
samples = 8

[[spec]]
name = "offset_drift_stretch"
figure = "offset.drift_uv_per_c"
max = 2.0
unit = "uV/C"
samples = 8
stretch = true

[[spec]]
name = "trim_range_down"
figure = "trim_sweep.range_down_mv"
min = 10
unit = "mV"
samples = 4

[[spec]]
name = "trim_range_up"
figure = "trim_sweep.range_up_mv"
min = 10
unit = "mV"
samples = 4

[[spec]]
name = "corner_frequency"
figure = "ac.fc_khz"
min = 65
max = 135
unit = "kHz"
samples = 4

[[spec]]
name = "passband_gain"
figure = "ac.gain_db"
min = -1
max = 1
unit = "dB"

[[spec]]
name = "offset_after_trim_range_edge"
figure = "offset.vos_max_uv"
max = 500
unit = "uV"
at = {vdiff = [0.01, -0.01]}

# a small project configuration for the tests of report.table; the include is named from this folder
include = "mini.limits.toml"

[[cell]]
name = "core"
schematic = ["core.spice"]
layout = "core.gds"

[[spec]]
name = "tail_ratio"
figure = "tiamp_dc.tail_ratio_pct"
max = 1.5
unit = "%"
about = "worst split-tail imbalance"

[[spec]]
name = "noise_stretch"
figure = "noise.vn_mv"
max = 0.3
unit = "mV rms"
about = "input-referred noise, stretch goal"

[[spec]]
name = "overshoot_40"
figure = "prbs.ovs_mv"
max = 2
unit = "mV"
about = "end-of-attack overshoot, 40 mV swing"

[[bench]]
name = "prbs"
deck = "prbs.sp"

[[bench]]
name = "tiamp_dc"
deck = "tiamp_dc.sp"

[[bench]]
name = "noise"
deck = "noise.sp"

[[spec]]
name = "thr_mean"
figure = "prbs.thr_shift_mv"
max = 2
unit = "mV"
about = "mean threshold shift, a row whose runs gave no value"

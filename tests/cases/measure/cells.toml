# Drawn-cell benches on stand-in cells
kind = "analog"
kit = "sky130"

[spice]
include = ["$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]

[[corner]]
name = "tt_27C_1v80"
process = "tt"
vdd = 1.8
temp = 27

# Extremes that an analog configuration must list, never run here
[[corner]]
name = "ss_n40C_1v62"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_125C_1v98"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"

[library]
layout = ""
schematic = "tests/cases/measure/cells/{cell}.spice"

[[cell]]
name = "ota"

[[cell]]
name = "clamp_pair"

[[cell]]
name = "mirror"

[[cell]]
name = "ref_res"

[[cell]]
name = "latch"

[[bench]]
name = "cell_ota"
deck = "benches/cell_ota.sp"

[[bench]]
name = "cell_clamp_pair"
deck = "benches/cell_clamp_pair.sp"

[[bench]]
name = "cell_mirror"
deck = "benches/cell_mirror.sp"

[[bench]]
name = "cell_ref_res"
deck = "benches/cell_ref_res.sp"

[[bench]]
name = "cell_latch"
deck = "benches/cell_latch.sp"

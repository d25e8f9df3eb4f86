# Trip-split benches on stand-in blocks
kind = "analog"
kit = "sky130"

[spice]
include = ["$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]

[[corner]]
name = "tt_27C_1v80"
process = "tt"
vdd = 1.8
temp = 27
params = {latchoffset = 0.6e-6}

# Extremes that an analog configuration must list, never run here
[[corner]]
name = "ss_n40C_1v62"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
params = {latchoffset = 0.6e-6}

[[corner]]
name = "ff_125C_1v98"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"
params = {latchoffset = 0.6e-6}

# stand-in case with the offset of the other sign
[[corner]]
name = "tt_offset_negative"
process = "tt"
vdd = 1.8
temp = 27
params = {latchoffset = -0.9e-6}

[library]
layout = ""
schematic = "tests/cases/measure/split/{cell}.spice"

[[cell]]
name = "latch"

[[cell]]
name = "clamp_pair"

[[bench]]
name = "split_latch"
deck = "benches/split_latch.sp"

[[bench]]
name = "split_bleed"
deck = "benches/split_bleed.sp"

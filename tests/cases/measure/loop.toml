# Clamp loop benches on stand-in blocks
kind = "analog"
kit = "sky130"

[spice]
include = ["$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]

[[corner]]
name = "tt_27C_1v80"
process = "tt"
vdd = 1.8
temp = 27
params = {loopgain = 100}

# Extremes that an analog configuration must list, never run here
[[corner]]
name = "ss_n40C_1v62"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
params = {loopgain = 100}

[[corner]]
name = "ff_125C_1v98"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"
params = {loopgain = 100}

# stand-in case whose loop gain never reaches 0 dB
[[corner]]
name = "tt_gain_half"
process = "tt"
vdd = 1.8
temp = 27
params = {loopgain = 0.5}

[library]
layout = ""
schematic = "tests/cases/measure/loop/{cell}.spice"

[[cell]]
name = "ota"

[[cell]]
name = "clamp_pair"

[[cell]]
name = "mux"

[[cell]]
name = "ref_res"

[[cell]]
name = "mirror"

[[cell]]
name = "latch"

[[cell]]
name = "limit"

# wrapper of ota and clamp_pair from cells
[[cell]]
name = "clamp_loop"
schematic = "cells/clamp_loop.spice"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "loop_schematic"
deck = "benches/loop_schematic.sp"

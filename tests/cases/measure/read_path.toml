# Read path benches on a stand-in top level
kind = "analog"
kit = "sky130"

[spice]
include = ["$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]

[[corner]]
name = "tt_27C_1v80"
process = "tt"
vdd = 1.8
temp = 27
params = {rtrip = 2700, peakfuse = 0, undecided = -1, track = 0, legs = 0, rbalance = 2700, dipfuse = -1, dipv = 0, tdip = 0, tabort = 1}

# Extremes that an analog configuration must list, never run here
[[corner]]
name = "ss_n40C_1v62"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
params = {rtrip = 2700, peakfuse = 0, undecided = -1, track = 0, legs = 0, rbalance = 2700, dipfuse = -1, dipv = 0, tdip = 0, tabort = 1}

[[corner]]
name = "ff_125C_1v98"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"
params = {rtrip = 2700, peakfuse = 0, undecided = -1, track = 0, legs = 0, rbalance = 2700, dipfuse = -1, dipv = 0, tdip = 0, tabort = 1}

# stand-in cases at the typical corner
[[corner]]
name = "tt_trip500_peak3"
process = "tt"
vdd = 1.8
temp = 27
params = {rtrip = 500, peakfuse = 3, undecided = -1, track = 0, legs = 0, rbalance = 2700, dipfuse = -1, dipv = 0, tdip = 0, tabort = 1}

[[corner]]
name = "tt_trip7000_peak12"
process = "tt"
vdd = 1.8
temp = 27
params = {rtrip = 7000, peakfuse = 12, undecided = -1, track = 0, legs = 0, rbalance = 2700, dipfuse = -1, dipv = 0, tdip = 0, tabort = 1}

[[corner]]
name = "tt_undecided9"
process = "tt"
vdd = 1.8
temp = 27
params = {rtrip = 2700, peakfuse = 0, undecided = 9, track = 0, legs = 0, rbalance = 2700, dipfuse = -1, dipv = 0, tdip = 0, tabort = 1}

[[corner]]
name = "tt_undecided0"
process = "tt"
vdd = 1.8
temp = 27
params = {rtrip = 2700, peakfuse = 0, undecided = 0, track = 0, legs = 0, rbalance = 2700, dipfuse = -1, dipv = 0, tdip = 0, tabort = 1}

[[corner]]
name = "tt_balanced"
process = "tt"
vdd = 1.8
temp = 27
params = {rtrip = 2700, peakfuse = 0, undecided = -1, track = 0, legs = 1, rbalance = 2700, dipfuse = -1, dipv = 0, tdip = 0, tabort = 1}

[[corner]]
name = "tt_balance_off"
process = "tt"
vdd = 1.8
temp = 27
params = {rtrip = 2700, peakfuse = 0, undecided = -1, track = 0, legs = 1, rbalance = 2835, dipfuse = -1, dipv = 0, tdip = 0, tabort = 1}

[[corner]]
name = "tt_tracking"
process = "tt"
vdd = 1.8
temp = 27
params = {rtrip = 2700, peakfuse = 0, undecided = -1, track = 1, legs = 0, rbalance = 2700, dipfuse = -1, dipv = 0, tdip = 0, tabort = 1}

# A dip below vss on fuse 2 or fuse 0 in power-down, deeper or shallower than the overshoots
[[corner]]
name = "tt_dip2_deep"
process = "tt"
vdd = 1.8
temp = 27
params = {rtrip = 2700, peakfuse = 0, undecided = -1, track = 0, legs = 0, rbalance = 2700, dipfuse = 2, dipv = 0.3, tdip = 100e-9, tabort = 1}

[[corner]]
name = "tt_dip0_deep"
process = "tt"
vdd = 1.8
temp = 27
params = {rtrip = 2700, peakfuse = 0, undecided = -1, track = 0, legs = 0, rbalance = 2700, dipfuse = 0, dipv = 0.3, tdip = 100e-9, tabort = 1}

[[corner]]
name = "tt_dip0_shallow"
process = "tt"
vdd = 1.8
temp = 27
params = {rtrip = 2700, peakfuse = 0, undecided = -1, track = 0, legs = 0, rbalance = 2700, dipfuse = 0, dipv = 0.1, tdip = 100e-9, tabort = 1}

# A transient that stops at 1.5 us, before the readout ends
[[corner]]
name = "tt_abort"
process = "tt"
vdd = 1.8
temp = 27
params = {rtrip = 2700, peakfuse = 0, undecided = -1, track = 0, legs = 0, rbalance = 2700, dipfuse = -1, dipv = 0, tdip = 0, tabort = 1.5e-6}

# The macro as the core configuration's benches see it
[[cell]]
name = "culfuse"
layout = ""
schematic = "tests/cases/measure/read_path/culfuse.spice"

[[cell]]
name = "culfuse_wired"
layout = ""
schematic = "tests/cases/measure/read_path/culfuse_wired.spice"

[[bench]]
name = "trip"
deck = "benches/trip.sp"

[[bench]]
name = "bitread"
deck = "benches/bitread.sp"

[[bench]]
name = "idd"
deck = "benches/idd.sp"

[[bench]]
name = "open_first"
deck = "benches/open_first.sp"

[[bench]]
name = "readout"
deck = "benches/readout.sp"

[[bench]]
name = "read_error"
deck = "benches/read_error.sp"

[[bench]]
name = "short"
deck = "benches/short.sp"

[[bench]]
name = "decide"
deck = "benches/decide.sp"

[[bench]]
name = "macro_read"
deck = "benches/macro_read.sp"

[[bench]]
name = "macro_fuse"
deck = "benches/macro_fuse.sp"

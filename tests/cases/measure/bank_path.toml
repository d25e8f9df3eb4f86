# Bank read bench on a stand-in top level
kind = "analog"
kit = "sky130"

[spice]
include = ["$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]

[[corner]]
name = "tt_27C_1v80"
process = "tt"
vdd = 1.8
temp = 27
params = {peakv = 0.25, dipv = 0, tdip = 100e-9, tabort = 1}

# Extremes that an analog configuration must list, never run here
[[corner]]
name = "ss_n40C_1v62"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
params = {peakv = 0.25, dipv = 0, tdip = 100e-9, tabort = 1}

[[corner]]
name = "ff_125C_1v98"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"
params = {peakv = 0.25, dipv = 0, tdip = 100e-9, tabort = 1}

# stand-in cases at the typical corner
# The dip comes in the power-down after the reset, deeper or shallower than the peak.
[[corner]]
name = "tt_dip_deep"
process = "tt"
vdd = 1.8
temp = 27
params = {peakv = 0.25, dipv = 0.3, tdip = 100e-9, tabort = 1}

[[corner]]
name = "tt_dip_shallow"
process = "tt"
vdd = 1.8
temp = 27
params = {peakv = 0.25, dipv = 0.1, tdip = 100e-9, tabort = 1}

[[corner]]
name = "tt_abort"
process = "tt"
vdd = 1.8
temp = 27
params = {peakv = 0.25, dipv = 0.3, tdip = 100e-9, tabort = 1e-6}

[[cell]]
name = "culfuse64_wired"
layout = ""
schematic = "tests/cases/measure/bank_path/culfuse64_wired.spice"

[[bench]]
name = "bank_read"
deck = "benches/bank/read.sp"

# Trip model block runs on stand-in cells
kind = "analog"
kit = "sky130"

[spice]
include = ["$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]

[[corner]]
name = "tt_27C_1v80"
process = "tt"
vdd = 1.8
temp = 27
params = {replica_ohm = 130, latch_offset = 0.5e-6}

# Extremes that an analog configuration must list, never run here
[[corner]]
name = "ss_n40C_1v62"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
params = {replica_ohm = 130, latch_offset = 0.5e-6}

[[corner]]
name = "ff_125C_1v98"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"
params = {replica_ohm = 130, latch_offset = 0.5e-6}

# stand-in case whose reference leg is nearly open, so only the fuse makes noise
[[corner]]
name = "tt_replica_1meg"
process = "tt"
vdd = 1.8
temp = 27
params = {replica_ohm = 1e6, latch_offset = 0.5e-6}

# stand-in case whose trip lies above the 5 kOhm end of the bisection
[[corner]]
name = "tt_offset_50ua"
process = "tt"
vdd = 1.8
temp = 27
params = {replica_ohm = 130, latch_offset = 50e-6}

[library]
layout = ""
schematic = "tests/cases/model_bench/cells/{cell}.spice"

[[cell]]
name = "ota"

[[cell]]
name = "clamp_pair"

[[cell]]
name = "mirror"

[[cell]]
name = "ref_res"

[[cell]]
name = "mux"

[[cell]]
name = "mux64"

[[cell]]
name = "latch"

[[cell]]
name = "limit"

[[cell]]
name = "prebias"

[[bench]]
name = "switches"
command = "python3 model/bench.py --block switches"
cell = ["mux", "ref_res"]

[[bench]]
name = "frontend"
command = "python3 model/bench.py --block frontend --itrip-ua 60"
cell = ["ota", "clamp_pair", "mirror"]

[[bench]]
name = "clamp"
command = "python3 model/bench.py --block clamp --itrip-ua 60 --vdrain 0.9"
cell = ["ota", "clamp_pair"]

[[bench]]
name = "mirror"
command = "python3 model/bench.py --block mirror --input-ua 40"
cell = ["ota", "mirror"]

[[bench]]
name = "latch"
command = "python3 model/bench.py --block latch --input-ua 24"
cell = ["latch"]

[[bench]]
name = "latch_centred"
command = "python3 model/bench.py --block latch --input-ua 24 --centre-ua -0.3"
cell = ["latch"]

# Centred 2 uA off, so the decision lies outside the bracket
[[bench]]
name = "latch_off_centre"
command = "python3 model/bench.py --block latch --input-ua 24 --centre-ua 1.5"
cell = ["latch"]

[[bench]]
name = "trip"
command = "python3 model/bench.py --block trip"
cell = ["ota", "clamp_pair", "mirror", "ref_res", "mux", "latch", "limit"]

[[bench]]
name = "noise"
command = "python3 model/bench.py --block noise --rfuse 2400 --switch-ohm 100"
cell = ["ota", "clamp_pair", "mirror", "ref_res", "mux", "latch", "limit"]

[[bench]]
name = "noise_fuse"
command = "python3 model/bench.py --block noise --rfuse 1200 --switch-ohm 300"
cell = ["ota", "clamp_pair", "mirror", "ref_res", "mux", "latch", "limit"]

# The bank's read path, through mux64 and culfuse64_wired
[[bench]]
name = "switches64"
command = "python3 model/bench.py --block switches --bank"
cell = ["mux64", "ref_res"]

[[bench]]
name = "trip64"
command = "python3 model/bench.py --block trip --bank"
cell = ["ota", "clamp_pair", "mirror", "ref_res", "mux64", "latch", "limit", "prebias"]

[[bench]]
name = "noise64"
command = "python3 model/bench.py --block noise --bank --rfuse 2400 --switch-ohm 210"
cell = ["ota", "clamp_pair", "mirror", "ref_res", "mux64", "latch", "limit", "prebias"]

[[bench]]
name = "bank_model"
command = "python3 model/bench.py --bank"
cell = ["ota", "clamp_pair", "mirror", "ref_res", "mux64", "latch", "limit", "prebias"]

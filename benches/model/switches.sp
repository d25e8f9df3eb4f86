* mux switch and reference resistances for the trip model
.include $ROOT/benches/rig.spice

.param rfuse=2400

* Hold bl and sref at the 0.2 V read level, fuse 0 selected
* fuse0 carries about the trip current, so the fuse switch is measured where it matters.
.subckt switch_fixture vdd vss en
vbl bl vss 0.2
vsref sref vss 0.2
xmux vdd vss en vss vss vss vss bl sref rtop
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15 mux
xref rtop vss ref_res
rf0 fuse0 vss {rfuse}
rf1 fuse1 vss 5k
rf2 fuse2 vss 5k
rf3 fuse3 vss 5k
rf4 fuse4 vss 5k
rf5 fuse5 vss 5k
rf6 fuse6 vss 5k
rf7 fuse7 vss 5k
rf8 fuse8 vss 5k
rf9 fuse9 vss 5k
rf10 fuse10 vss 5k
rf11 fuse11 vss 5k
rf12 fuse12 vss 5k
rf13 fuse13 vss 5k
rf14 fuse14 vss 5k
rf15 fuse15 vss 5k
.ends switch_fixture

* Hold a lone reference resistor at the read level
.subckt reference_fixture vss
vtop rtop vss 0.2
xref rtop vss ref_res
.ends reference_fixture

* supplies
vdd vdd 0 {vdd}
ven en_in 0 {vdd}
ren en_in en 1k

* fixtures
* instances

.control
set num_threads=1
op
* measures
.endc
.end

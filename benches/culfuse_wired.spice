* culfuse with estimated wire loads

* The macro's schematic in cells/culfuse.spice holds its blocks only, so that it matches
* its layout. Benches read this copy, which adds the estimated wire load of each net and
* an ammeter in each latch input. tests/test_benches.py keeps its blocks equal to the macro's.
.subckt culfuse_wired vdd vss en sense strobe a0 a1 a2 a3 ibias vref q qb
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15

* clamp loop
xota vdd vss en sense ibias vref bl vg nbias ota
xclamp vdd vss en sense nbias vg dfuse bl dref sref clamp_pair
xlimit vdd vss nbias dfuse vg limit

* fuse select and reference leg
xmux vdd vss en a0 a1 a2 a3 bl sref rtop
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15 mux
xref rtop vss ref_res

* current compare
xmirror vdd vss en ibias dfuse dref ofuse oref mirror
xlatch vdd vss en strobe ofuse_latch oref_latch q qb latch

* latch input currents
vifuse ofuse ofuse_latch 0
viref oref oref_latch 0

* estimated wire loads
* Each is at least the wiring that the extracted macro adds to the net.
cw_bl bl vss 40f
cw_sref sref vss 40f
cw_vg vg vss 40f
cw_nbias nbias vss 30f
cw_dfuse dfuse vss 20f
cw_dref dref vss 20f
cw_ofuse ofuse vss 10f
cw_oref oref vss 10f
cw_rtop rtop vss 10f
.ends culfuse_wired

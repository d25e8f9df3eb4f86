* culfuse fuse read path

.subckt culfuse vdd vss en sense strobe a0 a1 a2 a3 ibias vref q qb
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
xlatch vdd vss en strobe ofuse oref q qb latch
.ends culfuse

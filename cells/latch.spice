* Current-input sense latch

.subckt latch vdd vss en strobe ofuse oref q qb

* Combine strobe and en into reset
* PMOS are 0.25 um long, because they sit off across vdd while the latch is released
XMPresetstrobe reset strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPreseten reset en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNresetstrobe reset strobe resetstack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNreseten resetstack en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cascode the mirror outputs
* The 125/1 output units put about 370 fF on each input. Behind a cascode the latch nodes
* carry a tenth of that, so they reach the pair's threshold and regenerate within a few ns.
* The gate sits at vss, which leaves the output units saturated down to 1.62 V at the trip.
XMfusecascode fnode vss ofuse vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMrefcascode rnode vss oref vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Hold the latch nodes at vss
* 8/0.15 holds 1.35 mA, one and a half times the fuse leg limit, at 0.24 V at ss, 1.62 V, 125 C.
XMfusereset fnode reset vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrefreset rnode reset vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Cross-coupled pair
* 8/1 gives 0.63 uA one sigma of offset at ff, 125 C, half that of 4/0.5,
* which regenerated within 0.5 ns of the strobe, before the inputs could integrate.
XMfusecross fnode rnode vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrefcross rnode fnode vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Detect a settled low input
* The threshold is about 0.6 V. While either input is above it, the opposite output stays low, so the losing input cannot fire its output on its way up.
XMPfuselow fuselow fnode vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNfuselow fuselow fnode vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPreflow reflow rnode vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNreflow reflow rnode vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate q with a high reference input and a low fuse input
* 2/0.15 NMOS keep the high-input threshold low for a fast decision
XMPqgateref qbar rnode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPqgatelow qbar fuselow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNqgateref qbar rnode qstack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNqgatelow qstack fuselow vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate qb with a high fuse input and a low reference input
XMPqbgatefuse qbbar fnode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPqbgatelow qbbar reflow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNqbgatefuse qbbar fnode qbstack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNqbgatelow qbstack reflow vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Arm the outputs after the nodes have risen
* Both nodes rise together from vss in under 1 ns after the strobe, faster than the
* low detectors fall, so q and qb both pulsed high for about 0.3 ns. hold follows reset
* at once but falls only after the weak 0.42/1 pull-up has charged armed.
XMParm armed reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNarm armed reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPhold hold armed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNhold hold armed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Drive outputs
* NOR with hold; 4/0.25 in series over 1/0.15 gives about a 0.4 ns edge into 20 fF
XMPq q qbar qtop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPqhold qtop hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNq q qbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNqhold q hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPqb qb qbbar qbtop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPqbhold qbtop hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNqb qb qbbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNqbhold qb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends latch

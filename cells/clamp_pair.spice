* Fuse clamp and replica clamp
.subckt clamp_pair vdd vss en sense nbias vg dfuse bl dref sref

* Decode release
XL1 hold en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2 hold sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL3 hold en hn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4 hn sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL5 run hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL6 run hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Fuse clamp, 8 fingers of 7/0.5 for W/L 112 (vg 1.13 V at 200 Ohm, ss, in triode)
XF1 dfuse vg bl vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XF2 dfuse vg bl vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XF3 dfuse vg bl vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XF4 dfuse vg bl vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XF5 dfuse vg bl vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XF6 dfuse vg bl vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XF7 dfuse vg bl vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XF8 dfuse vg bl vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Replica clamp, the same 8 fingers, interdigitated with the fuse clamp
XR1 dref vg sref vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XR2 dref vg sref vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XR3 dref vg sref vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XR4 dref vg sref vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XR5 dref vg sref vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XR6 dref vg sref vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XR7 dref vg sref vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XR8 dref vg sref vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Hold bl and sref at vss while idle
* 4/0.15 sinks the clamp current that is still flowing when sense falls.
XD1 bl hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2 sref hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bleed 12 uA from each leg
* 6 nbias units of 2/1 per leg keep both clamps conducting with an open fuse, and the two bleeds cancel at the trip point.
* Below about 10 uA the clamp lags vg while it slews, and bl overshoots when an open fuse is read at ff.
XSA bl run kbl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKA1 kbl nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKA2 kbl nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKA3 kbl nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKA4 kbl nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKA5 kbl nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKA6 kbl nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB sref run ksref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKB1 ksref nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKB2 ksref nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKB3 ksref nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKB4 ksref nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKB5 ksref nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKB6 ksref nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clamp_pair

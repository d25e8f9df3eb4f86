* Mirror diode prebias for the first read

.subckt prebias vdd vss en sense dfuse dref

* Invert en
* PMOS are 0.25 um long, because they sit off across vdd in power-down or during a read.
XMPenbar enbar en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNenbar enbar en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* Flag the wake before the first sense
* NOR latch, set while en is low and cleared by the first sense, so later bits, whose
* diodes the keep-alive sinks hold near their level, are left alone.
XMPfirsta first_x sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPfirstb first firstbar first_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNfirsta first sense vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNfirstb first firstbar vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPfirstbara firstbar_x enbar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPfirstbarb firstbar first firstbar_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNfirstbara firstbar enbar vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNfirstbarb firstbar first vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* Gate the flag with en
XMPwakea wakebar first vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPwakeb wakebar en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNwakea wakebar first wake_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNwakeb wake_x en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPwake wake wakebar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNwake wake wakebar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pull both diodes toward their level
* Each diode gate carries about 8 pF and starts at vdd, where the reference leg alone took
* about 60 ns to bring it down at ss, -40 C. A resistor sink lets the diode take over as it
* turns on, so the gate settles where the diode carries V/R and no lower. Both sides get the
* same sink, so near the trip they start and recover alike.
* 10/0.15 switches, so the resistor sets the current
XMfuseswitch dfuse wake fusetail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMrefswitch dref wake reftail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* About 6 kOhm. With 2 kOhm the supply carried 1.0 mA on average through the wake at
* typical, and with 16 kOhm a 5 kOhm read 60 ns after sense at ss, -40 C still had its
* current difference 57 % above the settled one.
XRfuse fusetail vss vss sky130_fd_pr__res_high_po w=1.41 l=26
XRref reftail vss vss sky130_fd_pr__res_high_po w=1.41 l=26

.ends prebias

* Fuse and reference mirrors

.subckt mirror vdd vss en ibias dfuse dref ofuse oref

* Invert en
* 0.5 um PMOS because it sits off across vdd while en is high
XMPenbar enbar en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNenbar enbar en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* Fuse mirror diode
* 4 units of 125/1, one instance each for the common-centroid array
* The ratio is the largest term of the trip spread. Its variance goes as 1/4 + 1/n_out, so
* the outputs are 4 units as well (1:1). 62.5/1 units left the whole path at 2.2 % one sigma
* at ss, -40 C. Longer units starve the 200 Ohm read, so the units are wider, and the
* larger inputs cost the first bit about 2 ns.
XMfusediode1 dfuse dfuse vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.6 ps=250.6
XMfusediode2 dfuse dfuse vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.6 ps=250.6
XMfusediode3 dfuse dfuse vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.6 ps=250.6
XMfusediode4 dfuse dfuse vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.6 ps=250.6

* Reference mirror diode
* 4 units of 125/1, same as the fuse side
XMrefdiode1 dref dref vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.6 ps=250.6
XMrefdiode2 dref dref vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.6 ps=250.6
XMrefdiode3 dref dref vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.6 ps=250.6
XMrefdiode4 dref dref vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.6 ps=250.6

* Output units
* 4 units each, 1:1, so the latch sees the whole leg current
XMfuseout1 ofuse dfuse vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.6 ps=250.6
XMfuseout2 ofuse dfuse vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.6 ps=250.6
XMfuseout3 ofuse dfuse vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.6 ps=250.6
XMfuseout4 ofuse dfuse vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.6 ps=250.6
XMrefout1 oref dref vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.6 ps=250.6
XMrefout2 oref dref vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.6 ps=250.6
XMrefout3 oref dref vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.6 ps=250.6
XMrefout4 oref dref vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.6 ps=250.6

* Pull gates to vdd in power-down
* 1/0.5 holds the gates against leakage, and its length keeps it from leaking during a read
XMfusepullup dfuse en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrefpullup dref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bias keep-alive sinks from ibias
* 2/1 at ibias carries 2.5 uA, a quarter of the 4-unit OTA diode
XMkeepbias keepsw ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The switch sits below the bias device so that its drop does not shift the mirrored current.
* ibias falls toward vss in power-down, so this 2/0.5 switch alone keeps the leg off.
XMkeepswitch keepgate enbar keepsw vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/1 diode, same geometry as the sinks
XMkeepdiode keepgate keepgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Hold the sink gates at vss in power-down
XMkeepoff keepgate enbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Keep-alive sinks
* 2/1 at 1:1 gives about 2.5 uA on each diode, matched on both sides
XMfusesink dfuse keepgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrefsink dref keepgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends mirror

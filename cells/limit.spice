* Read current limit

.subckt limit vdd vss nbias dfuse vg

* Sense the fuse leg
* 4.2/1 copies the 500/1 fuse diode at about 1/100 (its drain sits higher), so the 8 uA
* sink below is matched near 0.8 mA, just above a 200 Ohm fuse at ff, 1.98 V, -40 C.
XMsense excess dfuse vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98

* Sink 8 uA, four nbias units
XMsink1 excess nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink2 excess nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink3 excess nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink4 excess nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pull vg down with the excess
* Only the current above the sink reaches the diode, so below the limit vg carries no load.
* The narrow 0.5 um diode has the higher threshold, which makes the 5 um pull-down about
* 20 times stronger than the diode at the 20 uA that the OTA's second-stage load sources.
XMdiode excess excess vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpull vg excess vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Compensate the limiting loop
* Without it the sense node fell to vss each time the fuse current dipped under the limit,
* and a short read at ff, -40 C or ss, -40 C relaxed at about 70 MHz between 1.1 and
* 2.7 mA. 50 fF from vg splits the poles so that the loop settles within 30 ns.
XCm vg excess sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends limit

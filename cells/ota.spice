* Clamp loop OTA
.subckt ota vdd vss en sense ibias vref bl vg nbias

* Decode enable, hold and park
* Logic PMOS are 0.25 um long because they sit off across vdd in power-down.
XL1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL3 hold en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4 hold sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL5 hold en holdn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL6 holdn sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL7 parkp enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL8 park sense parkp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL9 park enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL10 park sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL11 parkb park vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL12 parkb park vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Input diode on ibias, 4 units of 2/1 at 2.5 uA (gm/ID 10)
XB1 ibiasd ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2 ibiasd ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3 ibiasd ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB4 ibiasd ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Opens the diode in power-down, so the bench sink pulls ibias to vss
XB5 ibias enb ibiasd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mirror 10 uA into the nbias diode
XB6 nbiasd ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB7 nbiasd ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB8 nbiasd ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB9 nbiasd ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB10 nbias enb nbiasd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 units of 2/1 at 2 uA (gm/ID 16), the unit that the bleeds copy
* nbias is held at vdd in power-down with the diode's source open, so it falls to its
* level within a few ns of en instead of charging up on 10 uA.
XB11 nbias nbias nsw vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB12 nbias nbias nsw vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB13 nbias nbias nsw vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB14 nbias nbias nsw vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB15 nbias nbias nsw vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB16 nbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10/0.15 drops under 1 mV at 10 uA
XB25 nsw en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Tail bias, 20 uA into ten 5/0.5 diodes at 2 uA each (gm/ID 16)
* ptail starts from vss at power-up, where every PMOS on it is strongly on, so it
* reaches its level within a few ns. Held at vdd it had to fall about 1 V on 2 uA and
* was not ready at the first sense.
XB17_1 ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB17_2 ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB17_3 ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB17_4 ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB17_5 ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB17_6 ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB17_7 ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB17_8 ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB17_9 ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB17_10 ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB18_1 ptail ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB18_2 ptail ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB18_3 ptail ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB18_4 ptail ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB18_5 ptail ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB18_6 ptail ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB18_7 ptail ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB18_8 ptail ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB18_9 ptail ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB18_10 ptail ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Hold ptail at vss in power-down, with its PMOS cut from vdd
XB19 ptail enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB24 vtail enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Load bias, 4 uA into 2/0.5 (gm/ID 10)
* Starts from vss like ptail
XB20 pload nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB21 pload nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB22 pload pload vtail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB23 pload enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Split tails, 5 units of 5/0.5 for 10 uA each (gm/ID 16, saturated with 0.27 V at ss)
XT1 sa ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT2 sa ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT3 sa ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT4 sa ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT5 sa ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT6 sb ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT7 sb ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT8 sb ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT9 sb ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT10 sb ptail vtail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Degenerate the pair
* 12 kOhm between the split tails sets Gm near 2/R with no DC drop. An undegenerated pair at
* this current would need gm/ID near 4 to meet 30 V/us at a 10 MHz crossover, and its sources
* would then leave the tails no headroom at ss.
XR1 sa sb vss sky130_fd_pr__res_high_po w=0.69 l=24.4

* Input pair, 2 fingers of 10/0.5 per side at 10 uA (gm/ID 15, sources near 1.35 V at ss)
* Each side sits in its own n-well tied to its source.
XP1 da bl sa sa sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2 da bl sa sa sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP3 o1 vref sb sb sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP4 o1 vref sb sb sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* First stage load, 4/1 at 10 uA (gm/ID 13, long for gain)
XN1 da da vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 o1 da vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3 o1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Catch o1 just below second stage turn-on
* While bl is below vref the pair pulls o1 toward vss. The follower holds o1 where the second stage
* carries 2 uA, so vg slews under Miller control from the start of a read and does not overshoot.
* In regulation o1 sits higher and the follower carries under 0.1 uA.
XQ1 catch ptail vtail vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XQ6 catch ptail vtail vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 8/0.5 at 2 uA sits at the level of 4/1 at 1 uA with a quarter of the gate area, so
* the stack is ready within 30 ns of en at ss, -40 C
XQ2 catch catch catchm vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ3 catchm catchm vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ4 vdd catch o1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ5 catch enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Second stage, 2 units of 4/1 at about 15 uA (gm/ID near 14, p2 well above the 20 MHz crossover)
XS1 vg o1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2 vg o1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Second stage load, 2 units of 5/0.5 for about 15 uA (29 V/us into vg at ss)
* A third unit slewed vg at 72 V/us at ff, and bl then overshot past 0.29 V with an open fuse.
XS3 vg pload loads vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS4 vg pload loads vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Switch at the source side, where its gate sees the full supply even at ss
XS6 loads hold vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Compensate
* 0.39 pF Miller capacitor, and 8 kOhm in series puts the zero on the left of the second stage pole.
XC1 comp o1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XR2 vg comp vss sky130_fd_pr__res_high_po w=0.69 l=16
* Empty the Miller capacitor while parked
* A short leaves 0.6 to 0.9 V on it. Discharged only through the 8 kOhm and the catch
* follower, 0.16 V of it was still there at the next sense at ss, 125 C and added to the
* overshoot of an open fuse read next.
XK13 comp park o1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Park vg
* A follower from the catch stack drives vg up to near one stack Vgs, just below the
* level that an open fuse needs, far faster than a current source could, so vg is parked
* within 25 ns of en at ss, -40 C. A 60/0.5 replica of the clamp pulls vg down to the
* same level after a low fuse has left it high, which the follower alone cannot do.
XK1 parkd parkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2 parkd catch vg vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK3 vg park parks vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4 parks nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The replica's switch sits at its source, where its gate sees the full supply even at
* ss, -40 C. At its drain it passed too little to bring vg down within two cycles after
* a 200 Ohm fuse had left vg at 1.26 V.
XK5 parkr park vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK6 vg vg parkr vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XK7 vg vg parkr vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XK8 vg vg parkr vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XK9 vg vg parkr vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XK10 vg vg parkr vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XK11 vg vg parkr vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Hold vg at vss in power-down
XK12 vg enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ota

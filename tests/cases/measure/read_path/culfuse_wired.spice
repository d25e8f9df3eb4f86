* Read path stand-in

.subckt culfuse_wired vdd vss en sense strobe a0 a1 a2 a3 ibias vref q qb
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15

* hold the bias and reference pins
vbias ibias vss 0.9
rvref vref vss 1meg

* nets that open_first probes
vvg vg vss 1
xota vss ota_nets

* supply current, 3 uA plus 100 uA with en high and 300 uA with sense high
bsupply vdd vss i = 3u + 100u*0.5*(1 + tanh(50*(v(en,vss) - 0.5*v(vdd,vss))))
+ + 300u*0.5*(1 + tanh(50*(v(sense,vss) - 0.5*v(vdd,vss))))

* sense edge into a 2 ns bit-line rise and a 30 ns mirror settling
bsense senseon vss v = 0.5*(1 + tanh(50*(v(sense,vss) - 0.5*v(vdd,vss))))
rrise senseon rise 2k
crise rise vss 1p
rsettle senseon settle 30k
csettle settle vss 1p

* address decode
baddr addr vss v = (v(a0,vss) > 0.5*v(vdd,vss)) + 2*(v(a1,vss) > 0.5*v(vdd,vss))
+ + 4*(v(a2,vss) > 0.5*v(vdd,vss)) + 8*(v(a3,vss) > 0.5*v(vdd,vss))

* bit line at 0.2 V with an overshoot of 4*vo*s*(1 - s) as the rise s goes to 1
* Its peak is (0.2 + 4*vo)**2/(16*vo), 0.26667 V on fuse peakfuse and 0.225 V on the others.
bovershoot vo vss v = 0.1 + 0.05*(abs(v(addr,vss) - peakfuse) < 0.5)
bbl bl vss v = 0.2*v(rise,vss) + 4*v(vo,vss)*v(rise,vss)*(1 - v(rise,vss))

* selected fuse on the bit line, the others at 0 V
* Fuse dipfuse also falls to -dipv whenever en is low after tdip, as a switch gate's kick would.
bf0 d0 vss v = v(bl,vss)*(abs(v(addr,vss) - 0) < 0.5)
+ - dipv*(abs(dipfuse - 0) < 0.5)*(time > tdip)*(v(en,vss) < 0.5*v(vdd,vss))
vf0 d0 fuse0 0
bf1 d1 vss v = v(bl,vss)*(abs(v(addr,vss) - 1) < 0.5)
+ - dipv*(abs(dipfuse - 1) < 0.5)*(time > tdip)*(v(en,vss) < 0.5*v(vdd,vss))
vf1 d1 fuse1 0
bf2 d2 vss v = v(bl,vss)*(abs(v(addr,vss) - 2) < 0.5)
+ - dipv*(abs(dipfuse - 2) < 0.5)*(time > tdip)*(v(en,vss) < 0.5*v(vdd,vss))
vf2 d2 fuse2 0
bf3 d3 vss v = v(bl,vss)*(abs(v(addr,vss) - 3) < 0.5)
+ - dipv*(abs(dipfuse - 3) < 0.5)*(time > tdip)*(v(en,vss) < 0.5*v(vdd,vss))
vf3 d3 fuse3 0
bf4 d4 vss v = v(bl,vss)*(abs(v(addr,vss) - 4) < 0.5)
+ - dipv*(abs(dipfuse - 4) < 0.5)*(time > tdip)*(v(en,vss) < 0.5*v(vdd,vss))
vf4 d4 fuse4 0
bf5 d5 vss v = v(bl,vss)*(abs(v(addr,vss) - 5) < 0.5)
+ - dipv*(abs(dipfuse - 5) < 0.5)*(time > tdip)*(v(en,vss) < 0.5*v(vdd,vss))
vf5 d5 fuse5 0
bf6 d6 vss v = v(bl,vss)*(abs(v(addr,vss) - 6) < 0.5)
+ - dipv*(abs(dipfuse - 6) < 0.5)*(time > tdip)*(v(en,vss) < 0.5*v(vdd,vss))
vf6 d6 fuse6 0
bf7 d7 vss v = v(bl,vss)*(abs(v(addr,vss) - 7) < 0.5)
+ - dipv*(abs(dipfuse - 7) < 0.5)*(time > tdip)*(v(en,vss) < 0.5*v(vdd,vss))
vf7 d7 fuse7 0
bf8 d8 vss v = v(bl,vss)*(abs(v(addr,vss) - 8) < 0.5)
+ - dipv*(abs(dipfuse - 8) < 0.5)*(time > tdip)*(v(en,vss) < 0.5*v(vdd,vss))
vf8 d8 fuse8 0
bf9 d9 vss v = v(bl,vss)*(abs(v(addr,vss) - 9) < 0.5)
+ - dipv*(abs(dipfuse - 9) < 0.5)*(time > tdip)*(v(en,vss) < 0.5*v(vdd,vss))
vf9 d9 fuse9 0
bf10 d10 vss v = v(bl,vss)*(abs(v(addr,vss) - 10) < 0.5)
+ - dipv*(abs(dipfuse - 10) < 0.5)*(time > tdip)*(v(en,vss) < 0.5*v(vdd,vss))
vf10 d10 fuse10 0
bf11 d11 vss v = v(bl,vss)*(abs(v(addr,vss) - 11) < 0.5)
+ - dipv*(abs(dipfuse - 11) < 0.5)*(time > tdip)*(v(en,vss) < 0.5*v(vdd,vss))
vf11 d11 fuse11 0
bf12 d12 vss v = v(bl,vss)*(abs(v(addr,vss) - 12) < 0.5)
+ - dipv*(abs(dipfuse - 12) < 0.5)*(time > tdip)*(v(en,vss) < 0.5*v(vdd,vss))
vf12 d12 fuse12 0
bf13 d13 vss v = v(bl,vss)*(abs(v(addr,vss) - 13) < 0.5)
+ - dipv*(abs(dipfuse - 13) < 0.5)*(time > tdip)*(v(en,vss) < 0.5*v(vdd,vss))
vf13 d13 fuse13 0
bf14 d14 vss v = v(bl,vss)*(abs(v(addr,vss) - 14) < 0.5)
+ - dipv*(abs(dipfuse - 14) < 0.5)*(time > tdip)*(v(en,vss) < 0.5*v(vdd,vss))
vf14 d14 fuse14 0
bf15 d15 vss v = v(bl,vss)*(abs(v(addr,vss) - 15) < 0.5)
+ - dipv*(abs(dipfuse - 15) < 0.5)*(time > tdip)*(v(en,vss) < 0.5*v(vdd,vss))
vf15 d15 fuse15 0

* compare the fuse current with 0.2 V / rtrip
bmargin margin vss v = v(bl,vss) - rtrip*(i(vf0) + i(vf1) + i(vf2) + i(vf3) + i(vf4) + i(vf5) + i(vf6) + i(vf7)
+ + i(vf8) + i(vf9) + i(vf10) + i(vf11) + i(vf12) + i(vf13) + i(vf14) + i(vf15))

* outputs while the strobe is high, q with 2 ns and qb with 1 ns
* Both stay low with under 5 uA drawn from ibias and at fuse undecided.
bstrobe strobeon vss v = 0.5*(1 + tanh(50*(v(strobe,vss) - 0.5*v(vdd,vss))))
bdecide decide vss v = (-i(vbias) > 5u)*(abs(v(addr,vss) - undecided) > 0.5)
bq qdrive vss v = v(vdd,vss)*v(strobeon,vss)*v(decide,vss)*(v(margin,vss) > 0)
bqb qbdrive vss v = v(vdd,vss)*v(strobeon,vss)*v(decide,vss)*(v(margin,vss) < 0)
rq qdrive q 2k
cq q vss 1p
rqb qbdrive qb 1k
cqb qb vss 1p

* latch input currents, 4 uA apart once settled
* With track at 1 the reference input carries 0.1 mA/V of margin instead, so the currents
* balance at rtrip.
vhold hold vss 1
* With legs at 1 the inputs carry the fuse current and 0.2 V / rbalance instead, so the
* leg currents balance at rbalance while the outputs still follow rtrip.
bifuse hold ofuse i = (1 - legs)*20u + legs*(i(vf0) + i(vf1) + i(vf2) + i(vf3) + i(vf4) + i(vf5) + i(vf6) + i(vf7)
+ + i(vf8) + i(vf9) + i(vf10) + i(vf11) + i(vf12) + i(vf13) + i(vf14) + i(vf15))
bref hold oref i = (1 - legs)*(20u + (1 - track)*4u*v(settle,vss) + track*100u*v(margin,vss))
+ + legs*0.2/rbalance
vifuse ofuse ofuse_latch 0
viref oref oref_latch 0
vfuse_sink ofuse_latch vss 0
vref_sink oref_latch vss 0

* latch nets that decide writes out
xlatch vss latch_nets

* a node with no solution after tabort, so that the transient stops there
brun run vss i = (time > tabort)*(1 + v(run,vss)*v(run,vss))
rrun run vss 1k

* nets that short writes out
rsref sref vss 1meg
rdfuse dfuse vss 1meg
xlimit vss limit_nets
.ends culfuse_wired

.subckt latch_nets vss
rfnode fnode vss 1meg
rrnode rnode vss 1meg
.ends latch_nets

.subckt ota_nets vss
vo1 o1 vss 0.5
.ends ota_nets

.subckt limit_nets vss
rexcess excess vss 1meg
.ends limit_nets

* latch input offset for the trip model
.include $ROOT/benches/rig.spice

.param itrip_ua=24
.param vlatch=0.5
.param cfuse=100f
.param cref=100f
.param ccross=0
.param gfuse=0
.param gref=0

* Feed both latch inputs from current sources with the mirror's output admittance
* common and diff are in uA; diff is the reference current less the fuse current.
* The sources give exactly their current at the mirror bench's output level, and the
* capacitances to vss exclude the coupling between the two outputs.
.subckt latch_fixture vdd vio vss en strobe_in common diff
bfuse vdd ofuse i=1e-6*(v(common) - 0.5*v(diff)) + {gfuse}*({vlatch} - v(ofuse))
bref vdd oref i=1e-6*(v(common) + 0.5*v(diff)) + {gref}*({vlatch} - v(oref))
cofuse ofuse vss {cfuse - ccross}
coref oref vss {cref - ccross}
ccross ofuse oref {max(ccross, 1e-18)}
xstrobe strobe_in strobe vio vss drive
xlatch vdd vss en strobe ofuse oref q qb latch
xload q qb vio vss output_load
.ends latch_fixture

* supplies
vdd vdd 0 {vdd}
vio vio 0 {vdd}
ven en_in 0 {vdd}
xen en_in en vio 0 drive
vcommon common 0 {itrip_ua}

* Strobe at 1 ns
vstrobe strobe_in 0 pwl(0 0 1n 0 1.2n {vdd})

* fixtures
* instances

.control
set num_threads=1
* measures
.endc
.end

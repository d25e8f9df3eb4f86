* latch input offset for the trip model
.include $ROOT/benches/rig.spice

.param itrip_ua=24

* Feed both latch inputs from ideal current sources
* common and diff are in uA; diff is the reference current less the fuse current.
* The capacitors stand for the mirror output drains and their wiring.
.subckt latch_fixture vdd vio vss en strobe_in common diff
bfuse vdd ofuse i=1e-6*(v(common) - 0.5*v(diff))
bref vdd oref i=1e-6*(v(common) + 0.5*v(diff))
cofuse ofuse vss 100f
coref oref vss 100f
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

* Strobe at 5 ns
vstrobe strobe_in 0 pwl(0 0 5n 0 5.2n {vdd})

* fixtures
* instances

.control
set num_threads=1
* measures
.endc
.end

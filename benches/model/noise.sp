* read path noise at the strobe for the trip model
* Solve with the sparse solver
* ngspice has no noise analysis under KLU, which the configurations choose for speed.
.option sparse
.include $ROOT/benches/rig.spice
.include $ROOT/benches/culfuse_wired.spice

.param rfuse=2400

* supplies and bias
vdd vdd 0 {vdd}
vio vio 0 {vdd}
xbias ibias vio 0 bias_sink
xvref vref 0 vref_source

* Hold en and sense high and strobe low, address 0
* This is the state just before the strobe, with the latch inputs held by its reset devices.
ven en_in 0 {vdd}
ren en_in en 1k
vsense sense_in 0 {vdd}
rsense sense_in sense 1k
rstrobe strobe 0 1k
xaddr a0 a1 a2 a3 vio 0 address_zero
xload q qb vio 0 output_load

* Inject the test current beside the fuse
iin fuse0 0 dc 0 ac 1
rf0 fuse0 0 {rfuse}
rf1 fuse1 0 5k
rf2 fuse2 0 5k
rf3 fuse3 0 5k
rf4 fuse4 0 5k
rf5 fuse5 0 5k
rf6 fuse6 0 5k
rf7 fuse7 0 5k
rf8 fuse8 0 5k
rf9 fuse9 0 5k
rf10 fuse10 0 5k
rf11 fuse11 0 5k
rf12 fuse12 0 5k
rf13 fuse13 0 5k
rf14 fuse14 0 5k
rf15 fuse15 0 5k

xdut vdd 0 en sense strobe a0 a1 a2 a3 ibias vref q qb
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15 culfuse_wired

.control
set num_threads=1
* measures
.endc
.end

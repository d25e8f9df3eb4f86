* trip resistance by search on fuse 0
.include $ROOT/benches/rig.spice
.include $ROOT/benches/culfuse_wired.spice

.param passes=1
.param tsettle=90n
.csparam passes={passes}
.csparam tsettle={tsettle}

* supplies and bias
vdd vdd 0 {vdd}
vio vio 0 {vdd}
xbias ibias vio 0 bias_sink
xvref vref 0 vref_source

* sequence and loads
xread en sense strobe vio 0 first_read tsettle={tsettle}
xaddr a0 a1 a2 a3 vio 0 address_zero
xload q qb vio 0 output_load

* fuses
rf0 fuse0 0 2400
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

.include $ROOT/benches/trip_search.ctl
.end

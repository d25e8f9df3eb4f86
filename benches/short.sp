* read current, limit and latch outputs before the strobe, shorted fuse by default
.include $ROOT/benches/rig.spice
.include $ROOT/benches/culfuse_wired.spice

.param rfuse=1m
.csparam rfuse={rfuse}

* supplies and bias
vdd vdd 0 {vdd}
vio vio 0 {vdd}
xbias ibias vio 0 bias_sink
xvref vref 0 vref_source

* sequence and loads
* Sense is held 300 ns before the strobe, five times the sequencer's, so an output
* that creeps up before its strobe has the time to show.
xread en sense strobe vio 0 first_read tsettle=300n toff=420n
xaddr a0 a1 a2 a3 vio 0 address_zero
xload q qb vio 0 output_load

* fuses
vfuse fuse0 fuse0_r 0
rf0 fuse0_r 0 {rfuse}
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
save i(vdd) i(vfuse) v(vdd) v(q) v(qb) v(xdut.vg) v(xdut.bl) v(xdut.sref) v(xdut.ofuse) v(xdut.oref) v(xdut.dfuse) v(fuse0) v(xdut.xlimit.excess)

* Sense rises at 50 ns and the strobe at 350 ns.
tran 0.25n 400n
meas tran iread avg i(vdd) from=200n to=340n
meas tran ileg avg i(vfuse) from=200n to=340n
meas tran ilegmax max i(vfuse) from=200n to=340n
meas tran ilegmin min i(vfuse) from=200n to=340n
meas tran qmax max v(q) from=20n to=349n
meas tran qbmax max v(qb) from=20n to=349n
let read_ua = -iread*1e6
let early_pct = 100*max(qmax, qbmax)/v(vdd)[0]
let fuse_ua = ileg*1e6
* A limiting loop that rings or relaxes shows as a ripple on the fuse current
let ripple_pct = 100*(ilegmax - ilegmin)/ileg
echo "read_ua = $&read_ua"
echo "fuse_ua = $&fuse_ua"
echo "ripple_pct = $&ripple_pct"
echo "early_pct = $&early_pct"
set wr_singlescale
set wr_vecnames
wrdata short_wave.txt v(xdut.vg) v(xdut.bl) v(xdut.sref) v(xdut.ofuse) v(xdut.oref) v(xdut.dfuse) v(q) v(qb) i(vdd) v(xdut.xlimit.excess)
.endc
.end

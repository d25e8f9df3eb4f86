* supply current during read and in power-down
.include $ROOT/benches/rig.spice
.include $ROOT/benches/culfuse_wired.spice


* supplies and bias
vdd vdd 0 {vdd}
vio vio 0 {vdd}
xbias ibias vio 0 bias_sink
xvref vref 0 vref_source

* sequence and loads
xread en sense strobe vio 0 first_read tsettle=300n toff=420n
xaddr a0 a1 a2 a3 vio 0 address_zero
xload q qb vio 0 output_load

* fuses
rf0 fuse0 0 1k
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
save i(vdd)

* Sense is high from 50 to 370 ns with fuse 0 at 1 kOhm, and en falls at 420 ns.
* The read current is averaged once the loop has settled and before the strobe,
* the power-down current after the internal nodes have discharged.
tran 0.5n 3u
meas tran iread avg i(vdd) from=200n to=340n
meas tran ioff avg i(vdd) from=2.5u to=3u
let read_ua = -iread*1e6
let off_ua = -ioff*1e6
echo "read_ua = $&read_ua"
echo "off_ua = $&off_ua"
.endc
.end

* one read after power-up on the macro
.include $ROOT/benches/rig.spice
.include $ROOT/cells/culfuse.spice

.param rfuse=1000
.csparam rfuse={rfuse}

* supplies and bias
vdd vdd 0 {vdd}
vio vio 0 {vdd}
xbias ibias vio 0 bias_sink
xvref vref 0 vref_source

* sequence and loads
xread en sense strobe vio 0 first_read
xaddr a0 a1 a2 a3 vio 0 address_zero
xload q qb vio 0 output_load

* fuses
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
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15 culfuse

.control
set num_threads=1
save v(q) v(qb) v(vdd)

* read with the first-bit timing
let ten = 20e-9
let tstrobe = 140e-9
let tend = tstrobe + 15e-9
tran 0.05n 170n
let half = 0.5*v(vdd)[0]
if rfuse ge 5000
  meas tran tright when v(q)=$&half rise=1 from=$&tstrobe
  meas tran wrongmax max v(qb) from=$&tstrobe to=$&tend
end
if rfuse le 1000
  meas tran tright when v(qb)=$&half rise=1 from=$&tstrobe
  meas tran wrongmax max v(q) from=$&tstrobe to=$&tend
end
let read_ns = (tright - ten)*1e9

* report only a read that went the right way
if wrongmax lt half
  echo "read_ns = $&read_ns"
else
  echo "macro_read: the wrong latch output rose"
end
.endc
.end

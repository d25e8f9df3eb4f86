* open fuse read first after power-up
.include $ROOT/benches/rig.spice
.include $ROOT/benches/culfuse_wired.spice

* supplies and bias
vdd vdd 0 {vdd}
vio vio 0 {vdd}
xbias ibias vio 0 bias_sink
xvref vref 0 vref_source

* sequence and loads
xread en sense strobe vio 0 first_read toff=170n
xaddr a0 a1 a2 a3 vio 0 address_zero
xload q qb vio 0 output_load

* fuses
rf0 fuse0 0 1g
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

* The truncation error tolerance is 0.5 in place of 7, so that the solver's steps resolve a
* switch gate that falls in about 0.07 ns and the kick that it leaves on a fuse pin.
.options trtol=0.5

xdut vdd 0 en sense strobe a0 a1 a2 a3 ibias vref q qb
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15 culfuse_wired

.control
set num_threads=1
save v(fuse0) v(q) v(qb) v(vdd) v(xdut.vg) v(xdut.xota.o1)

* Sense rises 30 ns after en and the strobe 90 ns later, as in the first bit of the
* sequencer, and the outputs are read 10 ns after the strobe. en falls a cycle after sense,
* and the fuse voltage is the largest of either sign, power-down included.
tran 0.05n 200n

* A transient that stopped short gives no figure.
let tlast = time[length(time) - 1]
if tlast lt 199e-9
  echo "open_first: the transient stopped at $&tlast s"
  quit
end

let half = 0.5*v(vdd)[0]
meas tran fuse_peak max v(fuse0)
meas tran fuse_dip min v(fuse0)
let peak = fuse_peak
if -fuse_dip gt peak
  let peak = -fuse_dip
end
meas tran vg_at_sense find v(xdut.vg) at=49.5n
meas tran o1_at_sense find v(xdut.xota.o1) at=49.5n
meas tran qend find v(q) at=150n
meas tran qbend find v(qb) at=150n

* report only an open fuse that read 1
if qend gt half and qbend lt half
  echo "fuse_v_max = $&peak"
  echo "vg_at_sense = $&vg_at_sense"
  echo "o1_at_sense = $&o1_at_sense"
else
  echo "open_first: the open fuse did not read 1"
end
.endc
.end

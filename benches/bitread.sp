* one read after power-up
.include $ROOT/benches/rig.spice
.include $ROOT/benches/culfuse_wired.spice

.param rfuse=1000
.param strobe_shift=0
.param twake=30n
.param settled_run=0
.csparam rfuse={rfuse}
.csparam settled_run={settled_run}
.csparam strobe_shift={strobe_shift}
.csparam twake={twake}

* supplies and bias
vdd vdd 0 {vdd}
vio vio 0 {vdd}
xbias ibias vio 0 bias_sink
xvref vref 0 vref_source

* sequence and loads
xread en sense strobe vio 0 first_read twake={twake} tsettle={90n+strobe_shift}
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
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15 culfuse_wired

.control
set num_threads=1
* The latch input ammeters read the mirror output currents.
save v(q) v(qb) v(vdd) i(v.xdut.vifuse) i(v.xdut.viref)
+ v(en) v(sense) v(strobe) v(xdut.bl) v(fuse0) v(xdut.vg) v(xdut.ofuse) v(xdut.oref)

* read with the first-bit timing
let ten = 20e-9
let tstrobe = 110e-9 + twake + strobe_shift
let tend = tstrobe + 15e-9
tran 0.05n 200n

* Write the read's waveforms into the run folder, for the datasheet plots
let ifuse = i(v.xdut.vifuse)
let iref = i(v.xdut.viref)
set wr_singlescale
set wr_vecnames
wrdata bitread_wave.txt v(en) v(sense) v(strobe) v(xdut.bl) v(fuse0) v(xdut.vg) v(xdut.ofuse) v(xdut.oref) v(q) v(qb) ifuse iref
let idiff = i(v.xdut.viref) - i(v.xdut.vifuse)
let half = 0.5*v(vdd)[0]
meas tran dstrobe find idiff at=$&tstrobe
if rfuse ge 5000
  meas tran tright when v(q)=$&half rise=1 from=$&tstrobe
  meas tran wrongmax max v(qb) from=$&tstrobe to=$&tend
end
if rfuse le 1000
  meas tran tright when v(qb)=$&half rise=1 from=$&tstrobe
  meas tran wrongmax max v(q) from=$&tstrobe to=$&tend
end
let read_ns = (tright - ten)*1e9
let wrong = wrongmax
setplot const
let read_ns = tran1.read_ns
let wrong = tran1.wrong
let half = tran1.half
let dstrobe = tran1.dstrobe

* Settled difference with the strobe 1 us late, on request
* An output that rose before the late strobe means the strobe did not move.
if settled_run
  alterparam strobe_shift = 1u
  reset
  save v(q) v(qb) v(vdd) i(v.xdut.vifuse) i(v.xdut.viref)
  tran 0.05n 1.2u
  let idiff = i(v.xdut.viref) - i(v.xdut.vifuse)
  let tlate = 109e-9 + twake + 1e-6
  meas tran dsettled find idiff at=$&tlate
  meas tran qearly max v(q) from=200e-9 to=$&tlate
  meas tran qbearly max v(qb) from=200e-9 to=$&tlate
  setplot const
  let settled_pct = 100*dstrobe/tran2.dsettled
  let early = tran2.qearly + tran2.qbearly
  if wrong lt half and early lt half
    echo "read_ns = $&read_ns"
    echo "settled_pct = $&settled_pct"
  else
    echo "bitread: the wrong latch output rose, or the settling run decided early"
  end
else

  * Report only a read that went the right way
  if wrong lt half
    echo "read_ns = $&read_ns"
  else
    echo "bitread: the wrong latch output rose"
  end
end
.endc
.end

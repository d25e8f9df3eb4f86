* open fuse read first, and an open fuse read after a short, on the macro
.include $ROOT/benches/rig.spice
.include $ROOT/cells/culfuse.spice

* Read three fuses at 100 MHz
* en rises at 20 ns and the first sense 30 ns later. The first read holds sense 110 ns
* and each later one 80 ns, with the strobe in the last 20 ns, and the address moves
* 10 ns after sense falls, as the sequencer does. en falls 10 ns after the last sense.
.subckt three_reads en sense strobe a0 a1 vio vss
ven en_in vss pwl(0 0 20n 0 20.2n {vdd} 370n {vdd} 370.2n 0)
vsense sense_in vss pwl(0 0 50n 0 50.2n {vdd} 160n {vdd} 160.2n 0
+ 180n 0 180.2n {vdd} 260n {vdd} 260.2n 0 280n 0 280.2n {vdd} 360n {vdd} 360.2n 0)
vstrobe strobe_in vss pwl(0 0 140n 0 140.2n {vdd} 160n {vdd} 160.2n 0
+ 240n 0 240.2n {vdd} 260n {vdd} 260.2n 0 340n 0 340.2n {vdd} 360n {vdd} 360.2n 0)
va0 a0_in vss pwl(0 0 170n 0 170.2n {vdd} 270n {vdd} 270.2n 0)
va1 a1_in vss pwl(0 0 270n 0 270.2n {vdd})
xen en_in en vio vss drive
xsense sense_in sense vio vss drive
xstrobe strobe_in strobe vio vss drive
xa0 a0_in a0 vio vss drive
xa1 a1_in a1 vio vss drive
.ends three_reads

* supplies and bias
vdd vdd 0 {vdd}
vio vio 0 {vdd}
xbias ibias vio 0 bias_sink
xvref vref 0 vref_source

* sequence and loads
xread en sense strobe a0 a1 vio 0 three_reads
xa2 0 a2 vio 0 drive
xa3 0 a3 vio 0 drive
xload q qb vio 0 output_load

* fuses: open, short, open
rf0 fuse0 0 1g
rf1 fuse1 0 1m
rf2 fuse2 0 1g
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
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15 culfuse

.control
set num_threads=1
save v(fuse0) v(fuse2) v(q) v(qb) v(vdd)
tran 0.05n 400n

* A transient that stopped short gives no figure.
let tlast = time[length(time) - 1]
if tlast lt 399e-9
  echo "macro_fuse: the transient stopped at $&tlast s"
  quit
end

let half = 0.5*v(vdd)[0]

* largest voltage of either sign on each open fuse, power-down included
meas tran first_high max v(fuse0)
meas tran first_low min v(fuse0)
meas tran after_high max v(fuse2)
meas tran after_low min v(fuse2)
let peak_first = first_high
if -first_low gt peak_first
  let peak_first = -first_low
end
let peak_after = after_high
if -after_low gt peak_after
  let peak_after = -after_low
end

* outputs 10 ns after each strobe
meas tran q1 find v(q) at=150n
meas tran qb1 find v(qb) at=150n
meas tran q2 find v(q) at=250n
meas tran qb2 find v(qb) at=250n
meas tran q3 find v(q) at=350n
meas tran qb3 find v(qb) at=350n
let right1 = q1 gt half and qb1 lt half
let right2 = qb2 gt half and q2 lt half
let right3 = q3 gt half and qb3 lt half

* report only a sequence that read open, short, open
if right1 and right2 and right3
  echo "open_first_v = $&peak_first"
  echo "after_short_v = $&peak_after"
else
  echo "macro_fuse: the reads gave $&right1 $&right2 $&right3 right"
end
.endc
.end

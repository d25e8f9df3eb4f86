* trip resistance by bisection on fuse 0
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

.control
set num_threads=1
save v(q) v(qb) v(vdd)

* The fuse is changed with alter and the transient rerun without reset, so every
* step of one sample reads the same mismatch draw.
* The outputs are read 10 ns after the strobe, which first_read raises at 50 ns + tsettle.
let tcapture = 60e-9 + tsettle
let tstop = tcapture + 2e-9
let pass = 0
let bad = 0
let undecided = 0

while pass lt passes

  * check the end points read 0 and 1
  let ends = vector(2)
  let k = 0
  while k lt 2
    let rtry = 1000 + 4000*k
    alter rf0 = $&rtry
    tran 2n $&tstop
    meas tran qnow find v(q) at=$&tcapture
    meas tran qbnow find v(qb) at=$&tcapture
    let half = 0.5*v(vdd)[0]
    setplot const
    if tran.qnow gt tran.half and tran.qbnow lt tran.half
      let ends[k] = 1
    end
    if tran.qbnow gt tran.half and tran.qnow lt tran.half
      let ends[k] = 0
    end
    if tran.qnow gt tran.half and tran.qbnow gt tran.half
      let bad = 1
    end
    if tran.qnow lt tran.half and tran.qbnow lt tran.half
      let bad = 1
    end
    destroy all
    let k = k + 1
  end
  if ends[0] ne 0 or ends[1] ne 1
    let bad = 1
  end

  * Bisect between 1.5 and 4 kOhm
  * Each step reads q alone at the capture, as the sequencer stores it. Near a tie the
  * latch can still be deciding there, and a q that has not risen reads 0. The bracket
  * holds the 1.7 to 3.5 kOhm of the trip rows, so a trip outside it ends at an end of
  * the bracket and still fails them. Ten steps leave 2.4 Ohm, 0.1 % of the trip.
  let lo = 1500
  let hi = 4000
  let step = 0
  while step lt 10
    let mid = (lo + hi)/2
    alter rf0 = $&mid
    tran 2n $&tstop
    meas tran qnow find v(q) at=$&tcapture
    meas tran qbnow find v(qb) at=$&tcapture
    let half = 0.5*v(vdd)[0]
    setplot const
    if tran.qnow gt tran.half and tran.qbnow gt tran.half
      let bad = 1
    end
    if tran.qnow lt tran.half and tran.qbnow lt tran.half
      let undecided = undecided + 1
    end
    if tran.qnow gt tran.half
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let step = step + 1
  end
  if pass = 0
    let trip = (lo + hi)/2000
  else
    let trip_repeat = (lo + hi)/2000
  end
  let pass = pass + 1
end

* print only a clean bisection
if bad = 0
  echo "trip_kohm = $&trip"
  echo "undecided_steps = $&undecided"
  if passes gt 1
    let repeat_error_pct = 100*abs(trip_repeat - trip)/trip
    echo "trip_repeat_kohm = $&trip_repeat"
    echo "repeat_error_pct = $&repeat_error_pct"
  end
else
  echo "trip bisection invalid: an end point read wrong, or both outputs rose"
end
.endc
.end

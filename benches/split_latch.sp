* latch offset by bisection on the input current difference
.include $ROOT/benches/rig.spice

.param itrip=24u
.param cinput=100f
.param window=3u
.csparam itrip={itrip}
.csparam window={window}

* supplies
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* en high, strobe rising at 20 ns, both through kit inverters
ven en_in 0 {vdd}
xen en_in en vio 0 drive
vstrobe strobe_in 0 pwl(0 0 20n 0 20.2n {vdd})
xstrobe strobe_in strobe vio 0 drive

* mirror outputs at the trip current, with their drain and wiring capacitance
ifuse vdd ofuse {itrip}
iref vdd oref {itrip}
cofuse ofuse 0 {cinput}
coref oref 0 {cinput}

xdut vdd 0 en strobe ofuse oref q qb latch
xload q qb vio 0 output_load

.control
set num_threads=1
save v(q) v(qb) v(vdd)

* Bisect the difference between the reference and fuse currents, keeping one
* mismatch draw; q rises when the fuse current is the smaller. The window is
* not centred on zero, so a nominal run never tests an exact tie.
let lo = -window
let hi = window*31/30
let bad = 0
let step = 0
while step lt 12
  if step = 0
    let diff = lo
  end
  if step = 1
    let diff = hi
  end
  if step gt 1
    let diff = (lo + hi)/2
  end
  let ifuse_now = itrip - diff/2
  let iref_now = itrip + diff/2
  alter ifuse dc = $&ifuse_now
  alter iref dc = $&iref_now
  tran 0.05n 60n
  meas tran qnow find v(q) at=58n
  meas tran qbnow find v(qb) at=58n
  let half = 0.5*v(vdd)[0]
  setplot const
  let one = tran.qnow gt tran.half and tran.qbnow lt tran.half
  let zero = tran.qbnow gt tran.half and tran.qnow lt tran.half
  if step lt 2 and one = zero
    let bad = 1
  end
  if step = 0 and one = 1
    let bad = 1
  end
  if step = 1 and zero = 1
    let bad = 1
  end

  * Near the offset the latch can still be deciding at the sample, so the
  * sign of q - qb decides; the error stays within one bisection step.
  let one = tran.qnow gt tran.qbnow
  if step gt 1
    if one = 1
      let hi = diff
    else
      let lo = diff
    end
  end
  destroy all
  let step = step + 1
end

* print only a clean bisection
if bad = 0
  let latch_offset_pct = 100*(lo + hi)/2/itrip
  echo "latch_offset_pct = $&latch_offset_pct"
else
  echo "latch bisection invalid: an output was undecided, or an end point read the wrong way"
end
.endc
.end

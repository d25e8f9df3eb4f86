* latch input offset current at the trip current
.include $ROOT/benches/rig.spice

* 95 uA is the reference leg's current into the latch at the trip at typical (80 uA
* through the reference, 12 uA of bleed and the keep-alive sink); 370 fF is what the
* mirror's 125/1 output units put on each input.
.param itrip=95u
.param cinput=370f
.param window=6u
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

* Bisect the reference current less the fuse current, keeping one mismatch draw; q
* rises when the fuse current is the smaller. The ends are read first and must decide
* each its own way. The window is not centred on zero, so a nominal run never tests an
* exact tie. Each step reads the outputs 10 ns after the strobe, where the sequencer
* captures them; near the offset the latch can still be deciding there, so the sign of
* q - qb decides, and the error stays within one bisection step.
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
  tran 0.05n 30.5n
  meas tran qnow find v(q) at=30.2n
  meas tran qbnow find v(qb) at=30.2n
  let half = 0.5*v(vdd)[0]
  setplot const
  let one = tran.qnow gt tran.half and tran.qbnow lt tran.half
  let zero = tran.qbnow gt tran.half and tran.qnow lt tran.half
  if step = 0 and zero = 0
    let bad = 1
  end
  if step = 1 and one = 0
    let bad = 1
  end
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
* The offset is the fuse current less the reference current at which q and qb change
* places, the I_os of the trip model.
if bad = 0
  let latch_offset_ua = -1e6*(lo + hi)/2
  echo "latch_offset_ua = $&latch_offset_ua"
else
  echo "latch bisection invalid: an end point was undecided or read the wrong way"
end
.endc
.end

* latch decision 0.5 % either side of the balance
.include $ROOT/benches/rig.spice
.include $ROOT/benches/culfuse_wired.spice

.param away_pct=0.5
.csparam away_pct={away_pct}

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

* The strobe rises at 140 ns, and the sequencer stores the outputs 10 ns later.
let tstrobe = 140e-9
let tcapture = 150e-9
let tstop = 165e-9

* Find the balance by false position on the current difference at the strobe
* A 0.5 ns output step in the search moved the balance by 0.004 % at typical.
* The first two steps read the ends, 1.5 and 4 kOhm, which bracket the specification's
* trip window. After them the balance stays bracketed, and the kept end's difference is
* halved when one end is kept twice, so that a curved difference cannot stall the search.
let rs = vector(2)
let ds = vector(2)
let kept = -1
let step = 0
while step lt 9
  if step lt 2
    let rnew = 1500 + 2500*step
  else
    let rnew = rs[1] - ds[1]*(rs[1] - rs[0])/(ds[1] - ds[0])
  end
  alter rf0 = $&rnew
  save i(v.xdut.vifuse) i(v.xdut.viref)
  tran 0.5n 139n
  let idiff = i(v.xdut.viref) - i(v.xdut.vifuse)
  meas tran dnow find idiff at=138.9e-9
  setplot const
  let dnew = tran.dnow
  destroy all
  if step lt 2
    let rs[step] = rnew
    let ds[step] = dnew
  else
    if dnew*ds[0] gt 0
      let rs[0] = rnew
      let ds[0] = dnew
      if kept = 1
        let ds[1] = ds[1]/2
      end
      let kept = 1
    else
      let rs[1] = rnew
      let ds[1] = dnew
      if kept = 0
        let ds[0] = ds[0]/2
      end
      let kept = 0
    end
  end
  let step = step + 1

  * Stop once the difference is under 10 nA, a fortieth of the read's 0.5 %
  if step gt 2
    if abs(dnew) lt 10e-9
      break
    end
  end
end
let bracketed = ds[0]*ds[1] le 0
if abs(ds[0]) lt abs(ds[1])
  let rs[1] = rs[0]
  let ds[1] = ds[0]
end
let balance = rs[1]
let balance_kohm = balance/1000
let residual_ua = ds[1]*1e6
echo "balance_kohm = $&balance_kohm"
echo "balance_residual_ua = $&residual_ua"

* Read either side of the balance
* Above it q must win and below it qb, each crossing half the supply by the capture.
let worst = 0
let wrong = 0
let side = 0
while side lt 2
  let rread = balance*(1 + (2*side - 1)*away_pct/100)
  alter rf0 = $&rread
  save v(q) v(qb) v(vdd) v(xdut.ofuse) v(xdut.oref) v(xdut.xlatch.fnode) v(xdut.xlatch.rnode)
  tran 0.05n $&tstop
  let half = 0.5*v(vdd)[0]
  if side = 1
    meas tran tright when v(q)=half rise=1 from=140e-9
    meas tran wrongmax max v(qb) from=140e-9
  else
    meas tran tright when v(qb)=half rise=1 from=140e-9
    meas tran wrongmax max v(q) from=140e-9
  end
  set wr_singlescale
  set wr_vecnames
  if side = 1
    wrdata decide_above.txt v(xdut.xlatch.fnode) v(xdut.xlatch.rnode) v(q) v(qb)
  else
    wrdata decide_below.txt v(xdut.xlatch.fnode) v(xdut.xlatch.rnode) v(q) v(qb)
  end
  setplot const
  let decide = (tran.tright - tstrobe)*1e9
  if tran.wrongmax gt tran.half
    let wrong = wrong + 1
  end
  if decide gt worst
    let worst = decide
  end
  echo "side $&side fuse $&rread ohm decides in $&decide ns"
  destroy all
  let side = side + 1
end

* Report only a read that went the right way on both sides, about a bracketed balance
if wrong = 0 and bracketed = 1
  echo "decide_ns = $&worst"
else
  echo "decide: the wrong latch output rose, or 1.5 to 4 kOhm did not bracket the balance"
end
.endc
.end

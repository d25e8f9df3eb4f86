* trip resistance by search on fuse 0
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
save v(q) v(qb) v(vdd) i(v.xdut.vifuse) i(v.xdut.viref)

* The fuse is changed with alter and the transient rerun without reset, so every
* step of one sample reads the same mismatch draw.
* The outputs are read 10 ns after the strobe, which first_read raises at 50 ns + tsettle.
let tstrobe = 50e-9 + tsettle
let tcapture = 60e-9 + tsettle
let tstop = tcapture + 2e-9
let pass = 0
let bad = 0
let undecided = 0
let widened = 0
let reads = 0

while pass lt passes

  * Read the end points, which must read 0 and 1
  * The leg currents at the strobe are kept for the estimates below.
  let ends = vector(2)
  let fuse_end = vector(2)
  let reference_end = vector(2)
  let k = 0
  while k lt 2
    let rtry = 1000 + 4000*k
    alter rf0 = $&rtry
    tran 2n $&tstop
    meas tran qnow find v(q) at=$&tcapture
    meas tran qbnow find v(qb) at=$&tcapture
    meas tran ifnow find i(v.xdut.vifuse) at=$&tstrobe
    meas tran irnow find i(v.xdut.viref) at=$&tstrobe
    let half = 0.5*v(vdd)[0]
    setplot const
    let fuse_end[k] = tran.ifnow
    let reference_end[k] = tran.irnow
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
    let reads = reads + 1
    let k = k + 1
  end
  if ends[0] ne 0 or ends[1] ne 1
    let bad = 1
  end

  * Estimate where the leg currents balance
  * ln(I_fuse / I_ref) at the strobe falls almost linearly with ln R. A first estimate
  * from the end points is off by up to 3 %, so it is read, and a second estimate
  * interpolates between it and the end point on the other side of the balance.
  let known_lo = 1000
  let known_hi = 5000
  let estimates = 0
  let balance = 0
  let glo = ln(fuse_end[0]/reference_end[0])
  let ghi = ln(fuse_end[1]/reference_end[1])
  let rlo = 1000
  let rhi = 5000
  if glo gt 0 and ghi lt 0
    while estimates lt 2
      let guess = exp(ln(rlo) + (ln(rhi) - ln(rlo))*glo/(glo - ghi))
      alter rf0 = $&guess
      tran 2n $&tstop
      meas tran qnow find v(q) at=$&tcapture
      meas tran qbnow find v(qb) at=$&tcapture
      meas tran ifnow find i(v.xdut.vifuse) at=$&tstrobe
      meas tran irnow find i(v.xdut.viref) at=$&tstrobe
      let half = 0.5*v(vdd)[0]
      setplot const
      let gnow = ln(tran.ifnow/tran.irnow)
      if tran.qnow gt tran.half and tran.qbnow gt tran.half
        let bad = 1
      end
      if tran.qnow lt tran.half and tran.qbnow lt tran.half
        let undecided = undecided + 1
      end
      if tran.qnow gt tran.half
        if guess lt known_hi
          let known_hi = guess
        end
      else
        if guess gt known_lo
          let known_lo = guess
        end
      end
      destroy all
      let reads = reads + 1
      if gnow gt 0
        let rlo = guess
        let glo = gnow
      else
        let rhi = guess
        let ghi = gnow
      end
      let balance = guess
      let estimates = estimates + 1
    end
  end

  * Bisect within 2.5 % of the second estimate, on the side that it read
  * The latch offset moves the trip from the balance by up to 1.8 % at 3 sigma. A bound
  * that was never read is no bound, so once the bracket is narrow the search goes on
  * out to the nearest read. Without an estimate the search bisects 1.5 to 4 kOhm.
  let lo = 1500
  let hi = 4000
  let lo_read = 1
  let hi_read = 1
  let resolution = 2500/1024
  if estimates eq 2
    let resolution = 0.025*balance/16
    let lo = known_lo
    let hi = known_hi
    if 0.975*balance gt lo
      let lo = 0.975*balance
      let lo_read = 0
    end
    if 1.025*balance lt hi
      let hi = 1.025*balance
      let hi_read = 0
    end
  end
  let lo_start = lo
  let hi_start = hi
  let searching = 1
  while searching
    while hi - lo gt 1.01*resolution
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
        let hi_read = 1
        let known_hi = mid
      else
        let lo = mid
        let lo_read = 1
        let known_lo = mid
      end
      destroy all
      let reads = reads + 1
    end

    * Widen a side whose bound was never read
    let searching = 0
    if lo_read eq 0
      let lo = known_lo
      let lo_read = 1
      let widened = widened + 1
      let searching = 1
    end
    if hi_read eq 0
      let hi = known_hi
      let hi_read = 1
      let widened = widened + 1
      let searching = 1
    end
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
  echo "widened_steps = $&widened"
  echo "trip_reads = $&reads"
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

* Trip search on fuse 0, shared by the trip benches
* A deck includes it after its circuit, with rf0 as fuse 0, tsettle and passes as
* parameters, and i(v.xdut.vifuse) and i(v.xdut.viref) as the latch input currents.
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
    let resolution = 0.025*balance/8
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

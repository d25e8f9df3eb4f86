* Latch stand-in

* While the strobe is high, q rises once the reference input current exceeds the fuse
* input current by 0.6 uA, and qb rises below that.
.subckt latch vdd vss en strobe ofuse oref q qb
vfusein ofuse vss 0.3
vrefin oref vss 0.3
bstrobe strobeon vss v = 0.5*(1 + tanh(50*(v(strobe,vss) - 0.5*v(vdd,vss))))
bq qdrive vss v = v(vdd,vss)*v(strobeon,vss)*(i(vrefin) - i(vfusein) > 0.6u)
bqb qbdrive vss v = v(vdd,vss)*v(strobeon,vss)*(i(vrefin) - i(vfusein) < 0.6u)
rq qdrive q 1k
cq q vss 1p
rqb qbdrive qb 1k
cqb qb vss 1p
.ends latch

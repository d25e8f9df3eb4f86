* Latch stand-in

* Each input sinks its current into 1 kOhm. While the strobe is high, q rises once
* the reference input current exceeds the fuse input current by latch_offset, and qb rises below that.
.subckt latch vdd vss en strobe ofuse oref q qb
vfusein ofuse fusehold 0
vrefin oref refhold 0
bfusehold fusehold vss i = v(fusehold,vss)/1k
brefhold refhold vss i = v(refhold,vss)/1k
bstrobe strobeon vss v = 0.5*(1 + tanh(50*(v(strobe,vss) - 0.5*v(vdd,vss))))
bq qdrive vss v = v(vdd,vss)*v(strobeon,vss)*(i(vrefin) - i(vfusein) > latch_offset)
bqb qbdrive vss v = v(vdd,vss)*v(strobeon,vss)*(i(vrefin) - i(vfusein) < latch_offset)
rq qdrive q 1k
cq q vss 1p
rqb qbdrive qb 1k
cqb qb vss 1p
.ends latch

* Latch stand-in

.subckt latch vdd vss en strobe ofuse oref q qb
rq q vss 1meg
rqb qb vss 1meg
.ends latch

* Clamp pair stand-in

* bl = vg*s*16u/(1 + s*16u)/(1 + s*800p), so the loop gain also crosses 0 dB rising near 100 Hz
.subckt clamp_pair vdd vss en sense nbias vg dfuse bl dref sref
czero vg zero 16n
rzero zero vss 1k
ezero zerob vss zero vss 1
rpole zerob pole 100
cpole pole vss 8p
ebl bl vss pole vss 1
rdfuse dfuse vss 10k
rdref dref vss 10k
rsref sref vss 10k
.ends clamp_pair

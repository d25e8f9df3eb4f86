* Clamp pair stand-in

* Each clamp passes (vg - 0.5 - source)/100 from drain to source, and the fuse clamp
* has 1.5 mV more on its source.
* The 1 pS from gate to source keeps an off clamp from leaving bl without a DC path,
* which ngspice reports as a singular matrix.
.subckt clamp_pair vdd vss en sense nbias vg dfuse bl dref sref
bfuse dfuse bl i = max(v(vg,vss) - 0.5 + 1.5m - v(bl,vss), 0)/100 + 1p*v(vg,bl)
breplica dref sref i = max(v(vg,vss) - 0.5 - v(sref,vss), 0)/100 + 1p*v(vg,sref)

* bleeds
ibl bl vss 10u
isref sref vss 12u
.ends clamp_pair

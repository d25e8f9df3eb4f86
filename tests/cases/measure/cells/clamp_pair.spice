* Clamp pair stand-in

* Both clamps follow vg down by 0.5 V, the fuse clamp 1.5 mV less.
.subckt clamp_pair vdd vss en sense nbias vg dfuse bl dref sref
bbl bl vss v = v(vg,vss) - 0.5 + 1.5m
bsref sref vss v = v(vg,vss) - 0.5
.ends clamp_pair

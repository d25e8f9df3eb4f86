* Clamp pair stand-in

* The clamps are off, and bl and sref leak 10 uA and 7 uA to vss.
.subckt clamp_pair vdd vss en sense nbias vg dfuse bl dref sref
ibl bl vss 10u
isref sref vss 7u
.ends clamp_pair

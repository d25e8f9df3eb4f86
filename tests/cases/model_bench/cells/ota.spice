* OTA stand-in

* vg = 100*(0.2 - bl) against a noiseless 0.2 V of its own
* The vref pin is left open, because the 1 kOhm source behind it would add its noise.
.subckt ota vdd vss en sense ibias vref bl vg nbias
rbias vdd ibias 100k
rnbias nbias vss 1meg
bvg vg vss v = 100*(0.2 - v(bl,vss))
.ends ota

* Clamp loop OTA stand-in

* vg = loopgain*(vref - bl)/(1 + s*160n)
.subckt ota vdd vss en sense ibias vref bl vg nbias
rbias vdd ibias 100k
rnbias nbias vss 1meg
eamp amp vss vref bl {loopgain}
rpole amp pole 1k
cpole pole vss 160p
evg vg vss pole vss 1
.ends ota

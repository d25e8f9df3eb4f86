* OTA stand-in

* vg = 2000*(vref - bl)/(1 + s*16u)
.subckt ota vdd vss en sense ibias vref bl vg nbias
rbias vdd ibias 100k
rnbias nbias vss 1meg
eamp amp vss vref bl 2000
rpole amp pole 1k
cpole pole vss 16n
evg vg vss pole vss 1
.ends ota

* Bank stand-in

.subckt culfuse64_wired vdd vss en sense strobe a0 a1 a2 a3 a4 a5 a6 ibias vref q qb
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15
+ fuse16 fuse17 fuse18 fuse19 fuse20 fuse21 fuse22 fuse23 fuse24 fuse25 fuse26 fuse27 fuse28 fuse29 fuse30 fuse31
+ fuse32 fuse33 fuse34 fuse35 fuse36 fuse37 fuse38 fuse39 fuse40 fuse41 fuse42 fuse43 fuse44 fuse45 fuse46 fuse47
+ fuse48 fuse49 fuse50 fuse51 fuse52 fuse53 fuse54 fuse55 fuse56 fuse57 fuse58 fuse59 fuse60 fuse61 fuse62 fuse63
+ fuse64 fuse65 fuse66 fuse67 fuse68 fuse69 fuse70 fuse71 fuse72 fuse73 fuse74 fuse75 fuse76 fuse77 fuse78 fuse79
+ fuse80 fuse81 fuse82 fuse83 fuse84 fuse85 fuse86 fuse87 fuse88 fuse89 fuse90 fuse91 fuse92 fuse93 fuse94 fuse95
+ fuse96 fuse97 fuse98 fuse99 fuse100 fuse101 fuse102 fuse103 fuse104 fuse105 fuse106 fuse107 fuse108 fuse109 fuse110 fuse111
+ fuse112 fuse113 fuse114 fuse115 fuse116 fuse117 fuse118 fuse119 fuse120 fuse121 fuse122 fuse123 fuse124 fuse125 fuse126 fuse127

* hold the bias and reference pins, and both outputs low
vbias ibias vss 0.9
rvref vref vss 1meg
rq q vss 1meg
rqb qb vss 1meg

* fuse 17 at peakv while en is high, and fuse 113 at -dipv whenever en is low after tdip
bpeak fuse17 vss v = peakv*(v(en,vss) > 0.5*v(vdd,vss))
bdip fuse113 vss v = -dipv*(time > tdip)*(v(en,vss) < 0.5*v(vdd,vss))

* a node with no solution after tabort, so that the transient stops there
brun run vss i = (time > tabort)*(1 + v(run,vss)*v(run,vss))
rrun run vss 1k
.ends culfuse64_wired

* bank bit read after power-up
.include $ROOT/benches/rig.spice
.include $ROOT/benches/culfuse64_wired.spice

.param rfuse=1000
.param tsettle=60n
.csparam rfuse={rfuse}
.csparam tsettle={tsettle}

* supplies and bias
vdd vdd 0 {vdd}
vio vio 0 {vdd}
xbias ibias vio 0 bias_sink
xvref vref 0 vref_source

* sequence and loads
xread en sense strobe vio 0 first_read tsettle={tsettle}
xaddr a0 a1 a2 a3 a4 a5 a6 vio 0 address_bank address=0
xload q qb vio 0 output_load

* fuses
rf0 fuse0 0 {rfuse}
rf1 fuse1 0 5k
rf2 fuse2 0 5k
rf3 fuse3 0 5k
rf4 fuse4 0 5k
rf5 fuse5 0 5k
rf6 fuse6 0 5k
rf7 fuse7 0 5k
rf8 fuse8 0 5k
rf9 fuse9 0 5k
rf10 fuse10 0 5k
rf11 fuse11 0 5k
rf12 fuse12 0 5k
rf13 fuse13 0 5k
rf14 fuse14 0 5k
rf15 fuse15 0 5k
rf16 fuse16 0 5k
rf17 fuse17 0 5k
rf18 fuse18 0 5k
rf19 fuse19 0 5k
rf20 fuse20 0 5k
rf21 fuse21 0 5k
rf22 fuse22 0 5k
rf23 fuse23 0 5k
rf24 fuse24 0 5k
rf25 fuse25 0 5k
rf26 fuse26 0 5k
rf27 fuse27 0 5k
rf28 fuse28 0 5k
rf29 fuse29 0 5k
rf30 fuse30 0 5k
rf31 fuse31 0 5k
rf32 fuse32 0 5k
rf33 fuse33 0 5k
rf34 fuse34 0 5k
rf35 fuse35 0 5k
rf36 fuse36 0 5k
rf37 fuse37 0 5k
rf38 fuse38 0 5k
rf39 fuse39 0 5k
rf40 fuse40 0 5k
rf41 fuse41 0 5k
rf42 fuse42 0 5k
rf43 fuse43 0 5k
rf44 fuse44 0 5k
rf45 fuse45 0 5k
rf46 fuse46 0 5k
rf47 fuse47 0 5k
rf48 fuse48 0 5k
rf49 fuse49 0 5k
rf50 fuse50 0 5k
rf51 fuse51 0 5k
rf52 fuse52 0 5k
rf53 fuse53 0 5k
rf54 fuse54 0 5k
rf55 fuse55 0 5k
rf56 fuse56 0 5k
rf57 fuse57 0 5k
rf58 fuse58 0 5k
rf59 fuse59 0 5k
rf60 fuse60 0 5k
rf61 fuse61 0 5k
rf62 fuse62 0 5k
rf63 fuse63 0 5k
rf64 fuse64 0 5k
rf65 fuse65 0 5k
rf66 fuse66 0 5k
rf67 fuse67 0 5k
rf68 fuse68 0 5k
rf69 fuse69 0 5k
rf70 fuse70 0 5k
rf71 fuse71 0 5k
rf72 fuse72 0 5k
rf73 fuse73 0 5k
rf74 fuse74 0 5k
rf75 fuse75 0 5k
rf76 fuse76 0 5k
rf77 fuse77 0 5k
rf78 fuse78 0 5k
rf79 fuse79 0 5k
rf80 fuse80 0 5k
rf81 fuse81 0 5k
rf82 fuse82 0 5k
rf83 fuse83 0 5k
rf84 fuse84 0 5k
rf85 fuse85 0 5k
rf86 fuse86 0 5k
rf87 fuse87 0 5k
rf88 fuse88 0 5k
rf89 fuse89 0 5k
rf90 fuse90 0 5k
rf91 fuse91 0 5k
rf92 fuse92 0 5k
rf93 fuse93 0 5k
rf94 fuse94 0 5k
rf95 fuse95 0 5k
rf96 fuse96 0 5k
rf97 fuse97 0 5k
rf98 fuse98 0 5k
rf99 fuse99 0 5k
rf100 fuse100 0 5k
rf101 fuse101 0 5k
rf102 fuse102 0 5k
rf103 fuse103 0 5k
rf104 fuse104 0 5k
rf105 fuse105 0 5k
rf106 fuse106 0 5k
rf107 fuse107 0 5k
rf108 fuse108 0 5k
rf109 fuse109 0 5k
rf110 fuse110 0 5k
rf111 fuse111 0 5k
rf112 fuse112 0 5k
rf113 fuse113 0 5k
rf114 fuse114 0 5k
rf115 fuse115 0 5k
rf116 fuse116 0 5k
rf117 fuse117 0 5k
rf118 fuse118 0 5k
rf119 fuse119 0 5k
rf120 fuse120 0 5k
rf121 fuse121 0 5k
rf122 fuse122 0 5k
rf123 fuse123 0 5k
rf124 fuse124 0 5k
rf125 fuse125 0 5k
rf126 fuse126 0 5k
rf127 fuse127 0 5k

xdut vdd 0 en sense strobe a0 a1 a2 a3 a4 a5 a6 ibias vref q qb fuse0 fuse1 fuse2 fuse3
+ fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15 fuse16
+ fuse17 fuse18 fuse19 fuse20 fuse21 fuse22 fuse23 fuse24 fuse25 fuse26 fuse27 fuse28 fuse29
+ fuse30 fuse31 fuse32 fuse33 fuse34 fuse35 fuse36 fuse37 fuse38 fuse39 fuse40 fuse41 fuse42
+ fuse43 fuse44 fuse45 fuse46 fuse47 fuse48 fuse49 fuse50 fuse51 fuse52 fuse53 fuse54 fuse55
+ fuse56 fuse57 fuse58 fuse59 fuse60 fuse61 fuse62 fuse63 fuse64 fuse65 fuse66 fuse67 fuse68
+ fuse69 fuse70 fuse71 fuse72 fuse73 fuse74 fuse75 fuse76 fuse77 fuse78 fuse79 fuse80 fuse81
+ fuse82 fuse83 fuse84 fuse85 fuse86 fuse87 fuse88 fuse89 fuse90 fuse91 fuse92 fuse93 fuse94
+ fuse95 fuse96 fuse97 fuse98 fuse99 fuse100 fuse101 fuse102 fuse103 fuse104 fuse105 fuse106
+ fuse107 fuse108 fuse109 fuse110 fuse111 fuse112 fuse113 fuse114 fuse115 fuse116 fuse117
+ fuse118 fuse119 fuse120 fuse121 fuse122 fuse123 fuse124 fuse125 fuse126 fuse127
+ culfuse64_wired

.control
set num_threads=1
save v(q) v(qb) v(vdd) i(v.xdut.vifuse) i(v.xdut.viref)

* Read with the first-bit timing
let ten = 20e-9
let tstrobe = 50e-9 + tsettle
let tend = tstrobe + 15e-9
let tstop = tend + 5e-9
tran 0.05n $&tstop
let idiff = i(v.xdut.viref) - i(v.xdut.vifuse)
let half = 0.5*v(vdd)[0]
meas tran dstrobe find idiff at=$&tstrobe
meas tran qearly max v(q) from=$&ten to=$&tstrobe
meas tran qbearly max v(qb) from=$&ten to=$&tstrobe
if rfuse ge 5000
  meas tran tright when v(q)=$&half rise=1 from=$&tstrobe
  meas tran wrongmax max v(qb) from=$&tstrobe to=$&tend
end
if rfuse le 1000
  meas tran tright when v(qb)=$&half rise=1 from=$&tstrobe
  meas tran wrongmax max v(q) from=$&tstrobe to=$&tend
end
let read_ns = (tright - ten)*1e9
let decide_ns = (tright - tstrobe)*1e9
let early = max(qearly, qbearly)

* Report only a read that went the right way
if wrongmax lt half and early lt half
  echo "read_ns = $&read_ns"
  echo "decide_ns = $&decide_ns"
else
  echo "bitread: an output rose before the strobe, or the wrong one after it"
end
.endc
.end

* bank mux switch and reference resistances for the trip model
.include $ROOT/benches/rig.spice

.param rfuse=2400

* Hold bl and sref at the 0.2 V read level, fuse 0 selected
* fuse0 carries about the trip current, so both switches of each leg are measured where
* it matters. Fuse 0 sits in group 0, so the node between its two switches is the mux's
* group node of group 0, and grprep is the node between the two replicas.
.subckt bank_switch_fixture vdd vss en
vbl bl vss 0.2
vsref sref vss 0.2
xmux vdd vss en vss vss vss vss vss vss vss bl sref rtop fuse0 fuse1 fuse2 fuse3 fuse4 fuse5
+ fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15 fuse16 fuse17 fuse18 fuse19
+ fuse20 fuse21 fuse22 fuse23 fuse24 fuse25 fuse26 fuse27 fuse28 fuse29 fuse30 fuse31 fuse32
+ fuse33 fuse34 fuse35 fuse36 fuse37 fuse38 fuse39 fuse40 fuse41 fuse42 fuse43 fuse44 fuse45
+ fuse46 fuse47 fuse48 fuse49 fuse50 fuse51 fuse52 fuse53 fuse54 fuse55 fuse56 fuse57 fuse58
+ fuse59 fuse60 fuse61 fuse62 fuse63 fuse64 fuse65 fuse66 fuse67 fuse68 fuse69 fuse70 fuse71
+ fuse72 fuse73 fuse74 fuse75 fuse76 fuse77 fuse78 fuse79 fuse80 fuse81 fuse82 fuse83 fuse84
+ fuse85 fuse86 fuse87 fuse88 fuse89 fuse90 fuse91 fuse92 fuse93 fuse94 fuse95 fuse96 fuse97
+ fuse98 fuse99 fuse100 fuse101 fuse102 fuse103 fuse104 fuse105 fuse106 fuse107 fuse108 fuse109
+ fuse110 fuse111 fuse112 fuse113 fuse114 fuse115 fuse116 fuse117 fuse118 fuse119 fuse120
+ fuse121 fuse122 fuse123 fuse124 fuse125 fuse126 fuse127 mux64
xref rtop vss ref_res
rf0 fuse0 vss {rfuse}
rf1 fuse1 vss 5k
rf2 fuse2 vss 5k
rf3 fuse3 vss 5k
rf4 fuse4 vss 5k
rf5 fuse5 vss 5k
rf6 fuse6 vss 5k
rf7 fuse7 vss 5k
rf8 fuse8 vss 5k
rf9 fuse9 vss 5k
rf10 fuse10 vss 5k
rf11 fuse11 vss 5k
rf12 fuse12 vss 5k
rf13 fuse13 vss 5k
rf14 fuse14 vss 5k
rf15 fuse15 vss 5k
rf16 fuse16 vss 5k
rf17 fuse17 vss 5k
rf18 fuse18 vss 5k
rf19 fuse19 vss 5k
rf20 fuse20 vss 5k
rf21 fuse21 vss 5k
rf22 fuse22 vss 5k
rf23 fuse23 vss 5k
rf24 fuse24 vss 5k
rf25 fuse25 vss 5k
rf26 fuse26 vss 5k
rf27 fuse27 vss 5k
rf28 fuse28 vss 5k
rf29 fuse29 vss 5k
rf30 fuse30 vss 5k
rf31 fuse31 vss 5k
rf32 fuse32 vss 5k
rf33 fuse33 vss 5k
rf34 fuse34 vss 5k
rf35 fuse35 vss 5k
rf36 fuse36 vss 5k
rf37 fuse37 vss 5k
rf38 fuse38 vss 5k
rf39 fuse39 vss 5k
rf40 fuse40 vss 5k
rf41 fuse41 vss 5k
rf42 fuse42 vss 5k
rf43 fuse43 vss 5k
rf44 fuse44 vss 5k
rf45 fuse45 vss 5k
rf46 fuse46 vss 5k
rf47 fuse47 vss 5k
rf48 fuse48 vss 5k
rf49 fuse49 vss 5k
rf50 fuse50 vss 5k
rf51 fuse51 vss 5k
rf52 fuse52 vss 5k
rf53 fuse53 vss 5k
rf54 fuse54 vss 5k
rf55 fuse55 vss 5k
rf56 fuse56 vss 5k
rf57 fuse57 vss 5k
rf58 fuse58 vss 5k
rf59 fuse59 vss 5k
rf60 fuse60 vss 5k
rf61 fuse61 vss 5k
rf62 fuse62 vss 5k
rf63 fuse63 vss 5k
rf64 fuse64 vss 5k
rf65 fuse65 vss 5k
rf66 fuse66 vss 5k
rf67 fuse67 vss 5k
rf68 fuse68 vss 5k
rf69 fuse69 vss 5k
rf70 fuse70 vss 5k
rf71 fuse71 vss 5k
rf72 fuse72 vss 5k
rf73 fuse73 vss 5k
rf74 fuse74 vss 5k
rf75 fuse75 vss 5k
rf76 fuse76 vss 5k
rf77 fuse77 vss 5k
rf78 fuse78 vss 5k
rf79 fuse79 vss 5k
rf80 fuse80 vss 5k
rf81 fuse81 vss 5k
rf82 fuse82 vss 5k
rf83 fuse83 vss 5k
rf84 fuse84 vss 5k
rf85 fuse85 vss 5k
rf86 fuse86 vss 5k
rf87 fuse87 vss 5k
rf88 fuse88 vss 5k
rf89 fuse89 vss 5k
rf90 fuse90 vss 5k
rf91 fuse91 vss 5k
rf92 fuse92 vss 5k
rf93 fuse93 vss 5k
rf94 fuse94 vss 5k
rf95 fuse95 vss 5k
rf96 fuse96 vss 5k
rf97 fuse97 vss 5k
rf98 fuse98 vss 5k
rf99 fuse99 vss 5k
rf100 fuse100 vss 5k
rf101 fuse101 vss 5k
rf102 fuse102 vss 5k
rf103 fuse103 vss 5k
rf104 fuse104 vss 5k
rf105 fuse105 vss 5k
rf106 fuse106 vss 5k
rf107 fuse107 vss 5k
rf108 fuse108 vss 5k
rf109 fuse109 vss 5k
rf110 fuse110 vss 5k
rf111 fuse111 vss 5k
rf112 fuse112 vss 5k
rf113 fuse113 vss 5k
rf114 fuse114 vss 5k
rf115 fuse115 vss 5k
rf116 fuse116 vss 5k
rf117 fuse117 vss 5k
rf118 fuse118 vss 5k
rf119 fuse119 vss 5k
rf120 fuse120 vss 5k
rf121 fuse121 vss 5k
rf122 fuse122 vss 5k
rf123 fuse123 vss 5k
rf124 fuse124 vss 5k
rf125 fuse125 vss 5k
rf126 fuse126 vss 5k
rf127 fuse127 vss 5k
.ends bank_switch_fixture

* Hold a lone reference resistor at the read level
.subckt reference_fixture vss
vtop rtop vss 0.2
xref rtop vss ref_res
.ends reference_fixture

* supplies
vdd vdd 0 {vdd}
ven en_in 0 {vdd}
ren en_in en 1k

* fixtures
* instances

.control
set num_threads=1
op
* measures
.endc
.end

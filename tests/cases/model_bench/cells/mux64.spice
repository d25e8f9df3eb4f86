* Bank fuse select stand-in

* Fuse 0 is always selected, through 100 Ohm from grp0 to the fuse and 110 Ohm from bl to
* grp0. The replica switch is replica_ohm from grprep to rtop, and the group replica
* 140 Ohm from sref to grprep. Every switch is behavioural, so none makes noise.
* The unselected group nodes are held at vss through 1 kOhm, so that the wire loads that the
* benches put on them have a DC path.
.subckt mux64 vdd vss en a0 a1 a2 a3 a4 a5 a6 bl sref rtop fuse0 fuse1 fuse2 fuse3 fuse4 fuse5
+ fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15 fuse16 fuse17 fuse18 fuse19
+ fuse20 fuse21 fuse22 fuse23 fuse24 fuse25 fuse26 fuse27 fuse28 fuse29 fuse30 fuse31 fuse32
+ fuse33 fuse34 fuse35 fuse36 fuse37 fuse38 fuse39 fuse40 fuse41 fuse42 fuse43 fuse44 fuse45
+ fuse46 fuse47 fuse48 fuse49 fuse50 fuse51 fuse52 fuse53 fuse54 fuse55 fuse56 fuse57 fuse58
+ fuse59 fuse60 fuse61 fuse62 fuse63 fuse64 fuse65 fuse66 fuse67 fuse68 fuse69 fuse70 fuse71
+ fuse72 fuse73 fuse74 fuse75 fuse76 fuse77 fuse78 fuse79 fuse80 fuse81 fuse82 fuse83 fuse84
+ fuse85 fuse86 fuse87 fuse88 fuse89 fuse90 fuse91 fuse92 fuse93 fuse94 fuse95 fuse96 fuse97
+ fuse98 fuse99 fuse100 fuse101 fuse102 fuse103 fuse104 fuse105 fuse106 fuse107 fuse108 fuse109
+ fuse110 fuse111 fuse112 fuse113 fuse114 fuse115 fuse116 fuse117 fuse118 fuse119 fuse120
+ fuse121 fuse122 fuse123 fuse124 fuse125 fuse126 fuse127
bgroup bl grp0 i = v(bl,grp0)/110
bfuse grp0 fuse0 i = v(grp0,fuse0)/100
bgroupreplica sref grprep i = v(sref,grprep)/140
breplica grprep rtop i = v(grprep,rtop)/replica_ohm
bhold1 grp1 vss i = v(grp1,vss)/1k
bhold2 grp2 vss i = v(grp2,vss)/1k
bhold3 grp3 vss i = v(grp3,vss)/1k
bhold4 grp4 vss i = v(grp4,vss)/1k
bhold5 grp5 vss i = v(grp5,vss)/1k
bhold6 grp6 vss i = v(grp6,vss)/1k
bhold7 grp7 vss i = v(grp7,vss)/1k
.ends mux64

* culfuse64 with estimated wire loads

* The bank's schematic in cells/culfuse64.spice holds its blocks only. Benches read this
* copy, which adds the estimated wire load of each net and an ammeter in each latch input.
* mux64 is simulated on its schematic, so the loads on bl, sref and the group nodes stand
* for its own wiring as well as the wiring between blocks.
.subckt culfuse64_wired vdd vss en sense strobe a0 a1 a2 a3 a4 a5 a6 ibias vref q qb fuse0
+ fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14
+ fuse15 fuse16 fuse17 fuse18 fuse19 fuse20 fuse21 fuse22 fuse23 fuse24 fuse25 fuse26 fuse27
+ fuse28 fuse29 fuse30 fuse31 fuse32 fuse33 fuse34 fuse35 fuse36 fuse37 fuse38 fuse39 fuse40
+ fuse41 fuse42 fuse43 fuse44 fuse45 fuse46 fuse47 fuse48 fuse49 fuse50 fuse51 fuse52 fuse53
+ fuse54 fuse55 fuse56 fuse57 fuse58 fuse59 fuse60 fuse61 fuse62 fuse63 fuse64 fuse65 fuse66
+ fuse67 fuse68 fuse69 fuse70 fuse71 fuse72 fuse73 fuse74 fuse75 fuse76 fuse77 fuse78 fuse79
+ fuse80 fuse81 fuse82 fuse83 fuse84 fuse85 fuse86 fuse87 fuse88 fuse89 fuse90 fuse91 fuse92
+ fuse93 fuse94 fuse95 fuse96 fuse97 fuse98 fuse99 fuse100 fuse101 fuse102 fuse103 fuse104
+ fuse105 fuse106 fuse107 fuse108 fuse109 fuse110 fuse111 fuse112 fuse113 fuse114 fuse115
+ fuse116 fuse117 fuse118 fuse119 fuse120 fuse121 fuse122 fuse123 fuse124 fuse125 fuse126
+ fuse127

* clamp loop
xota vdd vss en sense ibias vref bl vg nbias ota
xclamp vdd vss en sense nbias vg dfuse bl dref sref clamp_pair
xlimit vdd vss nbias dfuse vg limit

* fuse select and reference leg
xmux vdd vss en a0 a1 a2 a3 a4 a5 a6 bl sref rtop fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6
+ fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15 fuse16 fuse17 fuse18 fuse19
+ fuse20 fuse21 fuse22 fuse23 fuse24 fuse25 fuse26 fuse27 fuse28 fuse29 fuse30 fuse31 fuse32
+ fuse33 fuse34 fuse35 fuse36 fuse37 fuse38 fuse39 fuse40 fuse41 fuse42 fuse43 fuse44 fuse45
+ fuse46 fuse47 fuse48 fuse49 fuse50 fuse51 fuse52 fuse53 fuse54 fuse55 fuse56 fuse57 fuse58
+ fuse59 fuse60 fuse61 fuse62 fuse63 fuse64 fuse65 fuse66 fuse67 fuse68 fuse69 fuse70 fuse71
+ fuse72 fuse73 fuse74 fuse75 fuse76 fuse77 fuse78 fuse79 fuse80 fuse81 fuse82 fuse83 fuse84
+ fuse85 fuse86 fuse87 fuse88 fuse89 fuse90 fuse91 fuse92 fuse93 fuse94 fuse95 fuse96 fuse97
+ fuse98 fuse99 fuse100 fuse101 fuse102 fuse103 fuse104 fuse105 fuse106 fuse107 fuse108
+ fuse109 fuse110 fuse111 fuse112 fuse113 fuse114 fuse115 fuse116 fuse117 fuse118 fuse119
+ fuse120 fuse121 fuse122 fuse123 fuse124 fuse125 fuse126 fuse127 mux64
xref rtop vss ref_res

* current compare
xmirror vdd vss en ibias dfuse dref ofuse oref mirror
xlatch vdd vss en strobe ofuse_latch oref_latch q qb latch

* first-read prebias
xprebias vdd vss en sense dfuse dref prebias

* latch input currents
vifuse ofuse ofuse_latch 0
viref oref oref_latch 0

* estimated wire loads
* Nets between the same blocks as in the 16-bit macro keep its estimates, each at least
* the wiring that the extracted macro adds to the net.
cw_vg vg vss 40f
cw_nbias nbias vss 30f
cw_dfuse dfuse vss 20f
cw_dref dref vss 20f
cw_ofuse ofuse vss 10f
cw_oref oref vss 10f
cw_rtop rtop vss 10f

* bl and sref run past eight group rows and the replica row, each drawn like the 16-bit
* mux's row at its pitch of about 4 um a slot, about 740 um in all. At about 0.2 fF/um of
* metal3 bus, with a stub to each group switch and the 40 fF between blocks, each carries
* about 200 fF. sref runs beside bl the whole length, so that both legs keep the same load.
cw_bl bl vss 200f
cw_sref sref vss 200f

* Each group node runs along a row of 16 local switches, as bl did in the drawn 16-bit mux,
* where it carried 68.7 fF of wiring. The replica's group node is drawn the same way.
* The group nodes are inside mux64, so these loads name them by instance path, which
* ngspice expands to the same node as the mux's own.
cw_grp0 xmux.grp0 vss 70f
cw_grp1 xmux.grp1 vss 70f
cw_grp2 xmux.grp2 vss 70f
cw_grp3 xmux.grp3 vss 70f
cw_grp4 xmux.grp4 vss 70f
cw_grp5 xmux.grp5 vss 70f
cw_grp6 xmux.grp6 vss 70f
cw_grp7 xmux.grp7 vss 70f
cw_grprep xmux.grprep vss 70f
.ends culfuse64_wired

* mux64 replica pair against the selected pair at the trip current

.param address=0
.param previous={address + 16 - 128*floor((address + 16)/128)}
.param rload=2.4k
.param ropen=1g
.csparam address={address}
.csparam rload={rload}

* Feed the supply
vdd vdd 0 {vdd}

* Hold en high and step the address bits through a driver's resistance
* The operating point is taken at the address. In the transient the address moves to the
* previous group from 5 to 20 ns, so that the previous group node starts from bl's level
* with nothing but its hold device to empty it.
ven en_in 0 {vdd}
ren en_in en 1k
va0 a0_in 0 pwl(0 {vdd*(floor(address/1) - 2*floor(address/2))} 5n {vdd*(floor(address/1) - 2*floor(address/2))} 5.2n {vdd*(floor(previous/1) - 2*floor(previous/2))}
+ 20n {vdd*(floor(previous/1) - 2*floor(previous/2))} 20.2n {vdd*(floor(address/1) - 2*floor(address/2))})
va1 a1_in 0 pwl(0 {vdd*(floor(address/2) - 2*floor(address/4))} 5n {vdd*(floor(address/2) - 2*floor(address/4))} 5.2n {vdd*(floor(previous/2) - 2*floor(previous/4))}
+ 20n {vdd*(floor(previous/2) - 2*floor(previous/4))} 20.2n {vdd*(floor(address/2) - 2*floor(address/4))})
va2 a2_in 0 pwl(0 {vdd*(floor(address/4) - 2*floor(address/8))} 5n {vdd*(floor(address/4) - 2*floor(address/8))} 5.2n {vdd*(floor(previous/4) - 2*floor(previous/8))}
+ 20n {vdd*(floor(previous/4) - 2*floor(previous/8))} 20.2n {vdd*(floor(address/4) - 2*floor(address/8))})
va3 a3_in 0 pwl(0 {vdd*(floor(address/8) - 2*floor(address/16))} 5n {vdd*(floor(address/8) - 2*floor(address/16))} 5.2n {vdd*(floor(previous/8) - 2*floor(previous/16))}
+ 20n {vdd*(floor(previous/8) - 2*floor(previous/16))} 20.2n {vdd*(floor(address/8) - 2*floor(address/16))})
va4 a4_in 0 pwl(0 {vdd*(floor(address/16) - 2*floor(address/32))} 5n {vdd*(floor(address/16) - 2*floor(address/32))} 5.2n {vdd*(floor(previous/16) - 2*floor(previous/32))}
+ 20n {vdd*(floor(previous/16) - 2*floor(previous/32))} 20.2n {vdd*(floor(address/16) - 2*floor(address/32))})
va5 a5_in 0 pwl(0 {vdd*(floor(address/32) - 2*floor(address/64))} 5n {vdd*(floor(address/32) - 2*floor(address/64))} 5.2n {vdd*(floor(previous/32) - 2*floor(previous/64))}
+ 20n {vdd*(floor(previous/32) - 2*floor(previous/64))} 20.2n {vdd*(floor(address/32) - 2*floor(address/64))})
va6 a6_in 0 pwl(0 {vdd*(floor(address/64) - 2*floor(address/128))} 5n {vdd*(floor(address/64) - 2*floor(address/128))} 5.2n {vdd*(floor(previous/64) - 2*floor(previous/128))}
+ 20n {vdd*(floor(previous/64) - 2*floor(previous/128))} 20.2n {vdd*(floor(address/64) - 2*floor(address/128))})
ra0 a0_in a0 1k
ra1 a1_in a1 1k
ra2 a2_in a2 1k
ra3 a3_in a3 1k
ra4 a4_in a4 1k
ra5 a5_in a5 1k
ra6 a6_in a6 1k

* Hold bl and sref at the 0.2 V read level, as the clamps do
vbl bl 0 0.2
vsref sref 0 0.2

* Load the selected group's fuse pins and rtop with 2.4 kOhm
* The other groups' pins are open, so that only the hold devices keep their group nodes at vss.
* rtop sees a plain resistor in place of ref_res, so that the reference resistor's own
* mismatch stays out of the figure.
.param group={floor(address/16)}
.param rgroup0={group == 0 ? rload : ropen}
.param rgroup1={group == 1 ? rload : ropen}
.param rgroup2={group == 2 ? rload : ropen}
.param rgroup3={group == 3 ? rload : ropen}
.param rgroup4={group == 4 ? rload : ropen}
.param rgroup5={group == 5 ? rload : ropen}
.param rgroup6={group == 6 ? rload : ropen}
.param rgroup7={group == 7 ? rload : ropen}
rf0 fuse0 0 {rgroup0}
rf1 fuse1 0 {rgroup0}
rf2 fuse2 0 {rgroup0}
rf3 fuse3 0 {rgroup0}
rf4 fuse4 0 {rgroup0}
rf5 fuse5 0 {rgroup0}
rf6 fuse6 0 {rgroup0}
rf7 fuse7 0 {rgroup0}
rf8 fuse8 0 {rgroup0}
rf9 fuse9 0 {rgroup0}
rf10 fuse10 0 {rgroup0}
rf11 fuse11 0 {rgroup0}
rf12 fuse12 0 {rgroup0}
rf13 fuse13 0 {rgroup0}
rf14 fuse14 0 {rgroup0}
rf15 fuse15 0 {rgroup0}
rf16 fuse16 0 {rgroup1}
rf17 fuse17 0 {rgroup1}
rf18 fuse18 0 {rgroup1}
rf19 fuse19 0 {rgroup1}
rf20 fuse20 0 {rgroup1}
rf21 fuse21 0 {rgroup1}
rf22 fuse22 0 {rgroup1}
rf23 fuse23 0 {rgroup1}
rf24 fuse24 0 {rgroup1}
rf25 fuse25 0 {rgroup1}
rf26 fuse26 0 {rgroup1}
rf27 fuse27 0 {rgroup1}
rf28 fuse28 0 {rgroup1}
rf29 fuse29 0 {rgroup1}
rf30 fuse30 0 {rgroup1}
rf31 fuse31 0 {rgroup1}
rf32 fuse32 0 {rgroup2}
rf33 fuse33 0 {rgroup2}
rf34 fuse34 0 {rgroup2}
rf35 fuse35 0 {rgroup2}
rf36 fuse36 0 {rgroup2}
rf37 fuse37 0 {rgroup2}
rf38 fuse38 0 {rgroup2}
rf39 fuse39 0 {rgroup2}
rf40 fuse40 0 {rgroup2}
rf41 fuse41 0 {rgroup2}
rf42 fuse42 0 {rgroup2}
rf43 fuse43 0 {rgroup2}
rf44 fuse44 0 {rgroup2}
rf45 fuse45 0 {rgroup2}
rf46 fuse46 0 {rgroup2}
rf47 fuse47 0 {rgroup2}
rf48 fuse48 0 {rgroup3}
rf49 fuse49 0 {rgroup3}
rf50 fuse50 0 {rgroup3}
rf51 fuse51 0 {rgroup3}
rf52 fuse52 0 {rgroup3}
rf53 fuse53 0 {rgroup3}
rf54 fuse54 0 {rgroup3}
rf55 fuse55 0 {rgroup3}
rf56 fuse56 0 {rgroup3}
rf57 fuse57 0 {rgroup3}
rf58 fuse58 0 {rgroup3}
rf59 fuse59 0 {rgroup3}
rf60 fuse60 0 {rgroup3}
rf61 fuse61 0 {rgroup3}
rf62 fuse62 0 {rgroup3}
rf63 fuse63 0 {rgroup3}
rf64 fuse64 0 {rgroup4}
rf65 fuse65 0 {rgroup4}
rf66 fuse66 0 {rgroup4}
rf67 fuse67 0 {rgroup4}
rf68 fuse68 0 {rgroup4}
rf69 fuse69 0 {rgroup4}
rf70 fuse70 0 {rgroup4}
rf71 fuse71 0 {rgroup4}
rf72 fuse72 0 {rgroup4}
rf73 fuse73 0 {rgroup4}
rf74 fuse74 0 {rgroup4}
rf75 fuse75 0 {rgroup4}
rf76 fuse76 0 {rgroup4}
rf77 fuse77 0 {rgroup4}
rf78 fuse78 0 {rgroup4}
rf79 fuse79 0 {rgroup4}
rf80 fuse80 0 {rgroup5}
rf81 fuse81 0 {rgroup5}
rf82 fuse82 0 {rgroup5}
rf83 fuse83 0 {rgroup5}
rf84 fuse84 0 {rgroup5}
rf85 fuse85 0 {rgroup5}
rf86 fuse86 0 {rgroup5}
rf87 fuse87 0 {rgroup5}
rf88 fuse88 0 {rgroup5}
rf89 fuse89 0 {rgroup5}
rf90 fuse90 0 {rgroup5}
rf91 fuse91 0 {rgroup5}
rf92 fuse92 0 {rgroup5}
rf93 fuse93 0 {rgroup5}
rf94 fuse94 0 {rgroup5}
rf95 fuse95 0 {rgroup5}
rf96 fuse96 0 {rgroup6}
rf97 fuse97 0 {rgroup6}
rf98 fuse98 0 {rgroup6}
rf99 fuse99 0 {rgroup6}
rf100 fuse100 0 {rgroup6}
rf101 fuse101 0 {rgroup6}
rf102 fuse102 0 {rgroup6}
rf103 fuse103 0 {rgroup6}
rf104 fuse104 0 {rgroup6}
rf105 fuse105 0 {rgroup6}
rf106 fuse106 0 {rgroup6}
rf107 fuse107 0 {rgroup6}
rf108 fuse108 0 {rgroup6}
rf109 fuse109 0 {rgroup6}
rf110 fuse110 0 {rgroup6}
rf111 fuse111 0 {rgroup6}
rf112 fuse112 0 {rgroup7}
rf113 fuse113 0 {rgroup7}
rf114 fuse114 0 {rgroup7}
rf115 fuse115 0 {rgroup7}
rf116 fuse116 0 {rgroup7}
rf117 fuse117 0 {rgroup7}
rf118 fuse118 0 {rgroup7}
rf119 fuse119 0 {rgroup7}
rf120 fuse120 0 {rgroup7}
rf121 fuse121 0 {rgroup7}
rf122 fuse122 0 {rgroup7}
rf123 fuse123 0 {rgroup7}
rf124 fuse124 0 {rgroup7}
rf125 fuse125 0 {rgroup7}
rf126 fuse126 0 {rgroup7}
rf127 fuse127 0 {rgroup7}
rref rtop 0 {rload}

* Place the mux
xdut vdd 0 en a0 a1 a2 a3 a4 a5 a6 bl sref rtop fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6
+ fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15 fuse16 fuse17 fuse18 fuse19
+ fuse20 fuse21 fuse22 fuse23 fuse24 fuse25 fuse26 fuse27 fuse28 fuse29 fuse30 fuse31
+ fuse32 fuse33 fuse34 fuse35 fuse36 fuse37 fuse38 fuse39 fuse40 fuse41 fuse42 fuse43
+ fuse44 fuse45 fuse46 fuse47 fuse48 fuse49 fuse50 fuse51 fuse52 fuse53 fuse54 fuse55
+ fuse56 fuse57 fuse58 fuse59 fuse60 fuse61 fuse62 fuse63 fuse64 fuse65 fuse66 fuse67
+ fuse68 fuse69 fuse70 fuse71 fuse72 fuse73 fuse74 fuse75 fuse76 fuse77 fuse78 fuse79
+ fuse80 fuse81 fuse82 fuse83 fuse84 fuse85 fuse86 fuse87 fuse88 fuse89 fuse90 fuse91
+ fuse92 fuse93 fuse94 fuse95 fuse96 fuse97 fuse98 fuse99 fuse100 fuse101 fuse102 fuse103
+ fuse104 fuse105 fuse106 fuse107 fuse108 fuse109 fuse110 fuse111 fuse112 fuse113 fuse114
+ fuse115 fuse116 fuse117 fuse118 fuse119 fuse120 fuse121 fuse122 fuse123 fuse124 fuse125
+ fuse126 fuse127 mux64

.control
set num_threads=1
save i(vbl) i(vsref) v(xdut.grp0) v(xdut.grp1) v(xdut.grp2) v(xdut.grp3) v(xdut.grp4) v(xdut.grp5) v(xdut.grp6) v(xdut.grp7)
op

* Take each leg's resistance from its current
* The off switches on bl and the dummies on the replica leg leak into the two currents alike.
let ibl = -i(vbl)
let isref = -i(vsref)
let switch_ohm = 0.2/ibl - rload
let replica_ohm = 0.2/isref - rload
let difference_ohm = replica_ohm - switch_ohm
let itrip_ua = 1e6*ibl
echo "switch_ohm = $&switch_ohm"
echo "replica_ohm = $&replica_ohm"
echo "difference_ohm = $&difference_ohm"
echo "itrip_ua = $&itrip_ua"

* Find the highest unselected group node over the last 30 ns
tran 0.1n 60n
let group = floor(address/16)
let unselected_mv = 0
foreach g 0 1 2 3 4 5 6 7
  meas tran peak max v(xdut.grp$g) from=30n to=60n
  meas tran trough min v(xdut.grp$g) from=30n to=60n
  let level = 1e3*max(abs(peak), abs(trough))*($g ne group)
  let unselected_mv = max(unselected_mv, level)
end
echo "unselected_mv = $&unselected_mv"
.endc
.end

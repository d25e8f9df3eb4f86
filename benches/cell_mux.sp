* mux replica switch against the selected switch at the trip current

.param address=0
.param rload=2.4k
.csparam rload={rload}

* Feed the supply
vdd vdd 0 {vdd}

* Hold en high and the address bits through a driver's resistance
ven en_in 0 {vdd}
ren en_in en 1k
va0 a0_in 0 {vdd*(address - 2*floor(address/2))}
va1 a1_in 0 {vdd*(floor(address/2) - 2*floor(address/4))}
va2 a2_in 0 {vdd*(floor(address/4) - 2*floor(address/8))}
va3 a3_in 0 {vdd*(floor(address/8) - 2*floor(address/16))}
ra0 a0_in a0 1k
ra1 a1_in a1 1k
ra2 a2_in a2 1k
ra3 a3_in a3 1k

* Hold bl and sref at the 0.2 V read level, as the clamps do
vbl bl 0 0.2
vsref sref 0 0.2

* Load every fuse pin and rtop with 2.4 kOhm
* rtop sees a plain resistor in place of ref_res, so that the reference resistor's own
* mismatch stays out of the figure.
rf0 fuse0 0 {rload}
rf1 fuse1 0 {rload}
rf2 fuse2 0 {rload}
rf3 fuse3 0 {rload}
rf4 fuse4 0 {rload}
rf5 fuse5 0 {rload}
rf6 fuse6 0 {rload}
rf7 fuse7 0 {rload}
rf8 fuse8 0 {rload}
rf9 fuse9 0 {rload}
rf10 fuse10 0 {rload}
rf11 fuse11 0 {rload}
rf12 fuse12 0 {rload}
rf13 fuse13 0 {rload}
rf14 fuse14 0 {rload}
rf15 fuse15 0 {rload}
rref rtop 0 {rload}

* Place the mux
xdut vdd 0 en a0 a1 a2 a3 bl sref rtop fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7
+ fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15 mux

.control
set num_threads=1
save i(vbl) i(vsref)
op

* Take each leg's resistance from its current
* The off switches on bl and the dummies on sref leak into the two currents alike.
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
.endc
.end

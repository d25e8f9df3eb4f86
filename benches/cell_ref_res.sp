* reference resistor at the read current

* supplies
vdd vdd 0 {vdd}

* sref held at the 0.2 V read level by the replica clamp
vsref sref 0 0.2

* replica switch of the mux, its gate driven high through a gate driver's resistance
vgate gate_in 0 {vdd}
rgate gate_in gate 1k
xswitch sref gate rtop 0 sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

xdut rtop 0 ref_res

.control
set num_threads=1
save v(rtop) i(vsref)
op
let r_kohm = -v(rtop)/i(vsref)/1000
let rtop_v = v(rtop)
echo "r_kohm = $&r_kohm"
echo "rtop_v = $&rtop_v"
.endc
.end

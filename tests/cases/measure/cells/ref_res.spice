* Reference resistor stand-in

.subckt ref_res rtop vss
rref rtop vss 2.4k
.ends ref_res

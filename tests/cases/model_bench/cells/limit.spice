* Read current limit stand-in, off as below its limit

.subckt limit vdd vss nbias dfuse vg
rvg vg vss 1g
.ends limit

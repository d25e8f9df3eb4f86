* Mirror stand-in

* The fuse side copies its diode current at 0.2575 and the reference side at 0.25.
.subckt mirror vdd vss en ibias dfuse dref ofuse oref
rdfuse vdd dfuse 10k
rdref vdd dref 10k
bofuse vdd ofuse i = 0.2575*v(vdd,dfuse)/10k
boref vdd oref i = 0.25*v(vdd,dref)/10k
.ends mirror

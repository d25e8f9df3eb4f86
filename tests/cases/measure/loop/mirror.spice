* Mirror stand-in

.subckt mirror vdd vss en ibias dfuse dref ofuse oref
rdfuse vdd dfuse 10k
rdref vdd dref 10k
rofuse ofuse vss 10k
roref oref vss 10k
.ends mirror

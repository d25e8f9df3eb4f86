* Mirror stand-in

* The diodes sit 0.8 V below vdd. The fuse side puts out 0.25*(in + 3 uA)
* and the reference side 0.26*(in + 2 uA).
* The outputs have 50 and 60 fF to vss and 4 fF between them, and no conductance.
.subckt mirror vdd vss en ibias dfuse dref ofuse oref
vdiodefuse vdd dfuse 0.8
vdioderef vdd dref 0.8
bofuse vdd ofuse i = 0.25*(i(vdiodefuse) + 3u)
boref vdd oref i = 0.26*(i(vdioderef) + 2u)
cofuse ofuse vss 50f
coref oref vss 60f
ccross ofuse oref 4f
.ends mirror

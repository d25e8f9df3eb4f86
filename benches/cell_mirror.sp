* mirror ratio match at the trip current
.include $ROOT/benches/rig.spice

.param itrip=95u
.param vlatch=0.5

* Feed the supplies and sink the bias
vdd vdd 0 {vdd}
vio vio 0 {vdd}
xbias ibias vio 0 bias_sink

* Stand in for the OTA input diode on ibias, 4 units of 2/1
xbiasdiode1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasdiode2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasdiode3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasdiode4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold en high through a driver's resistance
ven en_in 0 {vdd}
ren en_in en 1k

* Draw the trip current out of both diodes
idfuse dfuse 0 {itrip}
idref dref 0 {itrip}

* Hold the latch inputs at their decision level
vofuse ofuse 0 {vlatch}
voref oref 0 {vlatch}

* Place the mirror
xdut vdd 0 en ibias dfuse dref ofuse oref mirror

.control
set num_threads=1
save i(vofuse) i(voref) v(dfuse) v(dref)
* Measure the ratio error
op
let ratio_error = 100*(i(vofuse)/i(voref) - 1)
let ofuse_ua = 1e6*i(vofuse)
let dfuse_v = v(dfuse)
echo "ratio_error_pct = $&ratio_error"
echo "ofuse_ua = $&ofuse_ua"
echo "dfuse_v = $&dfuse_v"
.endc
.end

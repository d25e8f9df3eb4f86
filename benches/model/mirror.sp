* mirror ratios and keep-alive currents for the trip model
.include $ROOT/benches/rig.spice

.param vlatch=0.5

* Draw the input current from both diodes, 1 uA a volt of ctl
* The outputs sit at the latch inputs' decision level.
.subckt mirror_fixture vdd vss en ibias ctl
gfuse dfuse vss ctl vss 1u
gref dref vss ctl vss 1u
vofuse ofuse vss dc {vlatch} ac 0
voref oref vss dc {vlatch} ac 0
xmirror vdd vss en ibias dfuse dref ofuse oref mirror
.ends mirror_fixture

* supplies and bias
vdd vdd 0 {vdd}
vio vio 0 {vdd}
xbias ibias vio 0 bias_sink
xvref vref 0 vref_source
ven en_in 0 {vdd}
ren en_in en 1k
vsense sense_in 0 {vdd}
rsense sense_in sense 1k
vctl ctl 0 90

* OTA for the ibias diode, its feedback input held at the read reference
xota vdd 0 en sense ibias vref vref vgota nbias ota
cvgota vgota 0 100f

* fixtures
* instances

.control
set num_threads=1
* measures
.endc
.end

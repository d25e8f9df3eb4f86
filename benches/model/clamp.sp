* clamp pair offset and bleed currents for the trip model
.include $ROOT/benches/rig.spice

.param itrip_ua=80
.param vdrain=1.0

* Regulate bl at 0.2 V with an ideal amplifier
* The amplifier stands in for the OTA only here, so the offset is the clamp pair's own.
* Both legs carry the same current from ctl (1 uA a volt).
.subckt clamp_fixture vdd vss en sense nbias ctl
eamp vgo vss vread bl 1000
vread vread vss 0.2
ramp vgo vg 10k
vdfuse dfuse vss {vdrain}
vdref dref vss {vdrain}
gfuse bl vss ctl vss 1u
gref sref vss ctl vss 1u
xclamp vdd vss en sense nbias vg dfuse bl dref sref clamp_pair
.ends clamp_fixture

* Hold both legs at 0.2 V with the clamps off, so only the bleeds conduct
.subckt bleed_fixture vdd vss en sense nbias
vbl bl vss 0.2
vsref sref vss 0.2
vdfuse dfuse vss {vdrain}
vdref dref vss {vdrain}
xclamp vdd vss en sense nbias vss dfuse bl dref sref clamp_pair
.ends bleed_fixture

* supplies and bias
vdd vdd 0 {vdd}
vio vio 0 {vdd}
xbias ibias vio 0 bias_sink
xvref vref 0 vref_source
ven en_in 0 {vdd}
ren en_in en 1k
vsense sense_in 0 {vdd}
rsense sense_in sense 1k
vctl ctl 0 {itrip_ua}

* OTA for nbias, its feedback input held at the read reference
xota vdd 0 en sense ibias vref vref vgota nbias ota
cvgota vgota 0 100f

* fixtures
* instances

.control
set num_threads=1
op
* measures
.endc
.end

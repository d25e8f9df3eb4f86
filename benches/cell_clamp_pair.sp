* clamp pair offset at the trip current
.include $ROOT/benches/rig.spice

.param itrip=90u
.param vdrain=1.2

* supplies
vdd vdd 0 {vdd}

* en and sense held high through a gate driver's resistance
ven en_in 0 {vdd}
ren en_in en 1k
vsense sense_in 0 {vdd}
rsense sense_in sense 1k

* nbias diode of the OTA
xnbias nbias vdd 0 nbias_diode

* OTA holding bl at the 0.2 V read reference through its output resistance
eota vgo 0 vref bl 1000
vref vref 0 0.2
rota vgo vg 10k

* mirror diodes held at their operating level
vdfuse dfuse 0 {vdrain}
vdref dref 0 {vdrain}

* fuse and reference legs at the same current
ifuse bl 0 {itrip}
iref sref 0 {itrip}

xdut vdd 0 en sense nbias vg dfuse bl dref sref clamp_pair

.control
set num_threads=1
save v(bl) v(sref) v(vg)
op
let offset_mv = 1000*(v(bl) - v(sref))
let vg_v = v(vg)
echo "offset_mv = $&offset_mv"
echo "vg_v = $&vg_v"
.endc
.end

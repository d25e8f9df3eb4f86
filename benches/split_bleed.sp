* bleed mismatch against the trip current
.include $ROOT/benches/rig.spice

* supplies
vdd vdd 0 {vdd}

* en and sense high through a gate driver's resistance
ven en_in 0 {vdd}
ren en_in en 1k
vsense sense_in 0 {vdd}
rsense sense_in sense 1k

* nbias diode of the OTA
xnbias nbias vdd 0 nbias_diode

* clamps off, both legs held at the 0.2 V read level
vvg vg 0 0
vdfuse dfuse 0 1.2
vdref dref 0 1.2
vbl bl 0 0.2
vsref sref 0 0.2

xdut vdd 0 en sense nbias vg dfuse bl dref sref clamp_pair

.control
set num_threads=1
save i(vbl) i(vsref)
op

* Refer the difference to the reference leg's current at the trip point,
* 0.2 V across 2.4 kOhm and its switch.
let itrip = 0.2/2500
let bleed_ua = -1e6*i(vbl)
let bleed_error_pct = 100*(i(vsref) - i(vbl))/itrip
echo "bleed_ua = $&bleed_ua"
echo "bleed_error_pct = $&bleed_error_pct"
.endc
.end

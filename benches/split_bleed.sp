* bleed mismatch against the trip current

* supplies
vdd vdd 0 {vdd}

* en and sense high through a gate driver's resistance
ven en_in 0 {vdd}
ren en_in en 1k
vsense sense_in 0 {vdd}
rsense sense_in sense 1k

* nbias diode of the OTA, 5 units of 2/1 at 10 uA
ibias vdd nbias 10u
xnb1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb3 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb4 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb5 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* clamp loop at the trip current for the trip model
.include $ROOT/benches/rig.spice

.param itrip_ua=80
.param vlatch=0.5

* supplies and bias
vdd vdd 0 {vdd}
vio vio 0 {vdd}
xbias ibias vio 0 bias_sink
xvref vref 0 vref_source
ven en_in 0 {vdd}
ren en_in en 1k
vsense sense_in 0 {vdd}
rsense sense_in sense 1k

* Draw the same current from both legs
ifuse bl 0 {itrip_ua*1u}
iref sref 0 {itrip_ua*1u}

* Hold the latch inputs at their decision level
vofuse ofuse 0 {vlatch}
voref oref 0 {vlatch}

* clamp loop and mirror
xota vdd 0 en sense ibias vref bl vg nbias ota
xclamp vdd 0 en sense nbias vg dfuse bl dref sref clamp_pair
xmirror vdd 0 en ibias dfuse dref ofuse oref mirror
cw_bl bl 0 40f
cw_sref sref 0 40f
cw_vg vg 0 25f

.control
set num_threads=1
op
print v(bl) v(sref) v(vg) v(dfuse) v(dref) v(nbias)
.endc
.end

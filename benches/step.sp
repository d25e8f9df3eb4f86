* sense step of the clamp loop
.include $ROOT/benches/rig.spice

.param rfuse=1000

* supplies and bias
vdd vdd 0 {vdd}
vio vio 0 {vdd}
xbias ibias vio 0 bias_sink
xvref vref 0 vref_source

* en at 10 ns, sense at 300 ns, no strobe
xread en sense strobe vio 0 first_read ten=10n twake=290n tsettle=1
xaddr a0 a1 a2 a3 vio 0 address_zero

* clamp loop and its next stages
xloop vdd 0 en sense ibias vref bl bl vg nbias dfuse dref sref clamp_loop
xmux vdd 0 en a0 a1 a2 a3 bl sref rtop
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15 mux
xref rtop 0 ref_res
xmirror vdd 0 en ibias dfuse dref ofuse oref mirror
xlatch vdd 0 en strobe ofuse oref q qb latch
cw_bl bl 0 40f
cw_vg vg 0 25f
cw_dfuse dfuse 0 20f
cw_dref dref 0 20f

* fuses
vfuse fuse0 fuse0_r 0
rf0 fuse0_r 0 {rfuse}
rf1 fuse1 0 5k
rf2 fuse2 0 5k
rf3 fuse3 0 5k
rf4 fuse4 0 5k
rf5 fuse5 0 5k
rf6 fuse6 0 5k
rf7 fuse7 0 5k
rf8 fuse8 0 5k
rf9 fuse9 0 5k
rf10 fuse10 0 5k
rf11 fuse11 0 5k
rf12 fuse12 0 5k
rf13 fuse13 0 5k
rf14 fuse14 0 5k
rf15 fuse15 0 5k

.control
set num_threads=1
save v(bl) v(vg) v(sense) i(vfuse)
tran 0.1n 900n

* overshoot, park level, slew and settling after sense rises
let ifuse = i(vfuse)
meas tran tsense when v(sense)=0.81 rise=1
meas tran bl_max_v max v(bl) from=300n to=900n
meas tran vg_park_v find v(vg) at=299n
meas tran vg_final_v avg v(vg) from=850n to=900n
meas tran ifinal avg ifuse from=850n to=900n
let dvg = deriv(v(vg))
meas tran slew max dvg from=300n to=500n
let err = abs(ifuse - ifinal)/abs(ifinal)
meas tran tsettled when err=0.01 cross=last
let settle_ns = (tsettled - tsense)*1e9
let slew_v_per_us = slew*1e-6
echo "bl_max_v = $&bl_max_v"
echo "vg_park_v = $&vg_park_v"
echo "vg_final_v = $&vg_final_v"
echo "slew_v_per_us = $&slew_v_per_us"
echo "settle_ns = $&settle_ns"
.endc
.end

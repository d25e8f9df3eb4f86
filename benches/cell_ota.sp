* OTA open-loop gain at the read operating point
.include $ROOT/benches/rig.spice

* Supplies
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* Drive en and sense high through kit inverters
xen vio en vio 0 drive
xsense vio sense vio 0 drive

* Sink ibias and feed vref as the read path does
xbias ibias vio 0 bias_sink
xvref vref 0 vref_source

* Load vg with the clamp pair, drains at the mirror diode level, fuse behind 100 Ohm of switch
.param vdrain=1.2
.param rfuse=1000
vdfuse dfuse 0 {vdrain}
vdref dref 0 {vdrain}
rfuse blc 0 {rfuse + 100}
rref sref 0 2.5k
xclamp vdd 0 en sense nbias vg dfuse blc dref sref clamp_pair

* Close the loop at DC through a large inductor and drive bl for AC
lbreak blc bl 1k
cinject bl inject 1k
vinject inject 0 dc 0 ac 1

xdut vdd 0 en sense ibias vref bl vg nbias ota

.control
set num_threads=1
save bl vg
op
let bl_offset = 1000*(v(bl) - 0.2)
let vg_op = v(vg)
echo "bl_offset_mv = $&bl_offset"
echo "vg_v = $&vg_op"
ac dec 10 1 1g
let gain_db = vdb(vg)[0]
echo "gain_db = $&gain_db"
meas ac unity_hz when vdb(vg)=0
.endc
.end

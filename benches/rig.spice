* bench rig for the fuse read path

* Drive one digital input through two kit inverters on the bench supply vio.
.subckt drive in out vio vss
xinv1 in vss vss vio vio mid sky130_fd_sc_hd__inv_1
xinv2 mid vss vss vio vio out sky130_fd_sc_hd__inv_1
.ends drive

* Sink the bias current through a kit NMOS mirror.
* The reference current comes from the bench supply, so the macro's own vdd
* current includes only what its ibias diode passes.
.subckt bias_sink ibias vio vss
iref vio ndiode 10u
xdiode ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout ibias ndiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias_sink

* Read reference through its source impedance
.subckt vref_source vref vss
vsrc src vss 0.2
rsrc src vref 1k
.ends vref_source

* First-bit timing of the sequencer at 100 MHz
* en rises at ten, sense twake later, strobe tsettle after sense; strobe and sense
* fall together 20 ns after the strobe, and en falls at toff. The first bit after en
* settles 90 ns, where later bits settle 60 ns.
.subckt first_read en sense strobe vio vss ten=20n twake=30n tsettle=90n toff=1
ven en_in vss pwl(0 0 {ten} 0 {ten+0.2n} {vdd} {toff} {vdd} {toff+0.2n} 0)
vsense sense_in vss pwl(0 0 {ten+twake} 0 {ten+twake+0.2n} {vdd}
+ {ten+twake+tsettle+20n} {vdd} {ten+twake+tsettle+20.2n} 0)
vstrobe strobe_in vss pwl(0 0 {ten+twake+tsettle} 0 {ten+twake+tsettle+0.2n} {vdd}
+ {ten+twake+tsettle+20n} {vdd} {ten+twake+tsettle+20.2n} 0)
xen en_in en vio vss drive
xsense sense_in sense vio vss drive
xstrobe strobe_in strobe vio vss drive
.ends first_read

* Address held at a0..a3 = 0
.subckt address_zero a0 a1 a2 a3 vio vss
xa0 vss a0 vio vss drive
xa1 vss a1 vio vss drive
xa2 vss a2 vio vss drive
xa3 vss a3 vio vss drive
.ends address_zero

* Output loads, one kit inverter input each
.subckt output_load q qb vio vss
xq q vss vss vio vio q_out sky130_fd_sc_hd__inv_1
xqb qb vss vss vio vio qb_out sky130_fd_sc_hd__inv_1
.ends output_load

* nbias diode of the OTA, 5 units of 2/1 fed 10 uA from vdd
.subckt nbias_diode nbias vdd vss
ibias vdd nbias 10u
xnb1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb5 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends nbias_diode

* Bank address held at a0..a6 = address
.subckt address_bank a0 a1 a2 a3 a4 a5 a6 vio vss address=0
va0 in0 vss {vdd*(floor(address/1) - 2*floor(address/2))}
va1 in1 vss {vdd*(floor(address/2) - 2*floor(address/4))}
va2 in2 vss {vdd*(floor(address/4) - 2*floor(address/8))}
va3 in3 vss {vdd*(floor(address/8) - 2*floor(address/16))}
va4 in4 vss {vdd*(floor(address/16) - 2*floor(address/32))}
va5 in5 vss {vdd*(floor(address/32) - 2*floor(address/64))}
va6 in6 vss {vdd*(floor(address/64) - 2*floor(address/128))}
xa0 in0 a0 vio vss drive
xa1 in1 a1 vio vss drive
xa2 in2 a2 vio vss drive
xa3 in3 a3 vio vss drive
xa4 in4 a4 vio vss drive
xa5 in5 a5 vio vss drive
xa6 in6 a6 vio vss drive
.ends address_bank

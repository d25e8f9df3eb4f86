Clamp loop gain, broken at the OTA feedback input

.param rfuse=1000

* Supplies
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}

* Drive en and sense high through kit inverters
Vcontrol ctl 0 {vdd}
XE1 ctl 0 0 vdig vdig enx sky130_fd_sc_hd__inv_1
XE2 enx 0 0 vdig vdig en sky130_fd_sc_hd__inv_1
XS1 ctl 0 0 vdig vdig sensex sky130_fd_sc_hd__inv_1
XS2 sensex 0 0 vdig vdig sense sky130_fd_sc_hd__inv_1

* Sink 10 uA from ibias through a kit mirror
Ibench vdd bd 10u
XMB1 bd bd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 ibias bd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Reference
Vreference vrefsrc 0 0.2
Rreference vrefsrc vref 1k

* Clamp loop, opened between bl and the OTA input
XA vdd 0 en sense ibias vref fb vg nbias ota
XC vdd 0 en sense nbias vg dfuse bl dref sref clamp_pair
XI vdd 0 nbias dfuse vg limit
Lbreak bl fb 1k
Cinject fb inj 1k

* Solve with KLU
* With 1 kH and 1 kF in the matrix, the default sparse solver lost the schematic loop's
* gain above 500 kHz at ss, -40 C with a 50 kOhm fuse under signoff's HSPICE
* compatibility mode. Both loop decks solve the same way.
.options klu
Vinject inj 0 dc 0 ac 1

* Fuse select at address 0
XM vdd 0 en 0 0 0 0 bl sref rtop f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 mux
Rfuse0 f0 0 {rfuse}
Rfuse1 f1 0 10k
Rfuse2 f2 0 10k
Rfuse3 f3 0 10k
Rfuse4 f4 0 10k
Rfuse5 f5 0 10k
Rfuse6 f6 0 10k
Rfuse7 f7 0 10k
Rfuse8 f8 0 10k
Rfuse9 f9 0 10k
Rfuse10 f10 0 10k
Rfuse11 f11 0 10k
Rfuse12 f12 0 10k
Rfuse13 f13 0 10k
Rfuse14 f14 0 10k
Rfuse15 f15 0 10k
XR rtop 0 ref_res

* Mirror and latch with strobe low
XMI vdd 0 en ibias dfuse dref ofuse oref mirror
XL vdd 0 en 0 ofuse oref q qb latch

* Estimated wire loads
Cbl bl 0 50f
Cvg vg 0 50f
Cdfuse dfuse 0 50f
Cdref dref 0 50f

.control
set num_threads=1
save bl fb vg
ac dec 40 10 10g

* Find unity loop gain and the phase there
let gain = -v(bl)/v(fb)
let gain_db = db(gain)
let gain_phase = 180/pi*cph(gain)

* Write gain and phase into the run folder, for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata loop_bode.txt gain_db gain_phase
let crossing = -1
meas ac crossing when gain_db=0 fall=1
if crossing > 0
  meas ac phase_at find gain_phase at=crossing
  let pm = 180 + phase_at
  echo "pm_deg = $&pm"
end
.endc

.end

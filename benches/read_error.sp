* read_error of the sequencer after a starved read and a normal read
.include $ROOT/benches/rig.spice
.include $ROOT/benches/culfuse_wired.spice

* Sink the bias current with its reference stepped
* The reference is zero through the first read, so neither the OTA nor the keep-alive
* sinks are biased. vg stays below 0.6 V, neither leg conducts, both latch inputs stay
* at vss and q and qb are both low at every capture. The reference reaches 10 uA while
* the path is powered down after that read.
.subckt bias_sink_stepped ibias vio vss
iref vio ndiode pwl(0 0 1.70u 0 1.71u 10u)
xdiode ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout ibias ndiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias_sink_stepped

* supplies and bias
vdd vdd 0 {vdd}
vio vio 0 {vdd}
xbias ibias vio 0 bias_sink_stepped
xvref vref 0 vref_source

* clock, reset and start
* The starved read starts at 52 ns and is done at 1.675 us. Reset is pulsed at 1.72 us,
* and the second start comes 60 ns after its release, past the two release flops.
vclk clk 0 pulse(0 {vdd} 4.9n 0.2n 0.2n 4.8n 10n)
vrst rst_n 0 pwl(0 0 22n 0 22.2n {vdd} 1.72u {vdd} 1.7202u 0 1.74u 0 1.7402u {vdd})
vstart start 0 pwl(0 0 52n 0 52.2n {vdd} 72n {vdd} 72.2n 0
+ 1.80u 0 1.8002u {vdd} 1.82u {vdd} 1.8202u 0)

* sequencer in Icarus
* Bridges and d_cosim default to 1 ns of delay, so each is set explicitly.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)
.model sequencer d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/culfuse_seq_cosim.vvp"]
abridge_in [clk rst_n start q qb] [clk_d rst_n_d start_d q_d qb_d] to_logic
asequencer [clk_d rst_n_d start_d q_d qb_d]
+ [en_d sense_d strobe_d a0_d a1_d a2_d a3_d
+ shadow0_d shadow1_d shadow2_d shadow3_d shadow4_d shadow5_d shadow6_d shadow7_d
+ shadow8_d shadow9_d shadow10_d shadow11_d shadow12_d shadow13_d shadow14_d shadow15_d
+ busy_d done_d read_error_d] sequencer
abridge_out [en_d sense_d strobe_d a0_d a1_d a2_d a3_d]
+ [en_b sense_b strobe_b a0_b a1_b a2_b a3_b] to_analog
abridge_shadow [shadow0_d shadow1_d shadow2_d shadow3_d shadow4_d shadow5_d shadow6_d shadow7_d
+ shadow8_d shadow9_d shadow10_d shadow11_d shadow12_d shadow13_d shadow14_d shadow15_d done_d read_error_d]
+ [shadow0 shadow1 shadow2 shadow3 shadow4 shadow5 shadow6 shadow7
+ shadow8 shadow9 shadow10 shadow11 shadow12 shadow13 shadow14 shadow15 done read_error] to_analog

* macro inputs through kit inverters
xen en_b en vio 0 drive
xsense sense_b sense vio 0 drive
xstrobe strobe_b strobe vio 0 drive
xa0 a0_b a0 vio 0 drive
xa1 a1_b a1 vio 0 drive
xa2 a2_b a2 vio 0 drive
xa3 a3_b a3 vio 0 drive
xload q qb vio 0 output_load

* fuse pattern of the readout bench
rf0 fuse0 0 1g
rf1 fuse1 0 200
rf2 fuse2 0 50k
rf3 fuse3 0 1k
rf4 fuse4 0 5k
rf5 fuse5 0 200
rf6 fuse6 0 10meg
rf7 fuse7 0 5k
rf8 fuse8 0 1k
rf9 fuse9 0 1m
rf10 fuse10 0 1g
rf11 fuse11 0 1m
rf12 fuse12 0 50k
rf13 fuse13 0 50k
rf14 fuse14 0 200
rf15 fuse15 0 1k

xdut vdd 0 en sense strobe a0 a1 a2 a3 ibias vref q qb
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15 culfuse_wired

.control
set num_threads=1
save v(vdd) v(done) v(read_error) v(q) v(qb) v(shadow0) v(shadow1) v(shadow2) v(shadow3) v(shadow4)
+ v(shadow5) v(shadow6) v(shadow7) v(shadow8) v(shadow9) v(shadow10) v(shadow11) v(shadow12)
+ v(shadow13) v(shadow14) v(shadow15)
tran 0.25n 3.5u
let half = 0.5*v(vdd)[0]

* starved read, before the reset
meas tran done_starved find v(done) at=1.71u
meas tran flag_starved find v(read_error) at=1.71u
meas tran q_peak_starved max v(q) from=50n to=1.71u
meas tran qb_peak_starved max v(qb) from=50n to=1.71u
echo "starved read: q peaks at $&q_peak_starved V and qb at $&qb_peak_starved V"
let read_error_starved = flag_starved gt half
if done_starved lt half
  echo "read_error: the starved read never finished"
  let read_error_starved = 0
end

* normal read, against the fuses
compose expected values 1 0 1 0 1 0 1 1 0 0 1 0 1 1 0 0
meas tran done_normal find v(done) at=3.49u
meas tran flag_normal find v(read_error) at=3.49u
let bit_errors_normal = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran shadow_end find v(shadow$k) at=3.49u
  let bit = shadow_end gt half
  let want = expected[$k]
  echo "bit $k reads $&bit expected $&want"
  if bit ne want
    let bit_errors_normal = bit_errors_normal + 1
  end
end
let read_error_normal = flag_normal gt half

* A read that never finished counts every bit as wrong and the flag as raised.
if done_normal lt half
  echo "read_error: the normal read never finished"
  let bit_errors_normal = 16
  let read_error_normal = 1
end
echo "read_error_starved = $&read_error_starved"
echo "read_error_normal = $&read_error_normal"
echo "bit_errors_normal = $&bit_errors_normal"
.endc
.end

* 16-bit readout with the sequencer in co-simulation
.include $ROOT/benches/rig.spice
.include $ROOT/benches/culfuse_wired.spice

* supplies and bias
vdd vdd 0 {vdd}
vio vio 0 {vdd}
xbias ibias vio 0 bias_sink
xvref vref 0 vref_source

* clock, reset and start
* Reset is asserted at 823 ns, in the middle of bit 7, and a second read starts at 872 ns.
vclk clk 0 pulse(0 {vdd} 4.9n 0.2n 0.2n 4.8n 10n)
vrst rst_n 0 pwl(0 0 22n 0 22.2n {vdd} 823n {vdd} 823.2n 0 843n 0 843.2n {vdd})
vstart start 0 pwl(0 0 52n 0 52.2n {vdd} 72n {vdd} 72.2n 0
+ 872n 0 872.2n {vdd} 892n {vdd} 892.2n 0)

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

* fuse pattern
* An open fuse comes first, where a bias or park that is not ready shows.
* 200 Ohm comes before 50 kOhm, and 1 kOhm before 5 kOhm. An unprogrammed 100 Ohm fuse
* runs in the current limit at ff, -40 C, and a blown 10 MOhm fuse follows it.
* A short drives the limit hardest, and an open fuse and a 50 kOhm fuse each follow one.
rf0 fuse0 0 1g
rf1 fuse1 0 200
rf2 fuse2 0 50k
rf3 fuse3 0 1k
rf4 fuse4 0 5k
rf5 fuse5 0 100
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

* The truncation error tolerance is 0.5 in place of 7, so that the solver's steps resolve a
* switch gate that falls in about 0.07 ns and the kick that it leaves on a fuse pin.
.options trtol=0.5

xdut vdd 0 en sense strobe a0 a1 a2 a3 ibias vref q qb
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15 culfuse_wired

.control
set num_threads=1
save v(vdd) v(done) v(read_error) v(shadow0) v(shadow1) v(shadow2) v(shadow3) v(shadow4) v(shadow5) v(shadow6) v(shadow7)
+ v(shadow8) v(shadow9) v(shadow10) v(shadow11) v(shadow12) v(shadow13) v(shadow14) v(shadow15)
+ v(fuse0) v(fuse1) v(fuse2) v(fuse3) v(fuse4) v(fuse5) v(fuse6) v(fuse7)
+ v(fuse8) v(fuse9) v(fuse10) v(fuse11) v(fuse12) v(fuse13) v(fuse14) v(fuse15)
tran 0.25n 2.8u

* A transient that stopped short gives no figure.
let tlast = time[length(time) - 1]
if tlast lt 2.799e-6
  echo "readout: the transient stopped at $&tlast s"
  quit
end

let half = 0.5*v(vdd)[0]

* compare the final shadow word with the fuses
compose expected values 1 0 1 0 1 0 1 1 0 0 1 0 1 1 0 0
compose ohms values 1e9 200 50e3 1e3 5e3 100 10e6 5e3 1e3 1e-3 1e9 1e-3 50e3 50e3 200 1e3
meas tran done_end find v(done) at=2.79u
* The fuse voltage is the largest of either sign over the whole run, power-down included.
let bit_errors = 0
let fuse_v_max = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran shadow_end find v(shadow$k) at=2.79u
  meas tran fuse_peak max v(fuse$k)
  meas tran fuse_dip min v(fuse$k)
  let bit = shadow_end gt half
  let want = expected[$k]
  let rk = ohms[$k]
  echo "bit $k fuse $&rk ohm reads $&bit expected $&want, pin from $&fuse_dip to $&fuse_peak V"
  if bit ne want
    let bit_errors = bit_errors + 1
  end
  if fuse_peak gt fuse_v_max
    let fuse_v_max = fuse_peak
  end
  if -fuse_dip gt fuse_v_max
    let fuse_v_max = -fuse_dip
  end
end

* A read that never finished counts every bit as wrong.
if done_end lt half
  echo "readout: done never rose"
  let bit_errors = 16
end
echo "bit_errors = $&bit_errors"
echo "fuse_v_max = $&fuse_v_max"

* read the error flag like a shadow bit
meas tran read_error_level find v(read_error) at=2.79u
let read_error_end = read_error_level gt half
echo "read_error_end = $&read_error_end"
.endc
.end

* bank read with the sequencer in co-simulation
.include $ROOT/benches/rig.spice
.include $ROOT/benches/culfuse64_wired.spice

.param whole=0
.csparam whole={whole}

* After the first 16 reads the bench resets the sequencer, which powers the path down at
* once. The whole read powers down at its end and is not reset.
.param treset={whole ? 20u : 1.77u}

* supplies and bias
vdd vdd 0 {vdd}
vio vio 0 {vdd}
xbias ibias vio 0 bias_sink
xvref vref 0 vref_source

* clock, reset and start
vclk clk 0 pulse(0 {vdd} 4.9n 0.2n 0.2n 4.8n 10n)
vrst rst_n 0 pwl(0 0 22n 0 22.2n {vdd} {treset} {vdd} {treset+0.2n} 0)
vstart start 0 pwl(0 0 52n 0 52.2n {vdd} 72n {vdd} 72.2n 0)

* sequencer in Icarus
* Bridges and d_cosim default to 1 ns of delay, so each is set explicitly.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)
.model sequencer d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/culfuse64_seq_cosim.vvp"]
abridge_in [clk rst_n start q qb] [clk_d rst_n_d start_d q_d qb_d] to_logic
asequencer [clk_d rst_n_d start_d q_d qb_d]
+ [en_d sense_d strobe_d a0_d a1_d a2_d a3_d a4_d a5_d a6_d
+ shadow0_d shadow1_d shadow2_d shadow3_d shadow4_d shadow5_d shadow6_d shadow7_d shadow8_d shadow9_d shadow10_d shadow11_d shadow12_d shadow13_d shadow14_d shadow15_d
+ shadow16_d shadow17_d shadow18_d shadow19_d shadow20_d shadow21_d shadow22_d shadow23_d shadow24_d shadow25_d shadow26_d shadow27_d shadow28_d shadow29_d shadow30_d shadow31_d
+ shadow32_d shadow33_d shadow34_d shadow35_d shadow36_d shadow37_d shadow38_d shadow39_d shadow40_d shadow41_d shadow42_d shadow43_d shadow44_d shadow45_d shadow46_d shadow47_d
+ shadow48_d shadow49_d shadow50_d shadow51_d shadow52_d shadow53_d shadow54_d shadow55_d shadow56_d shadow57_d shadow58_d shadow59_d shadow60_d shadow61_d shadow62_d shadow63_d
+ mismatch_d index0_d index1_d index2_d index3_d index4_d index5_d busy_d done_d read_error_d] sequencer
abridge_out [en_d sense_d strobe_d a0_d a1_d a2_d a3_d a4_d a5_d a6_d]
+ [en_b sense_b strobe_b a0_b a1_b a2_b a3_b a4_b a5_b a6_b] to_analog
abridge_flags [
+ shadow0_d shadow1_d shadow2_d shadow3_d shadow4_d shadow5_d shadow6_d shadow7_d shadow8_d shadow9_d shadow10_d shadow11_d shadow12_d shadow13_d shadow14_d shadow15_d
+ shadow16_d shadow17_d shadow18_d shadow19_d shadow20_d shadow21_d shadow22_d shadow23_d shadow24_d shadow25_d shadow26_d shadow27_d shadow28_d shadow29_d shadow30_d shadow31_d
+ shadow32_d shadow33_d shadow34_d shadow35_d shadow36_d shadow37_d shadow38_d shadow39_d shadow40_d shadow41_d shadow42_d shadow43_d shadow44_d shadow45_d shadow46_d shadow47_d
+ shadow48_d shadow49_d shadow50_d shadow51_d shadow52_d shadow53_d shadow54_d shadow55_d shadow56_d shadow57_d shadow58_d shadow59_d shadow60_d shadow61_d shadow62_d shadow63_d
+ mismatch_d index0_d index1_d index2_d index3_d index4_d index5_d done_d read_error_d]
+ [
+ shadow0 shadow1 shadow2 shadow3 shadow4 shadow5 shadow6 shadow7 shadow8 shadow9 shadow10 shadow11 shadow12 shadow13 shadow14 shadow15
+ shadow16 shadow17 shadow18 shadow19 shadow20 shadow21 shadow22 shadow23 shadow24 shadow25 shadow26 shadow27 shadow28 shadow29 shadow30 shadow31
+ shadow32 shadow33 shadow34 shadow35 shadow36 shadow37 shadow38 shadow39 shadow40 shadow41 shadow42 shadow43 shadow44 shadow45 shadow46 shadow47
+ shadow48 shadow49 shadow50 shadow51 shadow52 shadow53 shadow54 shadow55 shadow56 shadow57 shadow58 shadow59 shadow60 shadow61 shadow62 shadow63
+ mismatch index0 index1 index2 index3 index4 index5 done read_error] to_analog

* macro inputs through kit inverters
xen en_b en vio 0 drive
xsense sense_b sense vio 0 drive
xstrobe strobe_b strobe vio 0 drive
xa0 a0_b a0 vio 0 drive
xa1 a1_b a1 vio 0 drive
xa2 a2_b a2 vio 0 drive
xa3 a3_b a3 vio 0 drive
xa4 a4_b a4 vio 0 drive
xa5 a5_b a5 vio 0 drive
xa6 a6_b a6 vio 0 drive
xload q qb vio 0 output_load

* fuses
.include $ROOT/benches/bank/pattern.spice

* The truncation error tolerance is 0.5 in place of 7, so that the solver's steps resolve a
* switch gate that falls in about 0.07 ns and the kick that it leaves on a fuse pin.
.options trtol=0.5

xdut vdd 0 en sense strobe a0 a1 a2 a3 a4 a5 a6 ibias vref q qb
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15
+ fuse16 fuse17 fuse18 fuse19 fuse20 fuse21 fuse22 fuse23 fuse24 fuse25 fuse26 fuse27 fuse28 fuse29 fuse30 fuse31
+ fuse32 fuse33 fuse34 fuse35 fuse36 fuse37 fuse38 fuse39 fuse40 fuse41 fuse42 fuse43 fuse44 fuse45 fuse46 fuse47
+ fuse48 fuse49 fuse50 fuse51 fuse52 fuse53 fuse54 fuse55 fuse56 fuse57 fuse58 fuse59 fuse60 fuse61 fuse62 fuse63
+ fuse64 fuse65 fuse66 fuse67 fuse68 fuse69 fuse70 fuse71 fuse72 fuse73 fuse74 fuse75 fuse76 fuse77 fuse78 fuse79
+ fuse80 fuse81 fuse82 fuse83 fuse84 fuse85 fuse86 fuse87 fuse88 fuse89 fuse90 fuse91 fuse92 fuse93 fuse94 fuse95
+ fuse96 fuse97 fuse98 fuse99 fuse100 fuse101 fuse102 fuse103 fuse104 fuse105 fuse106 fuse107 fuse108 fuse109 fuse110 fuse111
+ fuse112 fuse113 fuse114 fuse115 fuse116 fuse117 fuse118 fuse119 fuse120 fuse121 fuse122 fuse123 fuse124 fuse125 fuse126 fuse127
+ culfuse64_wired

.control
set num_threads=1
save v(vdd) v(strobe) v(done) v(read_error) v(mismatch) v(index0) v(index1) v(index2) v(index3) v(index4) v(index5)
+ v(shadow0) v(shadow1) v(shadow2) v(shadow3) v(shadow4) v(shadow5) v(shadow6) v(shadow7) v(shadow8) v(shadow9) v(shadow10) v(shadow11) v(shadow12) v(shadow13) v(shadow14) v(shadow15) v(shadow16) v(shadow17) v(shadow18) v(shadow19) v(shadow20) v(shadow21) v(shadow22) v(shadow23) v(shadow24) v(shadow25) v(shadow26) v(shadow27) v(shadow28) v(shadow29) v(shadow30) v(shadow31)
+ v(shadow32) v(shadow33) v(shadow34) v(shadow35) v(shadow36) v(shadow37) v(shadow38) v(shadow39) v(shadow40) v(shadow41) v(shadow42) v(shadow43) v(shadow44) v(shadow45) v(shadow46) v(shadow47) v(shadow48) v(shadow49) v(shadow50) v(shadow51) v(shadow52) v(shadow53) v(shadow54) v(shadow55) v(shadow56) v(shadow57) v(shadow58) v(shadow59) v(shadow60) v(shadow61) v(shadow62) v(shadow63)
+ v(fuse0) v(fuse1) v(fuse2) v(fuse3) v(fuse4) v(fuse5) v(fuse6) v(fuse7) v(fuse8) v(fuse9) v(fuse10) v(fuse11) v(fuse12) v(fuse13) v(fuse14) v(fuse15) v(fuse16) v(fuse17) v(fuse18) v(fuse19) v(fuse20) v(fuse21) v(fuse22) v(fuse23) v(fuse24) v(fuse25) v(fuse26) v(fuse27) v(fuse28) v(fuse29) v(fuse30) v(fuse31) v(fuse32) v(fuse33) v(fuse34) v(fuse35) v(fuse36) v(fuse37) v(fuse38) v(fuse39) v(fuse40) v(fuse41) v(fuse42) v(fuse43) v(fuse44) v(fuse45) v(fuse46) v(fuse47) v(fuse48) v(fuse49) v(fuse50) v(fuse51) v(fuse52) v(fuse53) v(fuse54) v(fuse55) v(fuse56) v(fuse57) v(fuse58) v(fuse59) v(fuse60) v(fuse61) v(fuse62) v(fuse63)
+ v(fuse64) v(fuse65) v(fuse66) v(fuse67) v(fuse68) v(fuse69) v(fuse70) v(fuse71) v(fuse72) v(fuse73) v(fuse74) v(fuse75) v(fuse76) v(fuse77) v(fuse78) v(fuse79) v(fuse80) v(fuse81) v(fuse82) v(fuse83) v(fuse84) v(fuse85) v(fuse86) v(fuse87) v(fuse88) v(fuse89) v(fuse90) v(fuse91) v(fuse92) v(fuse93) v(fuse94) v(fuse95) v(fuse96) v(fuse97) v(fuse98) v(fuse99) v(fuse100) v(fuse101) v(fuse102) v(fuse103) v(fuse104) v(fuse105) v(fuse106) v(fuse107) v(fuse108) v(fuse109) v(fuse110) v(fuse111) v(fuse112) v(fuse113) v(fuse114) v(fuse115) v(fuse116) v(fuse117) v(fuse118) v(fuse119) v(fuse120) v(fuse121) v(fuse122) v(fuse123) v(fuse124) v(fuse125) v(fuse126) v(fuse127)

* The first 16 reads cross every group boundary, and the whole read takes 128.
* The first bit is strobed at 145 ns and each later one 100 ns after it; a bit's store
* follows its strobe by 20 ns. The outputs are read before the reset at 1.77 us, and the
* run goes on 30 ns past it.
let bits = 8
let tend = 1.8e-6
let tread = 1.76e-6
if whole
  let bits = 64
  let tend = 13e-6
  let tread = 12.99e-6
end
tran 0.25n $&tend

* A transient that stopped short gives no figure.
let tlast = time[length(time) - 1]
if tlast lt tend - 1e-9
  echo "bank read: the transient stopped at $&tlast s"
  quit
end

let half = 0.5*v(vdd)[0]

* compare the shadow bits with the pattern's pairs
compose expected values 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
let bit_errors = 0
let k = 0
while k lt bits
  meas tran shadow_end find v(shadow$&k) at=$&tread
  let bit = shadow_end gt half
  let want = expected[k]
  echo "bit $&k reads $&bit expected $&want"
  if bit ne want
    let bit_errors = bit_errors + 1
  end
  let k = k + 1
end

* largest voltage of either sign on any fuse, power-down included
let fuse_v_max = 0
let lowest = 0
let lowest_fuse = 0
let n = 0
while n lt 128
  meas tran fuse_peak max v(fuse$&n)
  meas tran fuse_dip min v(fuse$&n)
  if fuse_peak gt fuse_v_max
    let fuse_v_max = fuse_peak
  end
  if -fuse_dip gt fuse_v_max
    let fuse_v_max = -fuse_dip
  end
  if fuse_dip lt lowest
    let lowest = fuse_dip
    let lowest_fuse = n
  end
  let n = n + 1
end
echo "lowest fuse pin: fuse $&lowest_fuse at $&lowest V"

* pair mismatch and its index, read like shadow bits
meas tran mismatch_level find v(mismatch) at=$&tread
let pair_mismatch = mismatch_level gt half
let mismatch_index = 0
let j = 0
while j lt 6
  meas tran index_level find v(index$&j) at=$&tread
  if index_level gt half
    let mismatch_index = mismatch_index + 2^j
  end
  let j = j + 1
end
meas tran read_error_level find v(read_error) at=$&tread
let read_error_end = read_error_level gt half

* A whole read that never finished counts every bit as wrong.
if whole
  meas tran done_end find v(done) at=$&tread
  if done_end lt half
    echo "bank read: done never rose"
    let bit_errors = bits
  end
end
echo "bit_errors = $&bit_errors"
echo "fuse_v_max = $&fuse_v_max"
echo "pair_mismatch = $&pair_mismatch"
echo "mismatch_index = $&mismatch_index"
echo "read_error_end = $&read_error_end"
.endc
.end

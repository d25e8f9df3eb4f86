// Sequencer testbench

`timescale 1ns / 1ps

module tb_culfuse_seq;

  parameter int WAKE = 3;
  parameter int SETTLE = 6;
  parameter int FIRST_SETTLE = 9;

  localparam realtime PERIOD = 10ns;
  localparam int BITS = 16;
  localparam int BIT_CYCLES = SETTLE + 4;
  localparam int FIRST_EXTRA = FIRST_SETTLE - SETTLE;
  localparam int POWER_DOWN_EDGE = WAKE + FIRST_EXTRA + (BITS - 1) * BIT_CYCLES + SETTLE + 3;
  localparam int IDLE_CYCLES = 5;
  localparam int OUTPUT_BITS = 26;
  localparam int RESOLVE_PS = 5000;
  localparam int RANDOM_READS = 8;

  // Patterns read by the tests, each held by a model instance of its own
  // Listed here are those that are neither walking bits nor random.
  localparam int FIXED_PATTERNS = 18;
  localparam logic [16*FIXED_PATTERNS-1:0] FIXED = {
      16'hffff, 16'h0000, 16'haaaa, 16'h5555, 16'h1234, 16'hfedc, 16'hc3a5, 16'h9b6d, 16'h2cb1,
      16'h5a3c, 16'h7e81, 16'h5a7a, 16'h5a5a, 16'h0ff0, 16'h3c3c, 16'hbeef, 16'h8421, 16'h1248};
  localparam int PATTERNS = FIXED_PATTERNS + 2 * BITS + RANDOM_READS;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic [15:0] fuses = 16'h0000;
  logic [15:0] undecided = 16'h0000;
  logic [15:0] both_high = 16'h0000;
  logic [15:0] late = 16'h0000;
  realtime late_resolve = PERIOD;
  logic late_last = 1'b0;
  wire q;
  wire qb;
  logic en;
  logic sense;
  logic strobe;
  logic [3:0] addr;
  logic [15:0] shadow;
  logic busy;
  logic done;
  logic read_error;

  int failures = 0;
  int checks = 0;
  int unknown_outputs = 0;
  bit monitors_on = 1'b0;

  culfuse_seq #(
      .WAKE(WAKE),
      .SETTLE(SETTLE),
      .FIRST_SETTLE(FIRST_SETTLE)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .q(q),
      .qb(qb),
      .en(en),
      .sense(sense),
      .addr(addr),
      .strobe(strobe),
      .shadow(shadow),
      .busy(busy),
      .done(done),
      .read_error(read_error)
  );

  // Draw a random pattern from a fixed seed
  // Every pattern needs its own model instance, so the draw is a constant function of
  // the index in place of $random.
  function automatic logic [15:0] random_pattern(input int index);
    logic [31:0] state;
    state = 32'd1234;
    for (int i = 0; i <= index; i++) state = state * 32'd1664525 + 32'd1013904223;
    return state[31:16];
  endfunction

  // Give the pattern of one model instance
  function automatic logic [15:0] pattern_of(input int index);
    if (index < FIXED_PATTERNS) return FIXED[16 * (FIXED_PATTERNS - 1 - index) +: 16];
    if (index < FIXED_PATTERNS + BITS) return 16'(1 << (index - FIXED_PATTERNS));
    if (index < FIXED_PATTERNS + 2 * BITS) return ~16'(1 << (index - FIXED_PATTERNS - BITS));
    return random_pattern(index - FIXED_PATTERNS - 2 * BITS);
  endfunction

  // Find the model instance that holds a pattern, -1 if none does
  function automatic int path_of(input logic [15:0] pattern);
    for (int i = 0; i < PATTERNS; i++) if (pattern_of(i) === pattern) return i;
    return -1;
  endfunction

  // Place one macro model for each pattern
  // The fuse pins are left open, since the model takes its fuses from FUSES.
  supply1 vdd;
  supply0 vss;
  wire [PATTERNS-1:0] q_of;
  wire [PATTERNS-1:0] qb_of;

  for (genvar i = 0; i < PATTERNS; i++) begin : paths
    culfuse #(
        .FUSES(pattern_of(i)),
        .RESOLVE_PS(RESOLVE_PS)
    ) path (
        .vdd(vdd),
        .vss(vss),
        .en(en),
        .sense(sense),
        .strobe(strobe),
        .a0(addr[0]),
        .a1(addr[1]),
        .a2(addr[2]),
        .a3(addr[3]),
        .ibias(),
        .vref(),
        .q(q_of[i]),
        .qb(qb_of[i]),
        .fuse0(), .fuse1(), .fuse2(), .fuse3(), .fuse4(), .fuse5(), .fuse6(), .fuse7(),
        .fuse8(), .fuse9(), .fuse10(), .fuse11(), .fuse12(), .fuse13(), .fuse14(), .fuse15()
    );
  end

  // Connect the instance that holds the pattern under read
  int path;
  always_comb path = path_of(fuses);
  always @(path) check(path >= 0, $sformatf("no model instance holds the pattern %h", fuses));

  // Inject latch faults between the model and the sequencer
  // An undecided latch keeps both outputs low through its strobe, a faulty one raises
  // both when the model resolves, and a late one shows the model's outputs only
  // late_resolve after the strobe.
  logic [3:0] strobed_addr = 4'd0;
  logic hold_low = 1'b0;
  wire raise_both = both_high[strobed_addr] === 1'b1;

  always @(posedge strobe) begin
    strobed_addr = addr;
    hold_low = undecided[addr] === 1'b1 || late[addr] === 1'b1;
    if (late[addr] === 1'b1) begin
      #(late_resolve);

      // Yield to the clock edge of the same time step
      // With late_last set, a late address resolves after every flop triggered in
      // that step has sampled, so an edge on the capture edge is missed by the capture.
      if (late_last === 1'b1) #0;
      hold_low = 1'b0;
    end
  end

  always @(negedge strobe) hold_low = 1'b0;

  assign q = !hold_low && (q_of[path] || (raise_both && qb_of[path]));
  assign qb = !hold_low && (qb_of[path] || (raise_both && q_of[path]));

  always #(PERIOD / 2) clk = !clk;

  // Count one check
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL at %0t ns: %s", $realtime, what);
      if (failures == 40) $display("further failures are counted but not printed");
    end
  endtask

  // Count outputs that are X or Z
  function automatic int unknown_count();
    logic [OUTPUT_BITS-1:0] outputs;
    int count;
    outputs = {en, sense, strobe, addr, busy, done, read_error, shadow};
    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  // Give the expected outputs after edge k of a read
  // Edge 0 is the rising edge that samples start.
  function automatic logic [8:0] expected_after(int k);
    logic e_en, e_sense, e_strobe, e_busy, e_done;
    logic [3:0] e_addr;
    int sense_edge;
    int settle;
    e_en = 1'b1;
    e_sense = 1'b0;
    e_strobe = 1'b0;
    e_addr = 4'd0;
    e_busy = 1'b1;
    e_done = 1'b0;
    if (k >= POWER_DOWN_EDGE) begin
      e_en = 1'b0;
      e_busy = 1'b0;
      e_done = 1'b1;
    end else begin
      for (int b = 0; b < BITS; b++) begin
        sense_edge = WAKE + b * BIT_CYCLES + (b > 0 ? FIRST_EXTRA : 0);
        settle = b > 0 ? SETTLE : FIRST_SETTLE;
        if (b > 0 && k >= sense_edge - 1) e_addr = 4'(b);
        if (k >= sense_edge && k < sense_edge + settle + 2) e_sense = 1'b1;
        if (k >= sense_edge + settle && k < sense_edge + settle + 2) e_strobe = 1'b1;
      end
    end
    return {e_en, e_sense, e_strobe, e_addr, e_busy, e_done};
  endfunction

  // Check outputs change only on a rising clock edge
  realtime last_posedge = 0;
  always @(posedge clk) last_posedge = $realtime;

  always @(en or sense or strobe or addr or busy or done or shadow or read_error) begin
    if (monitors_on) check($realtime == last_posedge, "output changed away from a rising clock edge");
  end

  // Check order and address changes once a cycle
  logic previous_en = 1'b0;
  logic previous_sense = 1'b0;
  logic previous_strobe = 1'b0;
  logic [3:0] previous_addr = 4'd0;
  int cycles_since_en_rise = 0;
  int cycles_since_sense_rise = 0;
  int cycles_since_sense_fall = 0;
  int cycles_since_address_change = 0;
  bit first_sense = 1'b0;
  int captures = 0;
  int expected_settle;

  always @(negedge clk) begin
    if (monitors_on) begin
      cycles_since_en_rise++;
      cycles_since_sense_rise++;
      cycles_since_sense_fall++;
      cycles_since_address_change++;

      check(sense !== 1'b1 || en === 1'b1, "sense high while en is low");
      check(strobe !== 1'b1 || sense === 1'b1, "strobe high while sense is low");
      check(busy === en, "busy differs from en");

      if (en === 1'b1 && previous_en !== 1'b1) begin
        cycles_since_en_rise = 0;
        first_sense = 1'b1;
        captures = 0;
        check(sense === 1'b0 && strobe === 1'b0, "en rose with sense or strobe high");
        check(addr === 4'd0, "en rose with an address other than 0");
      end

      if (addr !== previous_addr) begin
        cycles_since_address_change = 0;
        check(previous_sense === 1'b0 && sense === 1'b0,
              $sformatf("address %0d to %0d without a full cycle of sense low on each side",
                        previous_addr, addr));
        check(strobe === 1'b0 && previous_strobe === 1'b0, "address changed with strobe high");
      end

      if (sense === 1'b1 && previous_sense !== 1'b1) begin
        cycles_since_sense_rise = 0;
        if (first_sense)
          check(cycles_since_en_rise == WAKE,
                $sformatf("first sense %0d cycles after en, expected %0d", cycles_since_en_rise, WAKE));
        else
          check(cycles_since_address_change == 1 && cycles_since_sense_fall == 2,
                $sformatf("sense rose %0d cycles after the address change and %0d after it fell",
                          cycles_since_address_change, cycles_since_sense_fall));
        first_sense = 1'b0;
      end

      if (sense !== 1'b1 && previous_sense === 1'b1) begin
        cycles_since_sense_fall = 0;
        check(previous_strobe === 1'b1 && strobe === 1'b0, "sense fell without strobe falling with it");
      end

      if (strobe === 1'b1 && previous_strobe !== 1'b1) begin
        expected_settle = captures == 0 ? FIRST_SETTLE : SETTLE;
        check(cycles_since_sense_rise == expected_settle,
              $sformatf("strobe %0d cycles after sense, expected %0d", cycles_since_sense_rise,
                        expected_settle));
      end

      if (en !== 1'b1 && previous_en === 1'b1) begin
        check(cycles_since_sense_fall == 1, "en did not fall one cycle after sense");
        check(done === 1'b1, "done did not rise with the power-down");
        check(captures == BITS, $sformatf("%0d captures in the read, expected %0d", captures, BITS));
      end
    end

    previous_en = en;
    previous_sense = sense;
    previous_strobe = strobe;
    previous_addr = addr;
  end

  // Check the capture edge
  // The pair captured at this edge reaches the shadow bit and read_error one edge later.
  int strobe_edges = 0;
  bit capture_seen = 1'b0;
  bit derive_pending = 1'b0;
  logic [3:0] capture_addr;
  logic [15:0] shadow_before;
  logic error_before;
  logic expected_error = 1'b0;

  function automatic bit flagged(input logic [3:0] address);
    return undecided[address] === 1'b1 || both_high[address] === 1'b1 || late[address] === 1'b1;
  endfunction

  always @(posedge clk) begin
    if (strobe === 1'b1) strobe_edges++;
    else strobe_edges = 0;

    if (monitors_on && strobe_edges == 1) begin
      captures++;
      if (!flagged(addr))
        check((q === 1'b1 && qb === 1'b0) || (q === 1'b0 && qb === 1'b1),
              $sformatf("q and qb are %b and %b at capture of bit %0d", q, qb, addr));
      capture_addr = addr;
      shadow_before = shadow;
      error_before = read_error;
      capture_seen = 1'b1;
    end

    if (monitors_on && strobe_edges == 2 && capture_seen) begin
      capture_seen = 1'b0;
      derive_pending = 1'b1;
    end
  end

  // Check the shadow bit and read_error derived from one capture
  task automatic check_derive();
    logic [15:0] changed;
    logic bit_read;
    logic want_bit;
    logic want_error;
    bit either;
    changed = shadow ^ shadow_before;
    changed[capture_addr] = 1'b0;
    check(changed === 16'h0000,
          $sformatf("shadow bits %h changed with the derive of bit %0d", changed, capture_addr));

    bit_read = shadow[capture_addr];
    want_bit = fuses[capture_addr];
    want_error = error_before;
    either = 1'b0;
    if (undecided[capture_addr] === 1'b1 || (late[capture_addr] === 1'b1 && late_resolve > PERIOD)) begin
      want_bit = 1'b0;
      want_error = 1'b1;
    end else if (both_high[capture_addr] === 1'b1) begin
      want_bit = 1'b1;
      want_error = 1'b1;
    end else if (late[capture_addr] === 1'b1 && late_resolve == PERIOD) begin
      either = 1'b1;
    end

    if (either) begin
      // The latch resolved on the capture edge itself, so the pair is either the resolved
      // one or both low, and the shadow bit and read_error must agree on which it was.
      check((bit_read === want_bit && read_error === want_error) || (bit_read === 1'b0 && read_error === 1'b1),
            $sformatf("bit %0d resolved at the capture edge reads %b with read_error %b, fuse %b",
                      capture_addr, bit_read, read_error, want_bit));
      $display("bit %0d resolved at the capture edge: shadow bit %b, read_error %b", capture_addr, bit_read,
               read_error);
      if (read_error === 1'b1) want_error = 1'b1;
    end else begin
      check(bit_read === want_bit && read_error === want_error,
            $sformatf("bit %0d reads %b with read_error %b, expected %b and %b", capture_addr, bit_read,
                      read_error, want_bit, want_error));
    end
    expected_error = want_error;
  endtask

  // Follow read_error once a cycle
  // It clears with the start edge that raises en and with reset, and otherwise
  // changes only at the derive edge of a flagged bit.
  logic en_before = 1'b0;

  always @(negedge clk) begin
    if (en === 1'b1 && en_before !== 1'b1) expected_error = 1'b0;
    en_before = en;
    if (derive_pending) begin
      derive_pending = 1'b0;
      check_derive();
    end
    if (monitors_on)
      check(read_error === expected_error,
            $sformatf("read_error %b, expected %b", read_error, expected_error));
  end

  always @(negedge rst_n) expected_error = 1'b0;

  // Follow one read against the expected trace
  task automatic follow_read(input string name, input int start_cycles, input int restart_edge);
    logic [8:0] expected;
    logic [8:0] actual;
    fork
      begin
        start = 1'b1;
        repeat (start_cycles) @(negedge clk);
        start = 1'b0;
        if (restart_edge > 0) begin
          repeat (restart_edge - start_cycles) @(negedge clk);
          start = 1'b1;
          @(negedge clk);
          start = 1'b0;
        end
      end
      begin
        for (int k = 0; k <= POWER_DOWN_EDGE + IDLE_CYCLES; k++) begin
          @(negedge clk);
          expected = expected_after(k);
          actual = {en, sense, strobe, addr, busy, done};
          check(actual === expected,
                $sformatf("%s after edge %0d: en sense strobe addr busy done = %b %b %b %0d %b %b, expected %b %b %b %0d %b %b",
                          name, k, actual[8], actual[7], actual[6], actual[5:2], actual[1], actual[0],
                          expected[8], expected[7], expected[6], expected[5:2], expected[1], expected[0]));
        end
      end
    join
  endtask

  // Read one pattern and compare the shadow register
  task automatic read_pattern(input string name, input logic [15:0] pattern, input int start_cycles = 1,
                              input int restart_edge = 0);
    int failures_before;
    failures_before = failures;
    fuses = pattern;
    follow_read(name, start_cycles, restart_edge);
    check(shadow === pattern, $sformatf("%s: shadow %h, expected %h", name, shadow, pattern));
    check(en === 1'b0 && sense === 1'b0 && strobe === 1'b0 && done === 1'b1,
          $sformatf("%s: path not powered down at the end", name));
    check(read_error === 1'b0, $sformatf("%s: read_error high after a normal read", name));
    $display("read %-16s fuses %h shadow %h  %s", name, pattern, shadow,
             (failures == failures_before) ? "ok" : "FAILED");
  endtask

  // Read with flagged addresses in the model
  // A late address resolves at late_time after the strobe, and one strobe cycle puts
  // its edge on the capture edge.
  task automatic read_flagged(input string name, input logic [15:0] pattern, input logic [15:0] undecided_bits,
                              input logic [15:0] both_high_bits, input logic [15:0] late_bits,
                              input realtime late_time, input int restart_edge = 0,
                              input logic after_clock = 1'b0);
    int failures_before;
    logic [15:0] low_bits;
    logic [15:0] expected_word;
    logic [15:0] either_bits;
    logic expected_flag;
    failures_before = failures;
    fuses = pattern;
    undecided = undecided_bits;
    both_high = both_high_bits;
    late = late_bits;
    late_resolve = late_time;
    late_last = after_clock;

    follow_read(name, 1, restart_edge);

    // Work out the word and flag that the read must end with
    low_bits = undecided_bits | ((late_time > PERIOD) ? late_bits : 16'h0000);
    either_bits = (late_time == PERIOD) ? late_bits : 16'h0000;
    expected_word = (pattern & ~low_bits) | both_high_bits;
    expected_flag = (low_bits != 0) || (both_high_bits != 0) || ((either_bits & pattern & ~shadow) != 0);
    check((shadow & ~either_bits) === (expected_word & ~either_bits),
          $sformatf("%s: shadow %h, expected %h outside %h", name, shadow, expected_word, either_bits));
    check(read_error === expected_flag,
          $sformatf("%s: read_error %b at the end, expected %b", name, read_error, expected_flag));
    check(done === 1'b1, $sformatf("%s: done is low at the end", name));
    $display("read %-16s fuses %h shadow %h read_error %b  %s", name, pattern, shadow, read_error,
             (failures == failures_before) ? "ok" : "FAILED");

    undecided = 16'h0000;
    both_high = 16'h0000;
    late = 16'h0000;
    late_resolve = PERIOD;
    late_last = 1'b0;
  endtask

  // Hold a raised read_error through idle cycles
  task automatic hold_flag(input string name, input int cycles);
    repeat (cycles) @(negedge clk);
    check(read_error === 1'b1 && busy === 1'b0,
          $sformatf("%s: read_error %b busy %b after %0d idle cycles", name, read_error, busy, cycles));
    $display("hold  %-15s read_error %b after %0d idle cycles", name, read_error, cycles);
  endtask

  // Assert reset while read_error is high
  task automatic reset_flagged(input string name);
    int unknown;
    check(read_error === 1'b1, $sformatf("%s: read_error was not high before reset", name));
    monitors_on = 1'b0;
    rst_n = 1'b0;
    #1ps;
    check(read_error === 1'b0, $sformatf("%s: read_error %b just after reset", name, read_error));
    unknown = unknown_count();
    if (unknown > unknown_outputs) unknown_outputs = unknown;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check(read_error === 1'b0, $sformatf("%s: read_error %b after release", name, read_error));
    $display("reset %-15s read_error %b, %0d outputs unknown", name, read_error, unknown);
    monitors_on = 1'b1;
  endtask

  // Assert reset in the middle of a read
  realtime reset_time;
  realtime en_fall = 0;
  realtime sense_fall = 0;
  realtime strobe_fall = 0;
  always @(negedge en) en_fall = $realtime;
  always @(negedge sense) sense_fall = $realtime;
  always @(negedge strobe) strobe_fall = $realtime;

  task automatic reset_mid_read(input string name, input int cut_edge, input realtime offset,
                                input bit expect_strobe);
    int unknown;
    fuses = 16'hc3a5;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (cut_edge) @(posedge clk);
    #(offset);
    check(en === 1'b1 && sense === 1'b1 && strobe === expect_strobe,
          $sformatf("%s: the read was not at the intended step when reset was asserted", name));

    monitors_on = 1'b0;
    rst_n = 1'b0;
    reset_time = $realtime;
    #1ps;
    check(en === 1'b0 && sense === 1'b0 && strobe === 1'b0,
          $sformatf("%s: en sense strobe = %b %b %b just after reset", name, en, sense, strobe));
    check(en_fall == reset_time && sense_fall == reset_time &&
          (!expect_strobe || strobe_fall == reset_time),
          $sformatf("%s: en, sense and strobe did not fall together with reset", name));
    check(busy === 1'b0, $sformatf("%s: busy is %b after reset", name, busy));
    unknown = unknown_count();
    if (unknown > unknown_outputs) unknown_outputs = unknown;
    $display("reset %-15s at %0t ns: en sense strobe = %b %b %b, %0d outputs unknown", name, reset_time,
             en, sense, strobe, unknown);

    repeat (3) @(posedge clk);
    #1ns;
    check(en === 1'b0 && sense === 1'b0 && strobe === 1'b0 && busy === 1'b0,
          $sformatf("%s: path woke while reset was held", name));
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    monitors_on = 1'b1;
  endtask

  // Raise start right as reset is released
  // Release is retimed by two flops, so start is first sampled at the third rising edge.
  task automatic start_at_release(input string name, input int high_edges, input bit expect_read);
    fuses = 16'h5a3c;
    monitors_on = 1'b0;
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    start = 1'b1;
    repeat (high_edges) @(negedge clk);
    start = 1'b0;
    repeat (POWER_DOWN_EDGE + IDLE_CYCLES) @(negedge clk);
    if (expect_read)
      check(done === 1'b1 && shadow === fuses,
            $sformatf("%s: no complete read, done %b shadow %h", name, done, shadow));
    else
      check(done === 1'b0 && busy === 1'b0 && en === 1'b0,
            $sformatf("%s: a read started, done %b busy %b en %b", name, done, busy, en));
    $display("start %-15s high for %0d edges after release: done %b shadow %h", name, high_edges,
             done, shadow);
    monitors_on = 1'b1;
  endtask

  // Run the tests
  logic [15:0] pattern;

  initial begin
    $timeformat(-9, 3, "", 0);
    $display("sequencer bench, WAKE = %0d, SETTLE = %0d, FIRST_SETTLE = %0d, %0d edges to power-down",
             WAKE, SETTLE, FIRST_SETTLE, POWER_DOWN_EDGE);

    // Reset from power-up before any clock edge
    #1ns;
    rst_n = 1'b0;
    #1ns;
    unknown_outputs = unknown_count();
    check(en === 1'b0 && sense === 1'b0 && strobe === 1'b0, "path powered after the first reset");
    $display("reset %-15s at 1.000 ns: %0d outputs unknown", "power-up", unknown_outputs);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    monitors_on = 1'b1;

    // Read fixed patterns
    read_pattern("all ones", 16'hffff);
    read_pattern("all zeros", 16'h0000);
    read_pattern("alternating 1010", 16'haaaa);
    read_pattern("alternating 0101", 16'h5555);
    for (int i = 0; i < BITS; i++) read_pattern($sformatf("walking one %0d", i), 16'(1 << i));
    for (int i = 0; i < BITS; i++) read_pattern($sformatf("walking zero %0d", i), ~16'(1 << i));

    // Read random patterns from a fixed seed
    for (int i = 0; i < RANDOM_READS; i++) begin
      pattern = random_pattern(i);
      read_pattern($sformatf("random %0d", i), pattern);
    end

    // Hold start high, then pulse it again during a read
    read_pattern("long start", 16'h1234, 20);
    read_pattern("start while busy", 16'hfedc, 1, POWER_DOWN_EDGE / 2);

    // Reset during settling and during the strobe, then read again
    reset_mid_read("while settling", WAKE + FIRST_EXTRA + 6 * BIT_CYCLES + SETTLE / 2, 3.3ns, 1'b0);
    read_pattern("after reset 1", 16'h9b6d);
    reset_mid_read("while strobed", WAKE + FIRST_EXTRA + 9 * BIT_CYCLES + SETTLE, 1.7ns, 1'b1);
    read_pattern("after reset 2", 16'h2cb1);

    // Start at reset release, over before the third edge and still high at it
    start_at_release("ignored", 2, 1'b0);
    start_at_release("taken", 3, 1'b1);
    read_pattern("after release", 16'h7e81);

    // Flag an undecided latch and hold the flag until the next start
    read_flagged("undecided 5", 16'h5a7a, 16'h0020, 16'h0000, 16'h0000, PERIOD);
    hold_flag("undecided 5", 40);
    read_pattern("after undecided", 16'h5a5a);
    read_flagged("undecided 0 15", 16'hffff, 16'h8001, 16'h0000, 16'h0000, PERIOD);
    read_pattern("after undecided 2", 16'h0ff0);

    // Flag a latch with both outputs high, then clear the flag by reset
    read_flagged("both high 11", 16'h0000, 16'h0000, 16'h0800, 16'h0000, PERIOD);
    hold_flag("both high 11", 3);
    reset_flagged("both high 11");
    read_pattern("after both high", 16'h3c3c);

    // Keep the flag through a start pulse during the read
    read_flagged("undecided 2 busy", 16'hbeef, 16'h0004, 16'h0000, 16'h0000, PERIOD, POWER_DOWN_EDGE / 2);
    read_pattern("after restart", 16'hbeef);

    // Move q just before, just after and exactly on the capture edge
    read_flagged("q before capture", 16'hffff, 16'h0000, 16'h0000, 16'h0080, PERIOD - 1ps);
    read_flagged("q after capture", 16'hffff, 16'h0000, 16'h0000, 16'h0080, PERIOD + 1ps);
    read_pattern("after late q", 16'hffff);
    read_flagged("q on capture 7", 16'hffff, 16'h0000, 16'h0000, 16'h0080, PERIOD);
    read_flagged("q on capture 0", 16'h0001, 16'h0000, 16'h0000, 16'h0001, PERIOD);
    read_flagged("q on capture 15", 16'h8421, 16'h0000, 16'h0000, 16'h8000, PERIOD);
    read_flagged("q on capture 7, last", 16'hffff, 16'h0000, 16'h0000, 16'h0080, PERIOD, 0, 1'b1);
    read_flagged("q on capture 0, last", 16'h0001, 16'h0000, 16'h0000, 16'h0001, PERIOD, 0, 1'b1);
    read_pattern("after q on edge", 16'h1248);

    $display("RESULT failures=%0d checks=%0d unknown_outputs=%0d", failures, checks, unknown_outputs);
    $finish;
  end

endmodule

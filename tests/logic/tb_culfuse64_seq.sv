// Bank sequencer testbench

`timescale 1ns / 1ps

module tb_culfuse64_seq;

  parameter int WAKE = 3;
  parameter int SETTLE = 6;
  parameter int FIRST_SETTLE = 6;

  localparam realtime PERIOD = 10ns;
  localparam int BITS = 64;
  localparam int READS = 2 * BITS;
  localparam int READ_CYCLES = SETTLE + 4;
  localparam int FIRST_EXTRA = FIRST_SETTLE - SETTLE;
  localparam int POWER_DOWN_EDGE = WAKE + FIRST_EXTRA + (READS - 1) * READ_CYCLES + SETTLE + 3;

  // Cycles with en high in a whole read
  // The first read has the wake and its longer settle in place of the address and
  // sense cycles of the others, and power-down adds one.
  localparam int EN_CYCLES = READS * READ_CYCLES - 2 + WAKE + FIRST_EXTRA + 1;

  localparam int IDLE_CYCLES = 5;
  localparam int OUTPUT_BITS = 84;
  localparam int RESOLVE_PS = 5000;
  localparam int AGREEING_RANDOM = 6;
  localparam int FIXED_PATTERNS = 22;
  localparam int PATTERNS = FIXED_PATTERNS + BITS;
  localparam logic [63:0] ZERO = 64'd0;
  localparam logic [63:0] ONES = ~64'd0;
  localparam logic [63:0] ALTERNATING = 64'haaaa_aaaa_aaaa_aaaa;

  typedef struct packed {
    logic [63:0] shadow;
    logic read_error;
    logic pair_mismatch;
    logic [5:0] mismatch_index;
  } bank_state_t;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic [63:0] twin0 = ZERO;
  logic [63:0] twin1 = ZERO;
  logic [127:0] undecided = '0;
  logic [127:0] both_high = '0;
  logic [127:0] late = '0;
  realtime late_resolve = PERIOD;
  logic late_last = 1'b0;
  wire q;
  wire qb;
  logic en;
  logic sense;
  logic strobe;
  logic [6:0] addr;
  logic [63:0] shadow;
  logic busy;
  logic done;
  logic read_error;
  logic pair_mismatch;
  logic [5:0] mismatch_index;

  int failures = 0;
  int checks = 0;
  int unknown_outputs = 0;
  bit monitors_on = 1'b0;

  culfuse64_seq #(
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
      .read_error(read_error),
      .pair_mismatch(pair_mismatch),
      .mismatch_index(mismatch_index)
  );

  // Give the fuse address of read k
  // Twin t of bit b sits in group b[2:0] ^ {t, 00}, at local switch {b[5:3], t}.
  function automatic logic [6:0] address_of(input int read);
    logic [5:0] bit_number;
    logic twin;
    logic [2:0] group;
    logic [3:0] local_index;
    bit_number = 6'(read / 2);
    twin = read % 2;
    group = bit_number[2:0] ^ {twin, 2'b00};
    local_index = {bit_number[5:3], twin};
    return {group, local_index};
  endfunction

  function automatic logic [2:0] group_of(input logic [6:0] address);
    return address[6:4];
  endfunction

  function automatic logic [63:0] bit_word(input int index);
    return 64'd1 << index;
  endfunction

  // Draw a random word from a fixed seed
  // Every pattern needs its own model instance, so the draw is a constant function of
  // the index in place of $random.
  function automatic logic [63:0] random_word(input int index);
    logic [31:0] state;
    logic [63:0] word;
    state = 32'd4321;
    word = 64'd0;
    for (int i = 0; i < 4 * (index + 1); i++) begin
      state = state * 32'd1664525 + 32'd1013904223;
      word = {word[47:0], state[31:16]};
    end
    return word;
  endfunction

  // Give the twin words of one model instance, twin 1 in the upper half
  // Instances from FIXED_PATTERNS on walk one disagreeing pair through the bits on a
  // random background, twin 0 high at even bits and twin 1 high at odd ones.
  function automatic logic [127:0] pattern_of(input int index);
    logic [63:0] background;
    int walked;
    if (index >= FIXED_PATTERNS) begin
      walked = index - FIXED_PATTERNS;
      background = random_word(20 + walked);
      if (walked % 2 == 0) return {background & ~bit_word(walked), background | bit_word(walked)};
      return {background | bit_word(walked), background & ~bit_word(walked)};
    end
    if (index >= 4 && index < 4 + AGREEING_RANDOM) return {2{random_word(index - 4)}};
    case (index)
      0: return {ZERO, ZERO};
      1: return {ONES, ONES};
      2: return {ALTERNATING, ALTERNATING};
      3: return {~ALTERNATING, ~ALTERNATING};
      10: return {ZERO, bit_word(0)};
      11: return {bit_word(0), ZERO};
      12: return {ZERO, bit_word(63)};
      13: return {bit_word(63), ZERO};
      14: return {random_word(6) & ~bit_word(37), random_word(6) | bit_word(37)};
      15: return {random_word(7) | bit_word(22), random_word(7) & ~bit_word(22)};
      16: return {~bit_word(9), ONES};
      17: return {ONES, ~bit_word(41)};
      18: return {(random_word(8) & ~bit_word(5)) | bit_word(40), (random_word(8) | bit_word(5)) & ~bit_word(40)};
      19: return {bit_word(12) | bit_word(63), bit_word(13)};
      20: return {~random_word(9), random_word(9)};
      21: return {bit_word(63), bit_word(62)};
      default: return {ONES, ZERO};
    endcase
  endfunction

  // Lay the twin words out by fuse address
  function automatic logic [127:0] fuse_image(input logic [127:0] words);
    logic [127:0] image;
    for (int read = 0; read < READS; read++) image[address_of(read)] = words[(read % 2) * BITS + read / 2];
    return image;
  endfunction

  // Find the model instance that holds the twin words, -1 if none does
  function automatic int path_of(input logic [127:0] words);
    for (int i = 0; i < PATTERNS; i++) if (pattern_of(i) === words) return i;
    return -1;
  endfunction

  // Place one bank model for each pattern
  wire [PATTERNS-1:0] q_of;
  wire [PATTERNS-1:0] qb_of;

  for (genvar i = 0; i < PATTERNS; i++) begin : paths
    culfuse64 #(
        .FUSES(fuse_image(pattern_of(i))),
        .RESOLVE_PS(RESOLVE_PS)
    ) path (
        .en(en),
        .sense(sense),
        .strobe(strobe),
        .a0(addr[0]),
        .a1(addr[1]),
        .a2(addr[2]),
        .a3(addr[3]),
        .a4(addr[4]),
        .a5(addr[5]),
        .a6(addr[6]),
        .q(q_of[i]),
        .qb(qb_of[i])
    );
  end

  // Connect the instance that holds the pattern under read
  int path = 0;
  always @(twin0 or twin1) path = path_of({twin1, twin0});
  always @(path) check(path >= 0, $sformatf("no model instance holds the twins %h %h", twin0, twin1));

  // Inject latch faults between the model and the sequencer
  // An undecided latch keeps both outputs low through its strobe, a faulty one raises
  // both when the model resolves, and a late one shows the model's outputs only
  // late_resolve after the strobe.
  logic [6:0] strobed_addr = 7'd0;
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
    outputs = {en, sense, strobe, addr, busy, done, read_error, pair_mismatch, mismatch_index, shadow};
    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  // Give the expected outputs after edge k of a read
  // Edge 0 is the rising edge that samples start. The address of read r > 0 goes out
  // one edge before its sense rises.
  function automatic logic [11:0] expected_after(input int k);
    int read;
    int sense_edge;
    int settle;
    logic e_sense;
    logic e_strobe;
    if (k >= POWER_DOWN_EDGE) return {3'b000, 7'd0, 2'b01};
    if (k < WAKE + FIRST_EXTRA + READ_CYCLES - 1) read = 0;
    else read = (k - WAKE - FIRST_EXTRA + 1) / READ_CYCLES;
    sense_edge = (read == 0) ? WAKE : WAKE + FIRST_EXTRA + read * READ_CYCLES;
    settle = (read == 0) ? FIRST_SETTLE : SETTLE;
    e_sense = k >= sense_edge && k < sense_edge + settle + 2;
    e_strobe = k >= sense_edge + settle && k < sense_edge + settle + 2;
    return {1'b1, e_sense, e_strobe, address_of(read), 2'b10};
  endfunction

  // Check outputs change only on a rising clock edge
  realtime last_posedge = 0;
  always @(posedge clk) last_posedge = $realtime;

  always @(en or sense or strobe or addr or busy or done or shadow or read_error or pair_mismatch or
           mismatch_index) begin
    if (monitors_on) check($realtime == last_posedge, "output changed away from a rising clock edge");
  end

  // Check the order of the address sequence of a whole read
  logic [6:0] read_address[READS];

  task automatic check_address_order();
    int seen[128];
    int visits[8];
    int repeated;
    for (int a = 0; a < 128; a++) seen[a] = 0;
    for (int g = 0; g < 8; g++) visits[g] = 0;
    for (int read = 0; read < READS; read++) seen[read_address[read]]++;
    repeated = 0;
    for (int a = 0; a < 128; a++) if (seen[a] != 1) repeated++;
    check(repeated == 0, $sformatf("%0d fuse addresses were not read exactly once", repeated));

    for (int read = 1; read < READS; read++)
      check(group_of(read_address[read]) != group_of(read_address[read - 1]),
            $sformatf("reads %0d and %0d stay in group %0d", read - 1, read, group_of(read_address[read])));

    for (int b = 0; b < BITS; b++)
      check((group_of(read_address[2 * b]) ^ group_of(read_address[2 * b + 1])) == 3'd4,
            $sformatf("twins of bit %0d in groups %0d and %0d", b, group_of(read_address[2 * b]),
                      group_of(read_address[2 * b + 1])));

    for (int read = 0; read < 16; read++) visits[group_of(read_address[read])]++;
    for (int g = 0; g < 8; g++)
      check(visits[g] == 2, $sformatf("group %0d visited %0d times in the first 16 reads", g, visits[g]));

    for (int read = 0; read < READS; read++)
      check(read_address[read] === address_of(read),
            $sformatf("read %0d at address %0d, expected %0d", read, read_address[read], address_of(read)));
  endtask

  // Check order and address changes once a cycle
  logic previous_en = 1'b0;
  logic previous_sense = 1'b0;
  logic previous_strobe = 1'b0;
  logic [6:0] previous_addr = 7'd0;
  int cycles_since_en_rise = 0;
  int cycles_since_sense_rise = 0;
  int cycles_since_sense_fall = 0;
  int cycles_since_address_change = 0;
  bit first_sense = 1'b0;
  int captures = 0;
  int expected_settle;
  realtime en_rise_time = 0;
  realtime en_fall_time = 0;
  bit length_shown = 1'b0;

  always @(posedge en) en_rise_time = $realtime;
  always @(negedge en) en_fall_time = $realtime;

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
        check(addr === address_of(0), "en rose with an address other than that of read 0");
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
        check(captures == READS, $sformatf("%0d captures in the read, expected %0d", captures, READS));
        check(cycles_since_en_rise == EN_CYCLES && en_fall_time - en_rise_time == EN_CYCLES * PERIOD,
              $sformatf("en high for %0d cycles, expected %0d", cycles_since_en_rise, EN_CYCLES));
        if (!length_shown) begin
          $display("en high for %0d cycles, %.2f us, of which %0d reads of %0d cycles", cycles_since_en_rise,
                   (en_fall_time - en_rise_time) / 1us, READS, READ_CYCLES);
          length_shown = 1'b1;
        end
        if (captures == READS) check_address_order();
      end
    end

    previous_en = en;
    previous_sense = sense;
    previous_strobe = strobe;
    previous_addr = addr;
  end

  // Work out what the capture of one read can hold
  // A latch that resolves on the capture edge itself may give the resolved pair or both
  // low, so that read has a second choice.
  logic [1:0] first_choice;
  logic [1:0] second_choice = 2'b00;
  bit has_second;

  task automatic capture_choices(input int read);
    logic [6:0] address;
    logic fuse;
    address = address_of(read);
    fuse = (read % 2 == 0) ? twin0[read / 2] : twin1[read / 2];
    has_second = 1'b0;
    first_choice = {fuse, !fuse};
    if (undecided[address] === 1'b1 || (late[address] === 1'b1 && late_resolve > PERIOD)) begin
      first_choice = 2'b00;
    end else if (both_high[address] === 1'b1) begin
      first_choice = 2'b11;
    end else if (late[address] === 1'b1 && late_resolve == PERIOD) begin
      second_choice = 2'b00;
      has_second = 1'b1;
    end
  endtask

  function automatic bit flagged(input logic [6:0] address);
    return undecided[address] === 1'b1 || both_high[address] === 1'b1 || late[address] === 1'b1;
  endfunction

  // Derive the outputs from one captured pair
  // The shadow word is copied out of the state, since Icarus takes no variable
  // index into a member of a packed struct.
  function automatic bank_state_t derive(input bank_state_t state, input int read, input logic [1:0] pair);
    int bit_number;
    logic [63:0] word;
    bit_number = read / 2;
    word = state.shadow;
    if (read % 2 == 0) begin
      word[bit_number] = pair[1];
    end else begin
      if (pair[1] !== word[bit_number] && !state.pair_mismatch) begin
        state.pair_mismatch = 1'b1;
        state.mismatch_index = 6'(bit_number);
      end
      word[bit_number] = word[bit_number] | pair[1];
    end
    state.shadow = word;
    if (pair[1] === pair[0]) state.read_error = 1'b1;
    return state;
  endfunction

  // Check the capture edge
  // The pair captured at this edge reaches the outputs one edge later.
  int strobe_edges = 0;
  bit capture_seen = 1'b0;
  bit derive_pending = 1'b0;
  int capture_read;

  always @(posedge clk) begin
    if (strobe === 1'b1) strobe_edges++;
    else strobe_edges = 0;

    if (monitors_on && strobe_edges == 1) begin
      if (captures < READS) read_address[captures] = addr;
      if (!flagged(addr))
        check((q === 1'b1 && qb === 1'b0) || (q === 1'b0 && qb === 1'b1),
              $sformatf("q and qb are %b and %b at capture of address %0d", q, qb, addr));
      capture_read = captures;
      capture_choices(captures);
      captures++;
      capture_seen = 1'b1;
    end

    if (monitors_on && strobe_edges == 2 && capture_seen) begin
      capture_seen = 1'b0;
      derive_pending = 1'b1;
    end
  end

  // Follow the derived outputs once a cycle
  // The flags clear with the start edge that raises en and with reset, the shadow
  // register with reset alone, and otherwise everything changes only at a derive edge.
  bank_state_t expected_state = '0;
  bank_state_t actual_state;
  bank_state_t state_first;
  bank_state_t state_second;
  logic en_before = 1'b0;

  assign actual_state = {shadow, read_error, pair_mismatch, mismatch_index};

  always @(negedge clk) begin
    if (en === 1'b1 && en_before !== 1'b1) begin
      expected_state.read_error = 1'b0;
      expected_state.pair_mismatch = 1'b0;
      expected_state.mismatch_index = 6'd0;
    end
    en_before = en;

    if (derive_pending) begin
      derive_pending = 1'b0;
      state_first = derive(expected_state, capture_read, first_choice);
      state_second = derive(expected_state, capture_read, second_choice);
      if (has_second) begin
        check(actual_state === state_first || actual_state === state_second,
              $sformatf("read %0d resolved at the capture edge gives bit %0d = %b, read_error %b, pair_mismatch %b at %0d, from no one captured pair",
                        capture_read, capture_read / 2, shadow[capture_read / 2], read_error, pair_mismatch,
                        mismatch_index));
        $display("bit %0d twin %0d resolved at the capture edge: shadow bit %b, read_error %b, pair_mismatch %b at %0d",
                 capture_read / 2, capture_read % 2, shadow[capture_read / 2], read_error, pair_mismatch,
                 mismatch_index);
        expected_state = (actual_state === state_second) ? state_second : state_first;
      end else begin
        check(actual_state === state_first,
              $sformatf("read %0d of bit %0d: shadow %h read_error %b pair_mismatch %b at %0d, expected %h %b %b at %0d",
                        capture_read, capture_read / 2, shadow, read_error, pair_mismatch, mismatch_index,
                        state_first.shadow, state_first.read_error, state_first.pair_mismatch,
                        state_first.mismatch_index));
        expected_state = state_first;
      end
    end

    if (monitors_on)
      check(actual_state === expected_state,
            $sformatf("shadow %h read_error %b pair_mismatch %b at %0d, expected %h %b %b at %0d", shadow,
                      read_error, pair_mismatch, mismatch_index, expected_state.shadow,
                      expected_state.read_error, expected_state.pair_mismatch, expected_state.mismatch_index));
  end

  always @(negedge rst_n) begin
    expected_state = '0;
    capture_seen = 1'b0;
    derive_pending = 1'b0;
  end

  // Work out the outcome of a whole read from its twins
  // Fuses in low read as an unresolved latch and those in high as both outputs high.
  function automatic bank_state_t whole_read(input logic [63:0] first, input logic [63:0] second,
                                             input logic [127:0] low, input logic [127:0] high);
    bank_state_t state;
    logic fuse;
    logic [6:0] address;
    state = '0;
    for (int read = 0; read < READS; read++) begin
      address = address_of(read);
      fuse = (read % 2 == 0) ? first[read / 2] : second[read / 2];
      if (low[address]) state = derive(state, read, 2'b00);
      else if (high[address]) state = derive(state, read, 2'b11);
      else state = derive(state, read, {fuse, !fuse});
    end
    return state;
  endfunction

  // Follow one read against the expected trace
  task automatic follow_read(input string name, input int start_cycles, input int restart_edge);
    logic [11:0] expected;
    logic [11:0] actual;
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
          if (k == 0)
            check(read_error === 1'b0 && pair_mismatch === 1'b0 && mismatch_index === 6'd0,
                  $sformatf("%s: read_error %b pair_mismatch %b index %0d after the start edge", name,
                            read_error, pair_mismatch, mismatch_index));
          expected = expected_after(k);
          actual = {en, sense, strobe, addr, busy, done};
          check(actual === expected,
                $sformatf("%s after edge %0d: en sense strobe addr busy done = %b %b %b %0d %b %b, expected %b %b %b %0d %b %b",
                          name, k, actual[11], actual[10], actual[9], actual[8:2], actual[1], actual[0],
                          expected[11], expected[10], expected[9], expected[8:2], expected[1], expected[0]));
        end
      end
    join
  endtask

  // Read one pair of twin words and compare the outputs
  task automatic read_twins(input string name, input logic [63:0] first, input logic [63:0] second,
                            input int start_cycles = 1, input int restart_edge = 0);
    int failures_before;
    bank_state_t want;
    failures_before = failures;
    {twin1, twin0} = {second, first};
    follow_read(name, start_cycles, restart_edge);
    want = whole_read(first, second, '0, '0);
    check(shadow === (first | second), $sformatf("%s: shadow %h, expected %h", name, shadow, first | second));
    check(pair_mismatch === (first != second), $sformatf("%s: pair_mismatch %b", name, pair_mismatch));
    check(mismatch_index === want.mismatch_index,
          $sformatf("%s: mismatch_index %0d, expected %0d", name, mismatch_index, want.mismatch_index));
    check(en === 1'b0 && sense === 1'b0 && strobe === 1'b0 && done === 1'b1,
          $sformatf("%s: path not powered down at the end", name));
    check(read_error === 1'b0, $sformatf("%s: read_error high after a normal read", name));
    $display("read %-30s shadow %h pair_mismatch %b at %2d  %s", name, shadow, pair_mismatch, mismatch_index,
             (failures == failures_before) ? "ok" : "FAILED");
  endtask

  task automatic read_pattern(input string name, input int index, input int start_cycles = 1,
                              input int restart_edge = 0);
    logic [127:0] words;
    words = pattern_of(index);
    read_twins(name, words[63:0], words[127:64], start_cycles, restart_edge);
  endtask

  // Read with flagged addresses in the model
  // A late address resolves at late_time after the strobe, and one strobe cycle puts
  // its edge on the capture edge, where either outcome is taken.
  task automatic read_flagged(input string name, input int index, input logic [127:0] undecided_fuses,
                              input logic [127:0] both_high_fuses, input logic [127:0] late_fuses,
                              input realtime late_time, input int restart_edge = 0,
                              input logic after_clock = 1'b0);
    int failures_before;
    logic [127:0] words;
    logic [127:0] low;
    bank_state_t resolved;
    bank_state_t unresolved;
    failures_before = failures;
    words = pattern_of(index);
    {twin1, twin0} = words;
    undecided = undecided_fuses;
    both_high = both_high_fuses;
    late = late_fuses;
    late_resolve = late_time;
    late_last = after_clock;

    follow_read(name, 1, restart_edge);

    low = undecided_fuses | ((late_time > PERIOD) ? late_fuses : '0);
    resolved = whole_read(twin0, twin1, low, both_high_fuses);
    unresolved = whole_read(twin0, twin1, low | ((late_time == PERIOD) ? late_fuses : '0), both_high_fuses);
    check(actual_state === resolved || actual_state === unresolved,
          $sformatf("%s: shadow %h read_error %b pair_mismatch %b at %0d, expected %h %b %b at %0d", name,
                    shadow, read_error, pair_mismatch, mismatch_index, resolved.shadow, resolved.read_error,
                    resolved.pair_mismatch, resolved.mismatch_index));
    check(done === 1'b1, $sformatf("%s: done is low at the end", name));
    $display("read %-30s shadow %h pair_mismatch %b at %2d read_error %b  %s", name, shadow, pair_mismatch,
             mismatch_index, read_error, (failures == failures_before) ? "ok" : "FAILED");

    undecided = '0;
    both_high = '0;
    late = '0;
    late_resolve = PERIOD;
    late_last = 1'b0;
  endtask

  function automatic logic [127:0] fuse_of(input int bit_number, input int twin);
    return 128'd1 << address_of(2 * bit_number + twin);
  endfunction

  // Hold raised flags through idle cycles
  task automatic hold_flags(input string name, input int cycles);
    logic [7:0] held;
    held = {read_error, pair_mismatch, mismatch_index};
    repeat (cycles) @(negedge clk);
    check({read_error, pair_mismatch, mismatch_index} === held && busy === 1'b0,
          $sformatf("%s: read_error %b pair_mismatch %b at %0d busy %b after %0d idle cycles", name,
                    read_error, pair_mismatch, mismatch_index, busy, cycles));
    $display("hold  %-29s read_error %b pair_mismatch %b at %2d after %0d idle cycles", name, read_error,
             pair_mismatch, mismatch_index, cycles);
  endtask

  // Assert reset while the flags are high
  task automatic reset_flagged(input string name);
    int unknown;
    check(pair_mismatch === 1'b1, $sformatf("%s: pair_mismatch was not high before reset", name));
    monitors_on = 1'b0;
    rst_n = 1'b0;
    #1ps;
    check(read_error === 1'b0 && pair_mismatch === 1'b0 && mismatch_index === 6'd0 && shadow === ZERO,
          $sformatf("%s: read_error %b pair_mismatch %b at %0d shadow %h just after reset", name, read_error,
                    pair_mismatch, mismatch_index, shadow));
    unknown = unknown_count();
    if (unknown > unknown_outputs) unknown_outputs = unknown;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check(pair_mismatch === 1'b0 && read_error === 1'b0,
          $sformatf("%s: flags %b %b after release", name, read_error, pair_mismatch));
    $display("reset %-29s pair_mismatch %b read_error %b, %0d outputs unknown", name, pair_mismatch, read_error,
             unknown);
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

  task automatic reset_mid_read(input string name, input int index, input int cut_edge, input realtime offset,
                                input bit expect_strobe, input bit expect_mismatch);
    int unknown;
    logic [127:0] words;
    words = pattern_of(index);
    {twin1, twin0} = words;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (cut_edge) @(posedge clk);
    #(offset);
    check(en === 1'b1 && sense === 1'b1 && strobe === expect_strobe && pair_mismatch === expect_mismatch,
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
    check(busy === 1'b0 && done === 1'b0 && addr === 7'd0,
          $sformatf("%s: busy %b done %b addr %0d after reset", name, busy, done, addr));
    check(read_error === 1'b0 && pair_mismatch === 1'b0 && mismatch_index === 6'd0 && shadow === ZERO,
          $sformatf("%s: read_error %b pair_mismatch %b at %0d shadow %h after reset", name, read_error,
                    pair_mismatch, mismatch_index, shadow));
    unknown = unknown_count();
    if (unknown > unknown_outputs) unknown_outputs = unknown;
    $display("reset %-29s at %0t ns: en sense strobe = %b %b %b, %0d outputs unknown", name, reset_time,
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
    logic [127:0] words;
    words = pattern_of(14);
    {twin1, twin0} = words;
    monitors_on = 1'b0;
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    start = 1'b1;
    repeat (high_edges) @(negedge clk);
    start = 1'b0;
    repeat (POWER_DOWN_EDGE + IDLE_CYCLES) @(negedge clk);
    if (expect_read)
      check(done === 1'b1 && shadow === (twin0 | twin1) && pair_mismatch === 1'b1 && mismatch_index === 6'd37,
            $sformatf("%s: no complete read, done %b shadow %h pair_mismatch %b at %0d", name, done, shadow,
                      pair_mismatch, mismatch_index));
    else
      check(done === 1'b0 && busy === 1'b0 && en === 1'b0 && pair_mismatch === 1'b0,
            $sformatf("%s: a read started, done %b busy %b en %b", name, done, busy, en));
    $display("start %-29s high for %0d edges after release: done %b shadow %h", name, high_edges, done, shadow);
    expected_state = expect_read ? whole_read(twin0, twin1, '0, '0) : bank_state_t'('0);
    monitors_on = 1'b1;
  endtask

  // Run the tests
  initial begin
    $timeformat(-9, 3, "", 0);
    $display("bank sequencer bench, WAKE = %0d, SETTLE = %0d, FIRST_SETTLE = %0d, %0d edges to power-down",
             WAKE, SETTLE, FIRST_SETTLE, POWER_DOWN_EDGE);

    // Reset from power-up before any clock edge
    #1ns;
    rst_n = 1'b0;
    #1ns;
    unknown_outputs = unknown_count();
    check(en === 1'b0 && sense === 1'b0 && strobe === 1'b0, "path powered after the first reset");
    $display("reset %-29s at 1.000 ns: %0d outputs unknown", "power-up", unknown_outputs);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    monitors_on = 1'b1;

    // Read twins that agree
    read_pattern("all zeros", 0);
    read_pattern("all ones", 1);
    read_pattern("alternating 1010", 2);
    read_pattern("alternating 0101", 3);
    for (int i = 0; i < AGREEING_RANDOM; i++) read_pattern($sformatf("agreeing random %0d", i), 4 + i);

    // Read one disagreeing pair each way
    read_pattern("bit 0 twins 1 0", 10);
    read_pattern("bit 0 twins 0 1", 11);
    read_pattern("bit 63 twins 1 0", 12);
    read_pattern("bit 63 twins 0 1", 13);
    read_pattern("bit 37 twins 1 0", 14);
    read_pattern("after a mismatch", 4);
    read_pattern("bit 22 twins 0 1", 15);
    read_pattern("bit 9 twins 1 0", 16);
    read_pattern("bit 41 twins 0 1", 17);

    // Keep the first of several disagreeing pairs
    read_pattern("bits 5 and 40", 18);
    read_pattern("bits 12, 13 and 63", 19);
    read_pattern("every pair", 20);
    read_pattern("bits 62 and 63", 21);

    // Hold the flag until the next start, which clears it
    read_pattern("bit 37 to hold", 14);
    hold_flags("bit 37", 40);
    read_pattern("after the hold", 5);

    // Walk one disagreeing pair through every bit
    for (int b = 0; b < BITS; b++) read_pattern($sformatf("walking pair %0d", b), FIXED_PATTERNS + b);

    // Hold start high, then pulse it again during a read
    read_pattern("long start", 18, 20);
    read_pattern("start while busy", 19, 1, POWER_DOWN_EDGE / 2);

    // Reset during settling and during the strobe, then read again
    reset_mid_read("while settling", 18, WAKE + FIRST_EXTRA + 40 * READ_CYCLES + SETTLE / 2, 3.3ns, 1'b0, 1'b1);
    read_pattern("after reset 1", 6);
    reset_mid_read("while strobed", 20, WAKE + FIRST_EXTRA + 9 * READ_CYCLES + SETTLE, 1.7ns, 1'b1, 1'b1);
    read_pattern("after reset 2", 7);

    // Start at reset release, over before the third edge and still high at it
    start_at_release("ignored", 2, 1'b0);
    start_at_release("taken", 3, 1'b1);
    read_pattern("after release", 8);

    // Flag an undecided latch and hold the flags until the next start
    read_flagged("undecided bit 3 twin 0", 1, fuse_of(3, 0), '0, '0, PERIOD);
    hold_flags("undecided bit 3", 40);
    read_pattern("after undecided", 9);
    read_flagged("undecided bit 3 twin 1", 0, fuse_of(3, 1), '0, '0, PERIOD);
    read_flagged("undecided bit 50 twin 1", 1, fuse_of(50, 1), '0, '0, PERIOD);
    read_flagged("undecided first and last", 1, fuse_of(0, 0) | fuse_of(63, 1), '0, '0, PERIOD);
    read_pattern("after undecided 2", 2);

    // Flag a latch with both outputs high, then clear the flags by reset
    read_flagged("both high bit 11 twin 0", 0, '0, fuse_of(11, 0), '0, PERIOD);
    read_flagged("both high bit 20 twin 1", 0, '0, fuse_of(20, 1), '0, PERIOD);
    hold_flags("both high bit 20", 3);
    reset_flagged("both high bit 20");
    read_pattern("after both high", 3);

    // Keep the flags through a start pulse during the read
    read_flagged("undecided 30 busy", 1, fuse_of(30, 0), '0, '0, PERIOD, POWER_DOWN_EDGE / 2);
    read_pattern("after restart", 1);

    // Move q just before, just after and exactly on the capture edge
    read_flagged("q before capture", 1, '0, '0, fuse_of(7, 1), PERIOD - 1ps);
    read_flagged("q after capture", 1, '0, '0, fuse_of(7, 1), PERIOD + 1ps);
    read_flagged("q after capture twin 0", 1, '0, '0, fuse_of(7, 0), PERIOD + 1ps);
    read_pattern("after late q", 1);
    read_flagged("q on capture 7 twin 0", 1, '0, '0, fuse_of(7, 0), PERIOD);
    read_flagged("q on capture 7 twin 1", 1, '0, '0, fuse_of(7, 1), PERIOD);
    read_flagged("q on capture first", 1, '0, '0, fuse_of(0, 0), PERIOD);
    read_flagged("q on capture last", 1, '0, '0, fuse_of(63, 1), PERIOD);
    read_flagged("q on capture 7 twin 0, last", 1, '0, '0, fuse_of(7, 0), PERIOD, 0, 1'b1);
    read_flagged("q on capture 7 twin 1, last", 1, '0, '0, fuse_of(7, 1), PERIOD, 0, 1'b1);
    read_flagged("q on capture 63 twin 1, last", 1, '0, '0, fuse_of(63, 1), PERIOD, 0, 1'b1);
    read_pattern("after q on edge", 0);

    $display("RESULT failures=%0d checks=%0d unknown_outputs=%0d", failures, checks, unknown_outputs);
    $finish;
  end

endmodule

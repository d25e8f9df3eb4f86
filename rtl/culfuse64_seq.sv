// Bank read sequencer

`timescale 1ns / 1ps

module culfuse64_seq #(
    parameter int WAKE = 3,
    parameter int SETTLE = 6,
    // The bank's prebias brings the mirror diodes near their level during the wake, so
    // the first fuse settles no longer than the others
    parameter int FIRST_SETTLE = 6
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        q,
    input  logic        qb,
    output logic        en,
    output logic        sense,
    output logic [6:0]  addr,
    output logic        strobe,
    output logic [63:0] shadow,
    output logic        busy,
    output logic        done,
    output logic        read_error,
    output logic        pair_mismatch,
    output logic [5:0]  mismatch_index
);

  localparam int LONGEST_SETTLE = (FIRST_SETTLE > SETTLE) ? FIRST_SETTLE : SETTLE;
  localparam int COUNT_MAX = (WAKE > LONGEST_SETTLE) ? WAKE : LONGEST_SETTLE;
  localparam int COUNT_BITS = $clog2(COUNT_MAX + 1);
  localparam logic [6:0] LAST_READ = 7'd127;

  typedef enum logic [2:0] {
    IDLE,
    POWER_UP,
    SETTLING,
    CAPTURE,
    RELEASE,
    NEXT_ADDRESS,
    NEXT_SENSE,
    POWER_DOWN
  } state_t;

  state_t state;
  logic [COUNT_BITS-1:0] count;
  logic start_previous;
  logic [6:0] read_index;
  logic [1:0] captured;
  logic [1:0] reset_sync;
  logic reset_n;
  logic [5:0] bit_index;
  logic twin;

  // Place the twins of a bit four groups apart
  // The group changes on every read, and reads 0 to 15 visit each of the eight
  // groups twice.
  function automatic logic [6:0] fuse_address(input logic [6:0] index);
    logic [5:0] pair;
    logic second;
    pair = index[6:1];
    second = index[0];
    return {pair[2:0] ^ {second, 2'b00}, pair[5:3], second};
  endfunction

  assign bit_index = read_index[6:1];
  assign twin = read_index[0];

  // Release reset synchronously
  // Assertion reaches every flop through the asynchronous clear at once, and
  // release is retimed by two flops so that no flop sees it near a clock edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Step through the read
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      count <= '0;
      start_previous <= 1'b0;
      en <= 1'b0;
      sense <= 1'b0;
      strobe <= 1'b0;
      read_index <= 7'd0;
      addr <= 7'd0;
      captured <= 2'b00;
      shadow <= 64'd0;
      busy <= 1'b0;
      done <= 1'b0;
      read_error <= 1'b0;
      pair_mismatch <= 1'b0;
      mismatch_index <= 6'd0;
    end else begin
      start_previous <= start;

      case (state)
        IDLE: begin
          if (start && !start_previous) begin
            state <= POWER_UP;
            count <= COUNT_BITS'(WAKE - 1);
            en <= 1'b1;
            read_index <= 7'd0;
            addr <= fuse_address(7'd0);
            busy <= 1'b1;
            done <= 1'b0;
            read_error <= 1'b0;
            pair_mismatch <= 1'b0;
            mismatch_index <= 6'd0;
          end
        end

        POWER_UP: begin
          if (count == 0) begin
            state <= SETTLING;
            count <= COUNT_BITS'(FIRST_SETTLE - 1);
            sense <= 1'b1;
          end else begin
            count <= count - 1'b1;
          end
        end

        SETTLING: begin
          if (count == 0) begin
            state <= CAPTURE;
            strobe <= 1'b1;
          end else begin
            count <= count - 1'b1;
          end
        end

        // Capture q and qb into one register
        // The shadow bit, read_error and pair_mismatch are all derived from it a cycle
        // later, so a q edge right at the capture cannot reach them as different values.
        CAPTURE: begin
          state <= RELEASE;
          captured <= {q, qb};
        end

        // Store the fuse and compare the twins
        // Both outputs low is a latch that had not resolved, both high a latch fault.
        // The second twin is compared with the first twin's stored value, before the OR.
        RELEASE: begin
          if (read_index == LAST_READ) state <= POWER_DOWN;
          else state <= NEXT_ADDRESS;
          strobe <= 1'b0;
          sense <= 1'b0;
          if (!twin) begin
            shadow[bit_index] <= captured[1];
          end else begin
            shadow[bit_index] <= shadow[bit_index] | captured[1];
            if (captured[1] != shadow[bit_index] && !pair_mismatch) begin
              pair_mismatch <= 1'b1;
              mismatch_index <= bit_index;
            end
          end
          if (captured[1] == captured[0]) read_error <= 1'b1;
        end

        NEXT_ADDRESS: begin
          state <= NEXT_SENSE;
          read_index <= read_index + 1'b1;
          addr <= fuse_address(read_index + 1'b1);
        end

        NEXT_SENSE: begin
          state <= SETTLING;
          count <= COUNT_BITS'(SETTLE - 1);
          sense <= 1'b1;
        end

        POWER_DOWN: begin
          state <= IDLE;
          en <= 1'b0;
          read_index <= 7'd0;
          addr <= fuse_address(7'd0);
          busy <= 1'b0;
          done <= 1'b1;
        end
      endcase
    end
  end

  // Check parameters
  if (WAKE < 1 || SETTLE < 1 || FIRST_SETTLE < 1) begin : bad_parameters
    $error("WAKE, SETTLE and FIRST_SETTLE must be at least 1");
  end

endmodule

// Fuse bank read sequencer

`timescale 1ns / 1ps

module culfuse_seq #(
    parameter int WAKE = 3,
    parameter int SETTLE = 6,
    // The first bit after en waits longer, since its mirror diodes start from vdd
    parameter int FIRST_SETTLE = 9
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        q,
    input  logic        qb,
    output logic        en,
    output logic        sense,
    output logic [3:0]  addr,
    output logic        strobe,
    output logic [15:0] shadow,
    output logic        busy,
    output logic        done,
    output logic        read_error
);

  localparam int LONGEST_SETTLE = (FIRST_SETTLE > SETTLE) ? FIRST_SETTLE : SETTLE;
  localparam int COUNT_MAX = (WAKE > LONGEST_SETTLE) ? WAKE : LONGEST_SETTLE;
  localparam int COUNT_BITS = $clog2(COUNT_MAX + 1);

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
  logic [1:0] captured;
  logic [1:0] reset_sync;
  logic reset_n;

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
      addr <= 4'd0;
      captured <= 2'b00;
      shadow <= 16'd0;
      busy <= 1'b0;
      done <= 1'b0;
      read_error <= 1'b0;
    end else begin
      start_previous <= start;

      case (state)
        IDLE: begin
          if (start && !start_previous) begin
            state <= POWER_UP;
            count <= COUNT_BITS'(WAKE - 1);
            en <= 1'b1;
            addr <= 4'd0;
            busy <= 1'b1;
            done <= 1'b0;
            read_error <= 1'b0;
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
        // The shadow bit and read_error are both derived from it a cycle later, so a q
        // edge right at the capture cannot reach them as two different values.
        CAPTURE: begin
          state <= RELEASE;
          captured <= {q, qb};
        end

        // Store the bit and flag equal outputs
        // Both low is a latch that had not resolved, both high a latch fault.
        RELEASE: begin
          if (addr == 4'd15) state <= POWER_DOWN;
          else state <= NEXT_ADDRESS;
          strobe <= 1'b0;
          sense <= 1'b0;
          shadow[addr] <= captured[1];
          if (captured[1] == captured[0]) read_error <= 1'b1;
        end

        NEXT_ADDRESS: begin
          state <= NEXT_SENSE;
          addr <= addr + 1'b1;
        end

        NEXT_SENSE: begin
          state <= SETTLING;
          count <= COUNT_BITS'(SETTLE - 1);
          sense <= 1'b1;
        end

        POWER_DOWN: begin
          state <= IDLE;
          en <= 1'b0;
          addr <= 4'd0;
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

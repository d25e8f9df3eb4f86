// Behavioural fuse read path

`timescale 1ns / 1ps

module read_path_model #(
    parameter realtime RESOLVE = 5ns
) (
    input  logic        en,
    input  logic        sense,
    input  logic        strobe,
    input  logic [3:0]  addr,
    input  logic [15:0] fuses,
    output logic        q,
    output logic        qb
);

  logic resolved_value;

  initial begin
    q = 1'b0;
    qb = 1'b0;
  end

  // Resolve the latch after a strobe
  // A latch strobed without en and sense has no input current, so both
  // outputs stay low and the capture check sees an unresolved read.
  always @(posedge strobe) begin
    resolved_value = fuses[addr];
    if (en === 1'b1 && sense === 1'b1) begin
      #(RESOLVE);
      if (strobe === 1'b1) begin
        q = resolved_value;
        qb = !resolved_value;
      end
    end
  end

  // Clear both outputs while strobe is low
  always @(strobe) begin
    if (strobe !== 1'b1) begin
      q = 1'b0;
      qb = 1'b0;
    end
  end

endmodule

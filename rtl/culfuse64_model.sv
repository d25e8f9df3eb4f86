// Behavioural view of the culfuse64 bank

`timescale 1ns / 1ps

module culfuse64 #(
    // Bit n is 1 for a blown fuse at address n
    parameter logic [127:0] FUSES = 128'd0,
    // Strobe to resolved outputs, in ps so that no caller's timescale can rescale it
    parameter int RESOLVE_PS = 5000
) (
    input  wire en,
    input  wire sense,
    input  wire strobe,
    input  wire a0,
    input  wire a1,
    input  wire a2,
    input  wire a3,
    input  wire a4,
    input  wire a5,
    input  wire a6,
    output wire q,
    output wire qb
);

  logic read_current = 1'b0;
  logic fuse_value = 1'b0;
  wire armed;

  // Sample the path at the strobe
  // Without en and sense high no fuse current reaches the latch, so it never resolves.
  always @(posedge strobe) begin
    read_current = en === 1'b1 && sense === 1'b1;
    fuse_value = FUSES[{a6, a5, a4, a3, a2, a1, a0}];
  end

  // Resolve the latch
  // The latch is held reset while strobe or en is low. The delay rises after the
  // resolution time and falls at once, so each strobe waits the full time again.
  assign armed = strobe === 1'b1 && en === 1'b1 && read_current;
  wire #(RESOLVE_PS * 1ps, 0) resolved = armed;

  assign q = resolved && fuse_value;
  assign qb = resolved && !fuse_value;

endmodule

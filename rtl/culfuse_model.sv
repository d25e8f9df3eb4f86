// Behavioural view of the culfuse macro

`timescale 1ns / 1ps

module culfuse #(
    // Bit n is 1 for a blown fuse at address n
    parameter logic [15:0] FUSES = 16'h0000,
    // Strobe to resolved outputs, in ps so that no caller's timescale can rescale it
    parameter int RESOLVE_PS = 5000
) (
    inout  wire vdd,
    inout  wire vss,
    input  wire en,
    input  wire sense,
    input  wire strobe,
    input  wire a0,
    input  wire a1,
    input  wire a2,
    input  wire a3,
    inout  wire ibias,
    inout  wire vref,
    output wire q,
    output wire qb,
    inout  wire fuse0,
    inout  wire fuse1,
    inout  wire fuse2,
    inout  wire fuse3,
    inout  wire fuse4,
    inout  wire fuse5,
    inout  wire fuse6,
    inout  wire fuse7,
    inout  wire fuse8,
    inout  wire fuse9,
    inout  wire fuse10,
    inout  wire fuse11,
    inout  wire fuse12,
    inout  wire fuse13,
    inout  wire fuse14,
    inout  wire fuse15
);

  logic read_current = 1'b0;
  logic fuse_value = 1'b0;
  wire armed;

  // Sample the path at the strobe
  // Without en and sense high no fuse current reaches the latch, so it never resolves.
  always @(posedge strobe) begin
    read_current = en === 1'b1 && sense === 1'b1;
    fuse_value = FUSES[{a3, a2, a1, a0}];
  end

  // Resolve the latch
  // The latch is held reset while strobe or en is low. The delay rises after the
  // resolution time and falls at once, so each strobe waits the full time again.
  assign armed = strobe === 1'b1 && en === 1'b1 && read_current;
  wire #(RESOLVE_PS * 1ps, 0) resolved = armed;

  assign q = resolved && fuse_value;
  assign qb = resolved && !fuse_value;

endmodule

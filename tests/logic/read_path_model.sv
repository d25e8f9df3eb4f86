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
    input  logic [15:0] undecided,
    input  logic [15:0] both_high,
    input  logic [15:0] late,
    input  realtime     late_resolve,
    input  logic        late_last,
    output logic        q,
    output logic        qb
);

  logic resolved_value;
  logic resolved_high;
  realtime resolve_time;

  initial begin
    q = 1'b0;
    qb = 1'b0;
  end

  // Resolve the latch after a strobe
  // A latch strobed without en and sense has no input current, so both
  // outputs stay low and the capture check sees an unresolved read.
  // An undecided address keeps both outputs low, a faulty one raises both,
  // and a late one resolves after late_resolve in place of RESOLVE.
  always @(posedge strobe) begin
    resolved_value = fuses[addr];
    resolved_high = both_high[addr];
    resolve_time = late[addr] ? late_resolve : RESOLVE;
    if (en === 1'b1 && sense === 1'b1 && undecided[addr] !== 1'b1) begin
      #(resolve_time);

      // Yield to the clock edge of the same time step
      // With late_last set, a late address resolves after every flop triggered in
      // that step has sampled, so an edge on the capture edge is missed by the capture.
      if (late[addr] === 1'b1 && late_last === 1'b1) #0;

      if (strobe === 1'b1) begin
        q = resolved_value || resolved_high;
        qb = !resolved_value || resolved_high;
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

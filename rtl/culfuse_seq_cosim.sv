// Sequencer wrapper for co-simulation

`timescale 1ns / 1ps

module culfuse_seq_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic q,
    input  logic qb,
    output logic en,
    output logic sense,
    output logic strobe,
    output logic a0,
    output logic a1,
    output logic a2,
    output logic a3,
    output logic shadow0,
    output logic shadow1,
    output logic shadow2,
    output logic shadow3,
    output logic shadow4,
    output logic shadow5,
    output logic shadow6,
    output logic shadow7,
    output logic shadow8,
    output logic shadow9,
    output logic shadow10,
    output logic shadow11,
    output logic shadow12,
    output logic shadow13,
    output logic shadow14,
    output logic shadow15,
    output logic busy,
    output logic done,
    output logic read_error
);

  logic [3:0] addr;
  logic [15:0] shadow;

  culfuse_seq sequencer (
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

  // Split the vectors into single-bit ports
  // d_cosim maps vector bits most significant first, so every port is kept
  // one bit wide to make the order on the instance line explicit.
  assign {a3, a2, a1, a0} = addr;
  assign {shadow15, shadow14, shadow13, shadow12, shadow11, shadow10, shadow9, shadow8} = shadow[15:8];
  assign {shadow7, shadow6, shadow5, shadow4, shadow3, shadow2, shadow1, shadow0} = shadow[7:0];

endmodule

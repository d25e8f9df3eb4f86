// Bank sequencer wrapper for co-simulation

`timescale 1ns / 1ps

module culfuse64_seq_cosim (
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
    output logic a4,
    output logic a5,
    output logic a6,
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
    output logic shadow16,
    output logic shadow17,
    output logic shadow18,
    output logic shadow19,
    output logic shadow20,
    output logic shadow21,
    output logic shadow22,
    output logic shadow23,
    output logic shadow24,
    output logic shadow25,
    output logic shadow26,
    output logic shadow27,
    output logic shadow28,
    output logic shadow29,
    output logic shadow30,
    output logic shadow31,
    output logic shadow32,
    output logic shadow33,
    output logic shadow34,
    output logic shadow35,
    output logic shadow36,
    output logic shadow37,
    output logic shadow38,
    output logic shadow39,
    output logic shadow40,
    output logic shadow41,
    output logic shadow42,
    output logic shadow43,
    output logic shadow44,
    output logic shadow45,
    output logic shadow46,
    output logic shadow47,
    output logic shadow48,
    output logic shadow49,
    output logic shadow50,
    output logic shadow51,
    output logic shadow52,
    output logic shadow53,
    output logic shadow54,
    output logic shadow55,
    output logic shadow56,
    output logic shadow57,
    output logic shadow58,
    output logic shadow59,
    output logic shadow60,
    output logic shadow61,
    output logic shadow62,
    output logic shadow63,
    output logic pair_mismatch,
    output logic mismatch_index0,
    output logic mismatch_index1,
    output logic mismatch_index2,
    output logic mismatch_index3,
    output logic mismatch_index4,
    output logic mismatch_index5,
    output logic busy,
    output logic done,
    output logic read_error
);

  logic [6:0] addr;
  logic [63:0] shadow;
  logic [5:0] mismatch_index;

  culfuse64_seq sequencer (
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

  // Split the vectors into single-bit ports
  // d_cosim maps vector bits most significant first, so every port is kept
  // one bit wide to make the order on the instance line explicit.
  assign {a6, a5, a4, a3, a2, a1, a0} = addr;
  assign {shadow63, shadow62, shadow61, shadow60, shadow59, shadow58, shadow57, shadow56} = shadow[63:56];
  assign {shadow55, shadow54, shadow53, shadow52, shadow51, shadow50, shadow49, shadow48} = shadow[55:48];
  assign {shadow47, shadow46, shadow45, shadow44, shadow43, shadow42, shadow41, shadow40} = shadow[47:40];
  assign {shadow39, shadow38, shadow37, shadow36, shadow35, shadow34, shadow33, shadow32} = shadow[39:32];
  assign {shadow31, shadow30, shadow29, shadow28, shadow27, shadow26, shadow25, shadow24} = shadow[31:24];
  assign {shadow23, shadow22, shadow21, shadow20, shadow19, shadow18, shadow17, shadow16} = shadow[23:16];
  assign {shadow15, shadow14, shadow13, shadow12, shadow11, shadow10, shadow9, shadow8} = shadow[15:8];
  assign {shadow7, shadow6, shadow5, shadow4, shadow3, shadow2, shadow1, shadow0} = shadow[7:0];
  assign {mismatch_index5, mismatch_index4, mismatch_index3, mismatch_index2, mismatch_index1, mismatch_index0} = mismatch_index;

endmodule

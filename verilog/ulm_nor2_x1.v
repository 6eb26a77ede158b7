// Static two-input NOR, the inverting output gate of the f10 OR stage.
`timescale 1ns / 1ps
module ulm_nor2_x1 (
    input  A,
    input  B,
    output Y
);
  assign Y = ~(A | B);
endmodule

// Static inverter.
`timescale 1ns / 1ps
module ulm_inv_x1 (
    input  A,
    output Y
);
  assign Y = ~A;
endmodule

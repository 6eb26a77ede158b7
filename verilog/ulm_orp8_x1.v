// Eight-input N-block OR, evaluated while CLK is high and held while it is low.
`timescale 1ns / 1ps
module ulm_orp8_x1 (
    input      A0,
    input      A1,
    input      A2,
    input      A3,
    input      A4,
    input      A5,
    input      A6,
    input      A7,
    input      CLK,
    output reg Y
);
  always @(posedge CLK)
    Y <= A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7;
endmodule

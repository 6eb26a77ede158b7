// Four-input P-block AND, evaluated while CLK is low and held while it is high.
`timescale 1ns / 1ps
module ulm_andp4_x1 (
    input      A0,
    input      A1,
    input      A2,
    input      A3,
    input      CLK,
    output reg Y
);
  always @(negedge CLK)
    Y <= A0 & A1 & A2 & A3;
endmodule

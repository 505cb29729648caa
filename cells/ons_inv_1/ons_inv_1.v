// ons_inv_1: inverter, Y = !A. Hand-written functional model (no timing).
`timescale 1ns/1ps
module ons_inv_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule

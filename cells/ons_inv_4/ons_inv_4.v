// ons_inv_4: inverter, Y = !A (4x drive). Hand-written functional model (no timing).
`timescale 1ns/1ps
module ons_inv_4 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule

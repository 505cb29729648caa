// ons_dly2_1: delay cell, X = A. Hand-written functional model (no timing; the delay is in the Liberty).
`timescale 1ns/1ps
module ons_dly2_1 (A, X);
  input A;
  output X;
  assign X = A;
endmodule

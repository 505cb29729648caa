// ons_buf_8: buffer, X = A (8x drive, two stages). Hand-written functional model (no timing).
`timescale 1ns/1ps
module ons_buf_8 (A, X);
  input A;
  output X;
  assign X = A;
endmodule

// ons_tie: tie-high and tie-low, HI = 1, LO = 0. Hand-written functional model (no timing).
`timescale 1ns/1ps
module ons_tie (HI, LO);
  output HI, LO;
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule

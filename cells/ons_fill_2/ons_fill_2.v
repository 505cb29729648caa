// ons_fill_2: filler. Physical only: no logic, no ports.
`timescale 1ns/1ps
module ons_fill_2 ();
endmodule

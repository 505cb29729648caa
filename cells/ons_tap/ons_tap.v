// ons_tap: substrate and NWell ties. Physical only: no logic, no ports.
`timescale 1ns/1ps
module ons_tap ();
endmodule

// ons_sdff_u_1: semidynamic flip-flop (unconditional shutoff, S = !CKD), Q_N = !D at the rising CLK edge.
// Hand-written functional model: a positive-edge register on a reg, as the kit's models keep their
// state; Q_N is unknown (x) until the first rising edge of CLK. No reset.
// Timing checks in the kit's form: the register samples CLK_d and D_d, the copies of CLK and D that
// $setuphold delays where the window lies off the clock edge (negative setup or hold); a toggle of
// `notifier` (a timing check failed) makes the stored value unknown (x). The figures here are
// zeros; lib/onslew.v carries this model with the figures of the typ Liberty, and with a
// behavioural stand-in for the checks that Icarus runs (python3 -m onslew.views.verilog).
`timescale 1ns/1ps
module ons_sdff_u_1 (CLK, D, Q_N);
  input CLK, D;
  output Q_N;
  reg iqn;
  reg notifier;
  wire CLK_d, D_d;

  initial iqn = 1'bx;
  always @(posedge CLK_d)
    iqn <= ~D_d;
  always @(notifier)
    iqn <= 1'bx;
  buf (Q_N, iqn);

  specify
    (posedge CLK => (Q_N -: D)) = (0, 0);
    $setuphold(posedge CLK, posedge D, 0, 0, notifier,,, CLK_d, D_d);
    $setuphold(posedge CLK, negedge D, 0, 0, notifier,,, CLK_d, D_d);
    $width(posedge CLK, 0, 0, notifier);
    $width(negedge CLK, 0, 0, notifier);
  endspecify
endmodule

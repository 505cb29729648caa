// ons_sdff_1: semidynamic flip-flop (conditional shutoff, S = NAND(CKD, X)), Q_N = !D at the rising CLK edge.
// Hand-written functional model: a positive-edge register on a reg, as the kit's models keep their
// state; Q_N is unknown (x) until the first rising edge of CLK. No reset, no notifier.
`timescale 1ns/1ps
module ons_sdff_1 (CLK, D, Q_N);
  input CLK, D;
  output Q_N;
  reg iqn;

  initial iqn = 1'bx;
  always @(posedge CLK)
    iqn <= ~D;
  buf (Q_N, iqn);

  // Timing skeleton, zero delays: the next issue fills the delays (and the setup/hold checks)
  // from our Liberty (cell_rise / cell_fall of Q_N from CLK, rising_edge, negative sense to D).
  specify
    (posedge CLK => (Q_N -: D)) = (0, 0);
  endspecify
endmodule

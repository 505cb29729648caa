# HAND-WRITTEN test case for tests/test_seqverilog.py: the constraint tables of
# seqverilog_register.lib.tmpl (ns). Rows: constrained pin (D, or CLK for mpw) transition,
# columns: CLK transition, on the kit's 4x4 constraint indices. Every entry distinct, so that
# reading the wrong entry changes a number. At [0][0] (the entry nearest the registers' clk->Q point,
# onslew.views.verilog.SEQ_POINT: clock transition 0.0186 ns, the first constraint index): setup negative
# (D may change up to 43 / 28 ps after CLK), hold positive.
# Each variant adds `shift` to every setup entry and subtracts it from every hold entry: the
# same windows, moved `shift` earlier.
setup_rise:
  - [-0.043, -0.006, -0.061, -0.077]
  - [-0.011, 0.018, -0.034, -0.052]
  - [0.012, 0.041, -0.009, -0.026]
  - [0.068, 0.097, 0.047, 0.031]
hold_rise:
  - [0.121, 0.103, 0.139, 0.158]
  - [0.114, 0.092, 0.133, 0.151]
  - [0.089, 0.071, 0.108, 0.126]
  - [0.062, 0.044, 0.081, 0.099]
setup_fall:
  - [-0.028, 0.009, -0.047, -0.064]
  - [0.004, 0.031, -0.015, -0.033]
  - [0.027, 0.056, 0.006, -0.012]
  - [0.083, 0.113, 0.062, 0.045]
hold_fall:
  - [0.097, 0.082, 0.117, 0.136]
  - [0.093, 0.074, 0.112, 0.131]
  - [0.076, 0.057, 0.095, 0.114]
  - [0.052, 0.033, 0.071, 0.089]
mpw_high: [0.153, 0.131, 0.187, 0.229]
mpw_low: [0.137, 0.117, 0.169, 0.208]
variants:
  negative_setup: 0.0      # windows (+0.043, +0.121) D rising, (+0.028, +0.097) D falling
  positive: 0.07           # (-0.027, +0.051), (-0.042, +0.027)
  negative_hold: 0.14      # (-0.097, -0.019), (-0.112, -0.043)

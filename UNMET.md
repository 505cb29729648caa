# Figures not yet met

The one list of targets the library does not meet yet. CI prints it on every run; nothing
else in the project may be skipped or marked as expected to fail. No release is cut while a
row stands here. Add a row when a figure is found short; delete it in the change that meets it.

| figure | target | measured | where it is checked | since |
|---|---|---|---|---|
| our bench reproduces the kit's Liberty for `sg13g2_inv_1` (bench run on the kit cell's Magic extraction) | each table figure within 2 % | 0.82-1.23 of the kit's figure over the table corners (within 0.2 % only at 0.0186 ns / 0.3 pF); our linear input ramp is not the kit's waveform | `lib/calibration.yaml`, `lib/REPORT.md` (`make calibrate`) | 2026-12-16 |
| `ons_sdff_1` clk->Q_N against `sg13g2_dfrbp_1` clk->Q, both Magic R+C extracted, typ, 10 fF, worse edge (`sdff_targets.clk_to_out_ratio_max`) | at most 0.65 | 0.876 (Q_N fall 0.196 ns against Q fall 0.224 ns; Q_N rise 0.584); the schematic alone gave 0.63 on that edge | `lib/sequential.yaml`, `lib/REPORT.md` (`python3 -m onslew.seqcmp`), `tests/test_seqcmp.py` | 2026-12-16 |
| `ons_sdff_u_1` clk->Q_N against `sg13g2_dfrbp_1` clk->Q, same bench (`sdff_targets.clk_to_out_ratio_max`) | at most 0.65 | 0.794 (Q_N fall 0.178 ns against 0.224 ns; rise 0.602) | `lib/sequential.yaml`, `lib/REPORT.md`, `tests/test_seqcmp.py` | 2026-12-16 |

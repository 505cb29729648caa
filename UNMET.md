# Figures not yet met

The one list of targets the library does not meet yet. CI prints it on every run; nothing
else in the project may be skipped or marked as expected to fail. No release is cut while a
row stands here. Add a row when a figure is found short; delete it in the change that meets it.

| figure | target | measured | where it is checked | since |
|---|---|---|---|---|
| our bench reproduces the kit's Liberty for `sg13g2_inv_1` (bench run on the kit cell's Magic extraction) | each table figure within 2 % | 0.82-1.23 of the kit's figure over the table corners (within 0.2 % only at 0.0186 ns / 0.3 pF); our linear input ramp is not the kit's waveform | `lib/calibration.yaml`, `lib/REPORT.md` (`make calibrate`) | 2026-12-16 |

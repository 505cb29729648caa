# The same three statements, written so that the rules can hold them

## What `make` does

`make` in a clean clone of 4a904ab on 8 cores: 86 steps, 453 s wall, 49.7 CPU-min; runs:
ngspice 4772.

Everything is sg13_lv, 1.2 V, one finger; W 0.30-1.20 um (NMOS) and 0.30-1.50 um (PMOS).
No test holds these limits; the kit's LVS holds the layout to the CDL
(`tests/test_cells.py::test_lvs`).

Tests that need no kit (marked `kitfree`: 687 of 1438 by `pytest --collect-only -q -m kitfree`
at 08344d7) run without it (`test_kitfree_tests_run_without_the_kit`).

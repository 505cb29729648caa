# Planted faults of lab 1 (the SDFF)

Each script writes a damaged copy of the reference layout (`labs/sdff/reference/layout.py`, the
library's own cell of the lab) with the project's damage functions (`onslew/library/damage.py`), or rebuilds
the reference from a damaged copy of its hand CDL. No GDS is committed: the scripts are.

    python3 tests/cases/labs/sdff/<fault>.py REFERENCE.gds OUT.gds

`labs/sdff/lab.yaml` (`faults:`) says which criterion each must fail and what its message must
name; `tests/test_labs.py` grades them all and checks it.

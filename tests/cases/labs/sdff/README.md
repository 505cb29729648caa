# Planted faults of lab 1 (the SDFF)

Each script writes a faulty layout of the lab's cell. Four damage a copy of the
reference layout (`labs/sdff/reference/layout.py`, the library's own cell of the lab) with the
project's damage functions (`onslew/library/damage.py`). The other three: `strong_keeper.py`
rebuilds the reference from a damaged copy of its hand CDL (`damage.cdl_like`),
`label_layer.py` moves the reference's Q_N label to Metal2.text itself (gdstk), and
`other_cell.py` writes the library's other register with the same pins under
the lab cell's name (it does not read REFERENCE.gds). No GDS is committed: the scripts are.

    python3 tests/cases/labs/sdff/<fault>.py REFERENCE.gds OUT.gds

`labs/sdff/lab.yaml` (`faults:`) says which criterion each must fail and what its message must
name; `tests/test_labs.py` grades them all and checks it (`test_fault_fails_its_criterion`).

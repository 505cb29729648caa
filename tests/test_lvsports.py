"""The case with a known answer `c-lvs-ports` (../shared/cases/c-lvs-ports/, its README says the
input and what must come out): copies of a cell's hand CDL, each with one change (two ports
swapped on the .SUBCKT line; one device's W or L one grid step off). Each copy, against the
library's own layout of its cell in the row LVS checks it in (between taps), instantiated by
position in the order of the cell's Verilog model (onslew.library.netlist.row_cdl), fails the
kit's LVS; the rest of that layout's sign-off that reads a CDL passes against the copy (the pin
labels, the extraction's device count: test_cells.lvs_alone). The unchanged CDL matches the same
layout: test_cells.py's test_lvs, in the same run.

The copies are read from the case folder, never stored here; a missing folder, or one with no
copy, fails. Cost: one kit LVS run a copy (about 4.5 s each) and the cell's Magic extraction."""
import re

import pytest

from onslew.library.cells import names
from onslew.library.netlist import cdl_path, device_lines, port_order_problems
from onslew.pdk.spec import case_dir

CASE = "c-lvs-ports"


def copies():
    """[(cell, path)] of the CDL copies of the case, the cell read from the copy's .SUBCKT line
    (a library cell); [None] when there are none (the test then fails, never skips)."""
    try:
        d = case_dir(CASE)
    except Exception:        # noqa: BLE001 - the test that asks says why
        return [None]
    out = []
    for p in sorted(d.glob("*.cdl")):
        subs = [n for n in re.findall(r"^\.SUBCKT\s+(\S+)", p.read_text(), re.M | re.I) if n in names()]
        out.append((subs[0] if len(subs) == 1 else None, p))
    return out or [None]


def test_case_is_there():
    """The case folder exists and holds copies (a missing case is an error, never a pass)."""
    d = case_dir(CASE)
    assert list(d.glob("*.cdl")), f"{d} holds no CDL copy"


@pytest.mark.parametrize("copy", copies(), ids=lambda c: c[1].name if c else "none")
def test_copy_fails_lvs_alone(lvs_case, spice, copy):
    from test_cells import case_dir as run_folder, lvs_against, lvs_alone
    assert copy, f"no CDL copy of one library cell in {CASE} (or the case is missing)"
    cell, path = copy
    assert cell, f"{path}: its .SUBCKT lines name no single cell of the library"
    hand = cdl_path(cell)
    changed = (device_lines(path, cell) != device_lines(hand, cell)) or bool(port_order_problems(cell, path))
    assert changed, f"{path} differs from {hand} in neither a device line nor its port order"
    ok, rd = lvs_against(lvs_case, cell, path, run_folder(f"lvsports_{path.stem}"), f"t_lvsports_{path.stem}")
    assert not ok, f"the kit's LVS matched {cell}'s layout against {path}: {rd}"
    assert lvs_alone(cell, lvs_case[cell][0], path, spice) == []

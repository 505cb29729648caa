"""lib/onslew.lef: committed = regenerated, and every PIN agrees with the GDS.

The check (tests/lefcheck.py) is independent of onslew.views.lef: its own LEF parser, and the GDS
read with gdstk (onslew.views.lef reads it with klayout.db). It is shown catching three faults
planted in the fresh LEF of the whole library, each in one pin of one cell (CELL, the first
combinational cell): its input's first RECT moved one site over; that RECT moved onto the
output's bar (right metal, wrong net); the output's PIN taken out. For each, the damaged
(cell, pin) is the only one reported: every other pin of that cell and every pin of every
other cell passes."""
import re

import pytest

from lefcheck import check_lef
from onslew import BUILD, ROOT
from onslew.library.cells import desc, names, of_kind, view_order
from onslew.library.netlist import pininfo
from onslew.pdk.template import T

LEF = ROOT / "lib" / "onslew.lef"


@pytest.fixture(scope="module")
def fresh_lef(cells):
    from onslew.views.lef import write
    return write(BUILD / "lef" / "test_lef_onslew.lef", cells.all())


def _gds(cells):
    return {c: p for c, (_, p) in cells.all().items()}


CELL = of_kind("combinational")[0]          # the cell the planted LEF faults hit
IN = next(p for p, k in pininfo(CELL).items() if k == "I")
OUT = next(p for p, k in pininfo(CELL).items() if k == "O")


def test_committed_lef_is_current(fresh_lef):
    assert LEF.exists(), "lib/onslew.lef is not committed: run python3 -m onslew.views.lef"
    assert LEF.read_bytes() == fresh_lef.read_bytes(), \
        "lib/onslew.lef differs from the regenerated one: run python3 -m onslew.views.lef"


def test_lef_regeneration_is_deterministic(cells, fresh_lef):
    from onslew.views.lef import lef_text
    assert lef_text(cells.all()) == fresh_lef.read_text()


def test_lef_site_and_classes(fresh_lef):
    text = fresh_lef.read_text()
    assert re.search(rf"SITE {T.site}\s+CLASS CORE ;\s+SYMMETRY Y ;\s+SIZE {T.W:.3f} BY {T.H:.3f} ;", text)
    assert re.findall(r"^MACRO (\S+)$", text, re.M) == view_order()
    assert sorted(view_order()) == names()
    direction = {"I": "INPUT", "O": "OUTPUT"}
    for cell in names():
        d = desc(cell)
        cls = d["lef_class"] if d["kind"] == "physical" else "CORE"
        assert re.search(rf"MACRO {cell}\s+CLASS {cls} ;", text), cell
        body = text.split(f"MACRO {cell}\n")[1].split(f"END {cell}\n")[0]
        for pin, k in pininfo(cell).items():
            if k in direction:
                assert re.search(rf"PIN {pin}\s+DIRECTION {direction[k]} ;\s+USE SIGNAL ;", body), (cell, pin)
        assert re.search(r"PIN VDD\s+DIRECTION INOUT ;\s+USE POWER ;\s+SHAPE ABUTMENT ;", body), cell
        assert re.search(r"PIN VSS\s+DIRECTION INOUT ;\s+USE GROUND ;\s+SHAPE ABUTMENT ;", body), cell


def test_lef_pins_match_gds(cells, fresh_lef):
    assert check_lef(fresh_lef.read_text(), _gds(cells)) == []


def _move_first_rect(text, cell, pin, dx):
    """The LEF with the first RECT of cell/pin shifted by dx um."""
    head, rest = text.split(f"MACRO {cell}\n", 1)
    before, after = rest.split(f"  PIN {pin}\n", 1)
    m = re.search(r"RECT (\S+) (\S+) (\S+) (\S+) ;", after)
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    new = f"RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;"
    return head + f"MACRO {cell}\n" + before + f"  PIN {pin}\n" + after[:m.start()] + new + after[m.end():]


def test_check_catches_moved_pin(cells, fresh_lef):
    bad_text = _move_first_rect(fresh_lef.read_text(), CELL, IN, T.W)
    bad = check_lef(bad_text, _gds(cells))
    assert (CELL, IN) in {(c, p) for c, p, _ in bad}, bad
    whats = [w for c, p, w in bad if (c, p) == (CELL, IN)]
    assert any("not on its 8/2 shape" in w for w in whats) and any("not in the LEF" in w for w in whats)
    assert {(c, p) for c, p, _ in bad} == {(CELL, IN)}, bad


def _first_rect(text, cell, pin):
    body = text.split(f"MACRO {cell}\n")[1].split(f"  PIN {pin}\n")[1]
    return [float(v) for v in re.search(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body).groups()]


def test_check_catches_pin_on_other_net(cells, fresh_lef):
    # the input's first rect moved onto the output's bar (right metal, wrong net)
    text = fresh_lef.read_text()
    dx = _first_rect(text, CELL, OUT)[0] - _first_rect(text, CELL, IN)[0]
    assert dx != 0
    bad_text = _move_first_rect(text, CELL, IN, dx)
    x0, y0, x1, y1 = _first_rect(bad_text, CELL, IN)
    ox0, oy0, ox1, oy1 = _first_rect(text, CELL, OUT)
    assert ox0 <= x0 and x1 <= ox1 and oy0 <= y0 and y1 <= oy1, "the moved rect is not on the output's bar"
    bad = check_lef(bad_text, _gds(cells))
    assert {(c, p) for c, p, _ in bad} == {(CELL, IN)}, bad
    whats = [w for _, _, w in bad]
    assert any("not on its 8/2 shape" in w for w in whats), bad


def test_check_catches_missing_pin(cells, fresh_lef):
    text = fresh_lef.read_text()
    head, rest = text.split(f"MACRO {CELL}\n", 1)
    a0 = rest.index(f"  PIN {OUT}\n")
    a1 = rest.index(f"  END {OUT}\n") + len(f"  END {OUT}\n")
    bad_text = head + f"MACRO {CELL}\n" + rest[:a0] + rest[a1:]
    assert f"  PIN {OUT}\n" not in bad_text.split(f"MACRO {CELL}\n")[1].split(f"END {CELL}\n")[0]
    bad = check_lef(bad_text, _gds(cells))
    assert {(c, p) for c, p, _ in bad} == {(CELL, OUT)}, bad
    assert all("not in the LEF" in w for _, _, w in bad), bad

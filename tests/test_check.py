"""The checker CLI (python3 -m onslew.check CELL GDS): our own layouts pass every step; bad inputs
exit 2 with a clear message before any step; damaged layouts fail the step that should see it.
Damaged copies are written at test time from the built GDS into this worker's build folder."""
import subprocess
import sys

import klayout.db as db
import pytest

from onslew import BUILD, ROOT
from onslew.rules import layer
from onslew.template import T

STEPS = ["DRC", "LVS", "EXTRACT", "FUNC"]


def cli(cell, gds):
    p = subprocess.run([sys.executable, "-m", "onslew.check", cell, str(gds)], cwd=ROOT,
                       capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def verdicts(out, cell):
    """[(step, PASS|FAIL, detail)] from the verdict lines."""
    res = []
    for line in out.splitlines():
        w = line.split(None, 4)
        if len(w) >= 4 and w[0] == "check" and w[1] == cell and w[2] in STEPS:
            res.append((w[2], w[3], w[4] if len(w) > 4 else ""))
    return res


def case_dir():
    d = BUILD / "test_check"
    d.mkdir(parents=True, exist_ok=True)
    return d


def edited(src, name, fn):
    """A copy of the GDS src with fn(layout) applied, written to the test folder."""
    ly = db.Layout()
    ly.read(str(src))
    fn(ly)
    out = case_dir() / name
    ly.write(str(out))
    return out


def li(ly, name):
    return ly.layer(*layer(name))


@pytest.fixture(scope="module")
def gds(cells):
    return {c: p for c, (_, p) in cells.items()}


# -- good layouts --------------------------------------------------------------------------

def _assert_all_pass(rc, out, err, cell):
    v = verdicts(out, cell)
    assert rc == 0, out + err
    assert [s for s, _, _ in v] == ["DRC", "LVS", "EXTRACT", "FUNC", "FUNC"], out
    assert all(r == "PASS" for _, r, _ in v), out
    assert "0 markers" in v[0][2]


def test_own_inverter_passes(gds):
    before = gds["ons_inv_1"].read_bytes()
    p = case_dir() / "check_own_inv.gds"        # a private copy, to see that it is only read
    p.write_bytes(before)
    mtime = p.stat().st_mtime_ns
    rc, out, err = cli("ons_inv_1", p)
    _assert_all_pass(rc, out, err, "ons_inv_1")
    assert "typ_1p20V_25C: 5 vectors match" in out and "slow_1p08V_125C: 5 vectors match" in out
    assert p.read_bytes() == before and p.stat().st_mtime_ns == mtime


def test_clashing_names_and_other_dbu_pass(gds):
    """The cell's contacts moved into a subcell named ons_tap; a stray cell named
    ons_inv_1_taps; database unit 0.5 nm. The checker renames and still passes."""
    src = db.Layout()
    src.read(str(gds["ons_inv_1"]))
    ly = db.Layout()
    ly.dbu = src.dbu / 2
    junk = ly.create_cell("ons_inv_1_taps")
    junk.shapes(li(ly, "Metal1.drawing")).insert(db.DBox(0, 0, 1, 1))
    inv = ly.create_cell("ons_inv_1")
    inv.copy_tree(src.cell("ons_inv_1"))
    sub = ly.create_cell("ons_tap")
    cont = li(ly, "Cont.drawing")
    sub.shapes(cont).insert(inv.shapes(cont))
    inv.shapes(cont).clear()
    inv.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(0, 0)))
    p = case_dir() / "check_clash.gds"
    ly.write(str(p))
    rc, out, err = cli("ons_inv_1", p)
    _assert_all_pass(rc, out, err, "ons_inv_1")


def test_own_fill_passes_and_supply_short_fails(gds):
    rc, out, err = cli("ons_fill_1", gds["ons_fill_1"])
    _assert_all_pass(rc, out, err, "ons_fill_1")
    assert "no signal pins (physical cell)" in out

    def short(ly):       # a Metal1 bar from the VSS rail to the VDD rail: DRC-clean, LVS must see it
        c = ly.cell("ons_fill_1")
        x = T.W / 2
        c.shapes(li(ly, "Metal1.drawing")).insert(db.DBox(x - T.pin_w / 2, 0, x + T.pin_w / 2, T.H))
    rc, out, err = cli("ons_fill_1", edited(gds["ons_fill_1"], "check_fill_short.gds", short))
    assert rc == 1, out + err
    v = dict((s, r) for s, r, _ in verdicts(out, "ons_fill_1"))
    assert v["LVS"] == "FAIL", out


# -- damaged layouts -----------------------------------------------------------------------

def test_poly_contact_removed_fails_lvs(gds):
    def cut(ly):
        c = ly.cell("ons_inv_1")
        poly = db.Region(c.shapes(li(ly, "GatPoly.drawing")))
        act = db.Region(c.shapes(li(ly, "Activ.drawing")))
        conts = c.shapes(li(ly, "Cont.drawing"))
        gone = [s for s in conts.each()
                if not poly.interacting(db.Region(s.polygon)).is_empty()
                and act.interacting(db.Region(s.polygon)).is_empty()]
        assert len(gone) == 1          # the contact of A on its poly pad
        for s in gone:
            conts.erase(s)
    rc, out, err = cli("ons_inv_1", edited(gds["ons_inv_1"], "check_nopolycont.gds", cut))
    assert rc == 1, out + err
    v = verdicts(out, "ons_inv_1")
    assert ("LVS", "FAIL") in [(s, r) for s, r, _ in v], out
    assert [s for s, _, _ in v] == ["DRC", "LVS", "EXTRACT", "FUNC", "FUNC"]   # every step reported
    assert "check ons_inv_1 FAIL" in out


def test_drc_failure_is_itemised(gds):
    def narrow(ly):       # a Metal1 sliver far below the minimum width, inside the cell
        c = ly.cell("ons_inv_1")
        c.shapes(li(ly, "Metal1.drawing")).insert(db.DBox(0.6, 2.0, 0.6 + 0.02, 2.5))
    rc, out, err = cli("ons_inv_1", edited(gds["ons_inv_1"], "check_sliver.gds", narrow))
    assert rc == 1
    drc = [d for s, r, d in verdicts(out, "ons_inv_1") if s == "DRC"]
    assert drc and "M1.a" in drc[0] and not drc[0].startswith("0 markers"), out
    assert "check ons_inv_1 DRC      FAIL" in out


# -- bad inputs: exit 2 before any step ------------------------------------------------------

def _input_error(cell, path, *phrases):
    rc, out, err = cli(cell, path)
    assert rc == 2, out + err
    assert verdicts(out, cell) == []          # no step ran
    assert err.startswith("check: error:"), err
    for ph in phrases:
        assert ph in err, err
    return err


def test_missing_file():
    _input_error("ons_inv_1", case_dir() / "no_such.gds", "no such file")


def test_unknown_cell(gds):
    _input_error("ons_nand9", gds["ons_inv_1"], "not a cell of the library", "ons_inv_1, ons_tap")


def test_text_file():
    p = case_dir() / "check_text.gds"
    p.write_text("this is not a layout\n")
    _input_error("ons_inv_1", p, "not a GDSII stream", "text file")


def test_truncated_gds(gds):
    data = gds["ons_inv_1"].read_bytes()
    for cut in (len(data) // 2, len(data) - 4, len(data) - 1):
        p = case_dir() / f"check_trunc_{cut}.gds"
        p.write_bytes(data[:cut])
        _input_error("ons_inv_1", p, "truncated")


def test_wrong_top_cell(gds):
    p = edited(gds["ons_inv_1"], "check_renamed.gds",
               lambda ly: setattr(ly.cell("ons_inv_1"), "name", "my_inverter"))
    _input_error("ons_inv_1", p, "no cell named ons_inv_1", "my_inverter")


def test_missing_pin_label(gds):
    def drop(ly):
        sh = ly.cell("ons_inv_1").shapes(li(ly, "Metal1.text"))
        a = [s for s in sh.each() if s.is_text() and s.text.string == "A"]
        assert len(a) == 1
        sh.erase(a[0])
    _input_error("ons_inv_1", edited(gds["ons_inv_1"], "check_nolabel.gds", drop),
                 "lacks a pin label A", "labels there: VDD, VSS, Y")


def test_label_off_metal(gds):
    def move(ly):
        sh = ly.cell("ons_inv_1").shapes(li(ly, "Metal1.text"))
        for s in sh.each():
            if s.is_text() and s.text.string == "Y":
                s.text = db.Text("Y", db.Trans(0, -10000))
    _input_error("ons_inv_1", edited(gds["ons_inv_1"], "check_offlabel.gds", move),
                 "pin label Y", "does not sit on a Metal1 shape")


def test_no_outline(gds):
    p = edited(gds["ons_inv_1"], "check_nobnd.gds",
               lambda ly: ly.cell("ons_inv_1").shapes(li(ly, "prBoundary.boundary")).clear())
    _input_error("ons_inv_1", p, "no cell outline")

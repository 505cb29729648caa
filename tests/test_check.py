"""The checker CLI (python3 -m onslew.pipeline.check CELL GDS): bad inputs exit 2 with a clear message
before any step; an input with clashing names and another database unit still passes; a supply
short in a filler fails LVS. (Every cell's own layout passing, and the faults each cell.yaml
plants, are test_cells.) The cells are picked by kind, never by name. Damaged copies are written
at test time from the built GDS into this worker's build folder.

A missing program: each one of the checker's needed_tools taken off PATH in turn
(tests/pathwithout.py) is exit 3 naming it, no verdict line (about 2 CPU-s each); one gone
after the look (check_many with the look passed and the steps before stood in for, clk2q
called directly) is NoKit, never a FAIL. The two runs that pass and fail above count their tool
runs apart: the programs of those runs are exactly needed_tools of their cell (an inverter: all
five; a filler: klayout and magic, it simulates nothing)."""
import os
import subprocess
import sys

import klayout.db as db
import pytest

from onslew import BUILD, ROOT
from onslew.library.cells import chain_cell, fillers, kind, names, tap
from onslew.pdk.kit import NoKit
from onslew.pipeline import check as C
from onslew.pipeline.check import verdicts
from onslew.library.netlist import cdl_path, pininfo
from onslew.pdk.rules import layer
from onslew.pdk.spec import CORNERS
from onslew.pdk.template import T
from onslew.tools.runs import programs, tally_counts

from pathwithout import path_without, tallied

CELL = chain_cell()          # the cell the input checks use (the smallest inverter)
PINS = pininfo(CELL)
IN = next(p for p, k in PINS.items() if k == "I")
OUT = next(p for p, k in PINS.items() if k == "O")
STEPS = ["DRC", "LVS", "EXTRACT"] + ["FUNC"] * len(CORNERS)


def cli(cell, gds, env=None):
    p = subprocess.run([sys.executable, "-m", "onslew.pipeline.check", cell, str(gds)], cwd=ROOT,
                       capture_output=True, text=True, env=env)
    return p.returncode, p.stdout, p.stderr


def ran(tally):
    """The programs of the tool runs of a tally file."""
    return sorted({q for k in tally_counts(tally) for q in programs(k)})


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
    return {c: cells[c][1] for c in (CELL, fillers()[0])}


def _assert_all_pass(rc, out, err, cell):
    v = verdicts(out, cell)
    assert rc == 0, out + err
    assert [s for s, _, _ in v] == STEPS, out
    assert all(r == "PASS" for _, r, _ in v), out
    assert "0 markers" in v[0][2]


def test_clashing_names_and_other_dbu_pass(gds):
    """The cell's contacts moved into a subcell named as our tap; an empty subcell named as
    the checker's row; database unit 0.5 nm. The checker renames and still passes."""
    src = db.Layout()
    src.read(str(gds[CELL]))
    ly = db.Layout()
    ly.dbu = src.dbu / 2
    c = ly.create_cell(CELL)
    c.copy_tree(src.cell(CELL))
    junk = ly.create_cell(f"{CELL}_taps")
    c.insert(db.DCellInstArray(junk.cell_index(), db.DTrans(0, 0)))
    sub = ly.create_cell(tap())
    cont = li(ly, "Cont.drawing")
    sub.shapes(cont).insert(c.shapes(cont))
    c.shapes(cont).clear()
    c.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(0, 0)))
    p = case_dir() / "check_clash.gds"
    ly.write(str(p))
    with tallied(case_dir() / "check_clash.tally") as t:
        rc, out, err = cli(CELL, p)
    _assert_all_pass(rc, out, err, CELL)
    assert ran(t) == C.needed_tools([CELL]), tally_counts(t)


def test_supply_short_in_a_filler_fails_lvs(gds):
    fill = fillers()[0]

    def short(ly):       # a Metal1 bar from the VSS rail to the VDD rail: DRC-clean, LVS must see it
        c = ly.cell(fill)
        x = T.W / 2
        c.shapes(li(ly, "Metal1.drawing")).insert(db.DBox(x - T.pin_w / 2, 0, x + T.pin_w / 2, T.H))
    with tallied(case_dir() / "check_fill_short.tally") as t:
        rc, out, err = cli(fill, edited(gds[fill], "check_fill_short.gds", short))
    assert rc == 1, out + err
    v = dict((s, r) for s, r, _ in verdicts(out, fill))
    assert v["LVS"] == "FAIL" and v["DRC"] == "PASS", out
    assert ran(t) == C.needed_tools([fill]), tally_counts(t)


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
    _input_error(CELL, case_dir() / "no_such.gds", "no such file")


def test_unknown_cell(gds):
    _input_error("ons_no_such_cell", gds[CELL], "not a cell of the library", ", ".join(names()))


def test_text_file():
    p = case_dir() / "check_text.gds"
    p.write_text("this is not a layout\n")
    _input_error(CELL, p, "not a GDSII stream", "text file")


def test_truncated_gds(gds):
    data = gds[CELL].read_bytes()
    for cut in (len(data) // 2, len(data) - 4, len(data) - 1):
        p = case_dir() / f"check_trunc_{cut}.gds"
        p.write_bytes(data[:cut])
        _input_error(CELL, p, "truncated")


def test_wrong_top_cell(gds):
    p = edited(gds[CELL], "check_renamed.gds",
               lambda ly: setattr(ly.cell(CELL), "name", "my_cell"))
    _input_error(CELL, p, "the top cell is my_cell, not")


def test_two_top_cells_and_a_wrapped_cell(gds):
    """Every shape in the file counts: a second top cell, or the cell placed inside another top
    cell, is a bad submission, told plainly."""
    def second(ly):
        ly.create_cell("scratch").shapes(li(ly, "Metal1.drawing")).insert(db.DBox(0, 0, 1, 1))
    p = edited(gds[CELL], "check_two_tops.gds", second)
    _input_error(CELL, p, "has 2 top cells", "scratch")

    def wrapped(ly):
        w = ly.create_cell("my_top")
        w.insert(db.DCellInstArray(ly.cell(CELL).cell_index(), db.DTrans(0, 0)))
    p = edited(gds[CELL], "check_wrapped.gds", wrapped)
    _input_error(CELL, p, f"the top cell is my_top, which holds {CELL}")


def test_missing_pin_label(gds):
    def drop(ly):
        sh = ly.cell(CELL).shapes(li(ly, "Metal1.text"))
        a = [s for s in sh.each() if s.is_text() and s.text.string == IN]
        assert len(a) == 1
        sh.erase(a[0])
    _input_error(CELL, edited(gds[CELL], "check_nolabel.gds", drop),
                 f"lacks a pin label {IN}", "labels there: " + ", ".join(sorted(set(PINS) - {IN})))


def test_label_off_metal(gds):
    def move(ly):
        sh = ly.cell(CELL).shapes(li(ly, "Metal1.text"))
        for s in sh.each():
            if s.is_text() and s.text.string == OUT:
                s.text = db.Text(OUT, db.Trans(0, -10000))
    _input_error(CELL, edited(gds[CELL], "check_offlabel.gds", move),
                 f"pin label {OUT}", "does not sit on a Metal1 shape")


def test_no_outline(gds):
    p = edited(gds[CELL], "check_nobnd.gds",
               lambda ly: ly.cell(CELL).shapes(li(ly, "prBoundary.boundary")).clear())
    _input_error(CELL, p, "no cell outline")


# -- a missing program: exit 3 before any step, named; one gone mid-run is not a verdict -------

@pytest.mark.parametrize("prog", C.needed_tools([CELL]))
def test_missing_tool_exits_3(gds, prog, tmp_path):
    """Looked for before any step: no verdict line, no run folder."""
    rc, out, err = cli(CELL, gds[CELL], env={**os.environ, "PATH": path_without(prog, tmp_path),
                                             "ONSLEW_BUILD": str(tmp_path / "build")})
    assert rc == 3, out + err
    assert f"check: nokit: the program `{prog}` is not on PATH" in err, err
    assert verdicts(out, CELL) == [] and "PASS" not in out + err and "FAIL" not in out + err, out + err
    assert not (tmp_path / "build" / "check").exists(), "the checker made a run folder"


# a step, the program it starts first, the steps before it (stood in for: no tool runs)
MID_RUN = [("DRC", "klayout", {}), ("LVS", "klayout", {"drc": {}}),
           ("EXTRACT", "magic", {"drc": {}, "lvs": (True, BUILD)}),
           ("FUNC", "iverilog", {"drc": {}, "lvs": (True, BUILD), "extract": cdl_path(CELL)})]


@pytest.mark.parametrize("step, prog, before", MID_RUN, ids=[m[0] for m in MID_RUN])
def test_tool_gone_mid_run_is_nokit(gds, step, prog, before, tmp_path, monkeypatch, capsys):
    """check_many past its look at PATH, `prog` off PATH when `step` starts it: NoKit naming it,
    no verdict line of that step."""
    monkeypatch.setattr(C, "needed_tools", lambda cells: [])
    for name, value in before.items():
        monkeypatch.setattr(C, name, lambda *a, value=value, **k: value)
    monkeypatch.setenv("PATH", path_without(prog, tmp_path))
    with pytest.raises(NoKit, match=f"the program `{prog}` is not on PATH"):
        C.check_many([(CELL, gds[CELL])])
    assert step not in [s for s, _, _ in verdicts(capsys.readouterr().out, CELL)]


def test_tool_gone_in_clk2q_is_nokit(tmp_path, monkeypatch):
    seq = next(c for c in names() if kind(c) == "sequential")
    monkeypatch.setenv("PATH", path_without("ngspice", tmp_path))
    with pytest.raises(NoKit, match="the program `ngspice` is not on PATH"):
        C.clk2q(C.Report(seq), seq, cdl_path(seq), "nokit_clk2q")

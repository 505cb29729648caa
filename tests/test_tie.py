"""Tie cells (kind `tie`, onslew.sim.tie): no gate on a supply net, the stated DC test and its
gate just past the tolerance on each side, and the load really applied.

The DC test of every tie cell at every corner on its extraction is test_cells.py::test_sim (and
of its damaged copies test_damage_is_caught); here, what that test rests on."""
import shutil

import pytest

from onslew import BUILD
from onslew.library.cells import of_kind
from onslew.library.netlist import cdl_path, cdl_to_spice, pininfo
from onslew.pdk.spec import CORNERS
from onslew.sim.tie import operating_point, stated, supply_gates, tiesim, verdict

TIES = of_kind("tie") or [None]
TYP = list(CORNERS)[0]


def case_dir(name):
    d = BUILD / "test_tie" / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


@pytest.mark.parametrize("cell", TIES)
@pytest.mark.kitfree
def test_outputs_stated_and_in_the_cdl(cell):
    assert cell, "the library has no tie cell (kind tie)"
    outs, cur, tol = stated(cell)
    pins = pininfo(cell)
    assert sorted(p for p, k in pins.items() if k == "O") == sorted(outs)
    assert not [p for p, k in pins.items() if k == "I"], f"{cell}: a tie cell has no inputs"
    assert set(outs.values()) == {0, 1}, f"{cell}: want a tie-high and a tie-low output: {outs}"
    assert cur > 0 and 0 < tol < 1


@pytest.mark.parametrize("cell", TIES)
@pytest.mark.kitfree
def test_no_gate_on_a_supply(cell, tmp_path):
    """No device gate of the hand CDL sits on VDD or VSS; a copy with one gate moved to VDD is
    caught."""
    assert cell, "the library has no tie cell (kind tie)"
    assert supply_gates(cell) == []
    lines = cdl_path(cell).read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if ln[:1].upper() == "M")
    f = lines[k].split()
    f[2] = "VDD"
    lines[k] = " ".join(f)
    bad = tmp_path / f"{cell}.cdl"
    bad.write_text("\n".join(lines) + "\n")
    assert supply_gates(cell, bad) == [(f[0], "VDD")]


@pytest.mark.parametrize("const", [1, 0])
@pytest.mark.kitfree
def test_verdict_just_past_the_tolerance(const):
    """The gate: an output 0.99 tol from its rail passes, 1.01 tol fails, toward the other rail
    and away from it (past its own rail)."""
    vdd, tol = 1.2, 0.01
    rail = vdd if const else 0.0
    toward = -1 if const else 1                  # direction of the other rail
    for side in (toward, -toward):
        assert verdict(rail + side * 0.99 * tol * vdd, const, vdd, tol)[0]
        ok, dev = verdict(rail + side * 1.01 * tol * vdd, const, vdd, tol)
        assert not ok and abs(abs(dev) - 1.01 * tol) < 1e-9
    assert not verdict(vdd - rail, const, vdd, tol)[0]          # the wrong rail


@pytest.mark.parametrize("cell", TIES)
def test_load_is_applied(spice, cell):
    """The DC bench really loads the outputs, in the stated direction: each output moves away
    from its rail by a voltage that grows with the current (twice the current, about twice the
    drop: the output device is in its linear region), and a load so large that the stated
    tolerance is exceeded fails the test."""
    assert cell, "the library has no tie cell (kind tie)"
    outs, cur, tol = stated(cell)
    vdd = CORNERS[TYP]["vdd"]
    d = case_dir(f"load_{cell}")
    drops = {}
    for k in (0, 1, 2):
        v, _ = operating_point(cell, spice[cell], TYP,
                               {p: k * cur * (1 if c else -1) for p, c in outs.items()}, d / f"k{k}")
        drops[k] = {p: (vdd - v[p]) if c else v[p] for p, c in outs.items()}
    for p in outs:
        assert 0 <= drops[0][p] < drops[1][p] < drops[2][p], (p, drops)
        ratio = (drops[2][p] - drops[0][p]) / (drops[1][p] - drops[0][p])
        assert 1.8 < ratio < 2.2, (p, ratio, drops)
    # the current that just reaches the tolerance, by the linear drop: 1.5 x that must fail
    worst = min(tol * vdd / ((drops[1][p] - drops[0][p]) / cur) for p in outs)
    assert worst > cur, f"{cell}: the stated current {cur} A already exceeds the tolerance"
    import onslew.sim.tie as ts
    orig = ts.stated
    try:
        ts.stated = lambda c: (outs, 1.5 * worst, tol)
        r = tiesim(cell, spice[cell], TYP, name=f"test_tie_over_{cell}")
    finally:
        ts.stated = orig
    assert not r.ok, r.summary()
    print(f"{cell} {TYP}: drops at 0/1/2 x {cur * 1e6:g} uA {drops}; the tolerance is reached "
          f"near {worst * 1e6:.1f} uA")


@pytest.mark.parametrize("cell", TIES)
def test_model_disagreeing_fails(spice, cell, tmp_path):
    """A Verilog model that swaps the constants fails the DC test on the good netlist."""
    assert cell, "the library has no tie cell (kind tie)"
    from onslew.library.loader import folder
    text = (folder(cell) / f"{cell}.v").read_text()
    bad = text.replace("1'b1", "1'bT").replace("1'b0", "1'b1").replace("1'bT", "1'b0")
    assert bad != text
    model = tmp_path / f"{cell}.v"
    model.write_text(bad)
    r = tiesim(cell, spice[cell], TYP, model=model, name=f"test_tie_model_{cell}")
    assert not r.ok and any("Verilog model holds" in f for f in r.failures()), r.summary()


@pytest.mark.parametrize("cell", TIES)
def test_hand_cdl_passes(cell):
    """The schematic itself meets the stated DC test at every corner (the layout's twin)."""
    assert cell, "the library has no tie cell (kind tie)"
    d = case_dir(f"cdl_{cell}")
    sp = cdl_to_spice(cdl_path(cell), d / f"{cell}.spice")
    for corner in CORNERS:
        r = tiesim(cell, sp, corner, name=f"test_tie_cdl_{cell}_{corner}")
        assert r.ok, r.summary()
        print(f"{cell} {corner}: {r.summary()}")


@pytest.mark.kitfree
def test_cell_yaml_outputs_are_validated(tmp_path):
    from onslew.library.cells import CellError, Library
    base = {"kind": "tie", "summary": "t", "outputs": {"HI": 1, "LO": 0},
            "dc": {"current_ua": 10, "tolerance_pct": 1}, "liberty": {"footprint": "tie"}}
    import yaml
    for name, change, says in [
        ("bad_const", {"outputs": {"HI": 2, "LO": 0}}, "constant, 0 or 1"),
        ("no_current", {"dc": {"tolerance_pct": 1}}, "current_ua"),
        ("neg_tol", {"dc": {"current_ua": 10, "tolerance_pct": -1}}, "tolerance_pct"),
        ("extra_dc", {"dc": {"current_ua": 10, "tolerance_pct": 1, "volts": 1}}, "unknown key"),
    ]:
        d = tmp_path / name / "t_tie"
        d.mkdir(parents=True)
        (d / "cell.yaml").write_text(yaml.safe_dump({**base, **change}))
        with pytest.raises(CellError, match=says):
            Library(tmp_path / name).desc("t_tie")

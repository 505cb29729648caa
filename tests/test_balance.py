"""Cells sized for equal edges (cell.yaml `balance: {within_pct}`, the clock-tree buffer): at the
table centre of the typ Liberty (onslew.views.verilog.POINT), cell_rise and cell_fall, and
rise_transition and fall_transition, differ by at most within_pct of their mean.

The Liberty figures themselves are resimulated independently in test_views_liberty.py
(test_arc_resimulated_off_grid); here the gate, with cases just past it on each side."""
import pytest

from onslew.pdk import liberty as L
from onslew.library.cells import desc, of_kind
from onslew.views.libwriter import lib_path
from onslew.views.verilog import POINT

pytestmark = pytest.mark.kitfree    # reads only the repository: runs without the kit

TYP = "typ_1p20V_25C"
BALANCED = [c for c in of_kind("combinational") if "balance" in desc(c)] or [None]
PAIRS = (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"))


def imbalance(a, b):
    """|a - b| over their mean."""
    return abs(a - b) / ((a + b) / 2)


def problems(figs, within):
    """[message] for each pair of figs {name: ns} whose imbalance exceeds within (a fraction)."""
    return [f"{a} {figs[a]:.6g} / {b} {figs[b]:.6g}: {100 * imbalance(figs[a], figs[b]):.2f} % apart"
            for a, b in PAIRS if imbalance(figs[a], figs[b]) > within]


def centre_figures(cell, corner=TYP):
    c = L.read(lib_path(corner)).one("cell", cell)
    outs = [p for p in c.sub("pin") if p.attr("direction", "").strip('"') == "output"]
    assert len(outs) == 1, f"{cell}: one output wanted"
    t = outs[0].one("timing")
    i, j = POINT
    return {n: L.table(t.one(n))[2][i][j] for a, b in PAIRS for n in (a, b)}


def with_imbalance(mean, frac, rise_high):
    """(rise, fall) with imbalance frac around mean, rise the larger one or not."""
    hi, lo = mean * (1 + frac / 2), mean * (1 - frac / 2)
    return (hi, lo) if rise_high else (lo, hi)


@pytest.mark.parametrize("cell", BALANCED)
def test_balanced_at_the_table_centre(cell):
    assert cell, "no cell states a balance (the clock-tree buffer does)"
    within = desc(cell)["balance"]["within_pct"] / 100
    figs = centre_figures(cell)
    assert problems(figs, within) == [], (cell, figs)
    print(f"{cell} {TYP} at index {POINT}: "
          + ", ".join(f"{a}/{b} {100 * imbalance(figs[a], figs[b]):.2f} %" for a, b in PAIRS))


@pytest.mark.parametrize("which", range(len(PAIRS)))
@pytest.mark.parametrize("rise_high", [True, False])
def test_gate_just_past_on_each_side(which, rise_high):
    within = 0.10
    for frac, caught in ((0.99 * within, False), (1.01 * within, True)):
        figs = {}
        for k, (a, b) in enumerate(PAIRS):
            f = frac if k == which else 0.0
            figs[a], figs[b] = with_imbalance(0.1, f, rise_high)
        assert bool(problems(figs, within)) == caught, (frac, figs)

"""lib/seqcal.yaml (the register bench on the kit's flip-flop) and its REPORT.md section.

(a) one clk->out point and one setup and one hold bisection, re-run here on both netlists of
    the kit flip-flop, reproduce the committed figures (SPEC.yaml
    gates.committed_liberty_vs_regenerated); a committed copy with one figure moved 1 % past
    that tolerance, either way, is caught;
(b) lib/REPORT.md holds the section as onslew.reports.seqcal renders it from the committed file;
(UNMET.md against seqcal.verdicts: tests/test_unmet.py.)
"""
import copy

import pytest

from onslew import ROOT
from onslew.reports import seqcal
from onslew.pdk.spec import gate

GATE = gate("committed_liberty_vs_regenerated")
CLKQ_PT = (3, 3)          # table centre of the 7x7
CON_PT = (1, 1)           # an inner point of the 4x4
POINTS = [("clkq",) + CLKQ_PT, ("setup",) + CON_PT + ("rise",), ("hold",) + CON_PT + ("rise",)]


@pytest.fixture(scope="module")
def fresh():
    data, n, dt = seqcal.calibrate(jobs=2, points=POINTS)
    print(f"seqcal re-run: {n} simulations, {dt:.0f} s")
    return data


def mismatches(committed, fresh):
    out = []
    for dut, r in fresh.items():
        for part in ("clkq", "setup", "hold"):
            for t, pts in r[part].items():
                for p, v in pts.items():
                    c = committed["results"][dut][part][t].get(p)
                    if c is None or abs(c - v) > max(GATE["rel"] * abs(v), GATE["abs_ns"]):
                        out.append((dut, part, t, p, c, v))
    return out


def test_committed_figures_reproduced(fresh):
    doc = seqcal.read()
    n = sum(len(pts) for r in fresh.values() for part in ("clkq", "setup", "hold")
            for pts in r[part].values())
    assert n == len(seqcal.DUTS) * (4 + 2), fresh      # 4 clk->out tables + setup + hold
    assert mismatches(doc, fresh) == []
    dut = seqcal.DUTS[0]
    p = f"{CON_PT[0]},{CON_PT[1]}"
    v = fresh[dut]["setup"]["rise"][p]
    for sign in (1, -1):
        bad = copy.deepcopy(doc)
        bad["results"][dut]["setup"]["rise"][p] = v + sign * 1.01 * max(GATE["rel"] * abs(v), GATE["abs_ns"])
        assert [m[:4] for m in mismatches(bad, fresh)] == [(dut, "setup", "rise", p)]


def test_report_holds_the_section():
    text = (ROOT / "lib" / "REPORT.md").read_text()
    assert "\n".join(seqcal.render()) in text
    doc = seqcal.read()
    bad = copy.deepcopy(doc)
    r = bad["results"][seqcal.DUTS[1]]["hold"]["fall"]
    k = next(iter(r))
    r[k] += 0.003
    assert "\n".join(seqcal.render(bad)) not in text



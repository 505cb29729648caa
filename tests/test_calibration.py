"""lib/calibration.yaml and the section "Same bench, same extraction" of lib/REPORT.md.

For every calibrated pair (onslew.reports.pairs.calibrated(): a combinational cell whose compare_with says
`calibrate: true`):
(a) the calibration re-run here (charlib's benches on the four netlists of onslew.reports.report.DUTS,
    the table centre, typ) reproduces every committed figure within 1 % or 0.5 ps (0.01 fF for
    capacitances, 0.5 pW for leakage); a committed file with one figure altered by 3 % is caught;
(b) lib/REPORT.md is exactly what onslew.reports.report renders from the committed Liberty files, the
    committed calibration file and the kit; a calibration file with one figure altered renders
    a different report, and a REPORT.md with one figure altered differs from the rendering.
"""
import copy

import pytest

from onslew import ROOT
from onslew.reports.report import compare_all, render
from onslew.reports.calibrate import calibrate, calibration_mismatches
from onslew.reports.calreport import CAL_FILE, DUTS, read_calibration
from onslew.reports.pairs import calibrated
from onslew.tools.runs import run_dir
from onslew.views.verilog import POINT

CORNER = "typ_1p20V_25C"
PT = f"{POINT[0]},{POINT[1]}"


PAIRS = calibrated()
CELLS = [p.ours for p in PAIRS] or [None]      # never empty: pytest would skip


def test_there_is_a_pair():
    assert PAIRS, "no compare_with says calibrate: true: nothing is calibrated"


@pytest.fixture(scope="module")
def fresh(cells):
    out = {}

    def get(cell):
        if cell not in out:
            pair = next(p for p in PAIRS if p.ours == cell)
            out[cell], seconds = calibrate(pair, corners=(CORNER,), points=(POINT,), jobs=1)
            print(f"calibration of {cell} re-run, {len(DUTS)} netlists, 1 point: {seconds:.1f} s")
        return out[cell]
    return get


@pytest.mark.parametrize("cell", CELLS)
def test_calibration_reproduced(fresh, cell):
    assert cell, "no combinational cell has a compare_with"
    fresh = fresh(cell)
    committed = read_calibration()[cell]
    assert set(fresh[CORNER]) == set(DUTS)
    n = sum(len(f) for d in fresh[CORNER].values() for f in d["points"].values())
    assert n == len(DUTS) * 6, fresh
    assert calibration_mismatches(committed, fresh) == []


@pytest.mark.parametrize("cell", CELLS)
def test_calibration_check_catches_altered_figure(fresh, cell):
    assert cell, "no combinational cell has a compare_with"
    fresh = fresh(cell)
    committed = read_calibration()[cell]
    bad = copy.deepcopy(committed)
    fig = bad["results"][CORNER]["kit_ext"]["points"][PT]
    fig["cell_fall"] *= 1.03
    got = calibration_mismatches(bad, fresh)
    assert [g[:4] for g in got] == [(CORNER, "kit_ext", PT, "cell_fall")], got
    # a missing figure is caught too
    del bad["results"][CORNER]["ons_sch"]["leakage"]["A"]
    got = calibration_mismatches(bad, fresh)
    assert [g[:4] for g in got] == [(CORNER, "kit_ext", PT, "cell_fall"),
                                    (CORNER, "ons_sch", "leak", "A")], got


def report_differences(report_text, cal):
    """Lines of report_text that differ from the rendering of (our Liberty, cal, the kit)."""
    want = render(compare_all(), cal).splitlines()
    got = report_text.splitlines()
    diff = [(k, a, b) for k, (a, b) in enumerate(zip(got, want)) if a != b]
    if len(got) != len(want):
        diff.append(("lines", len(got), len(want)))
    return diff


def test_report_renders_from_committed_files():
    text = (ROOT / "lib" / "REPORT.md").read_text()
    assert "## Same bench, same extraction" in text
    assert report_differences(text, read_calibration(CAL_FILE)) == []


def test_report_check_catches_altered_calibration():
    cal = read_calibration(CAL_FILE)
    res = cal[CELLS[0]]["results"]
    old = res["slow_1p08V_125C"]["kit_sch"]["points"][PT]["cell_rise"]
    res["slow_1p08V_125C"]["kit_sch"]["points"][PT]["cell_rise"] = old * 1.01
    text = (ROOT / "lib" / "REPORT.md").read_text()
    diff = report_differences(text, cal)
    assert diff, "a changed calibration figure left the rendering unchanged"
    assert any(f"{old:.6g}" in a and f"{old * 1.01:.6g}" in b for _, a, b in diff), diff


def test_report_check_catches_altered_report():
    d = run_dir("test_calibration", "damaged_report")
    text = (ROOT / "lib" / "REPORT.md").read_text()
    sec = text.index("## Same bench, same extraction")
    a = text.index("| cell_fall |", sec)
    line = text[a:text.index("\n", a)]
    cells = line.split("|")
    cells[5] = f" {float(cells[5].split()[0]) * 1.1:.6g} {cells[5].split()[1]} "   # sg13g2 extracted
    damaged = text[:a] + "|".join(cells) + text[a + len(line):]
    (d / "REPORT.md").write_text(damaged)
    diff = report_differences((d / "REPORT.md").read_text(), read_calibration(CAL_FILE))
    assert len(diff) == 1 and "| cell_fall |" in diff[0][1], diff

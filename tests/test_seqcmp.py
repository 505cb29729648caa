"""Our sequential cells beside the kit's flip-flop (onslew.reports.seqcmp): the committed
lib/sequential.yaml is what the bench gives now, the checks on it catch an altered figure just
past the tolerance either way, and REPORT.md renders it. (UNMET.md against the verdicts:
tests/test_unmet.py.)"""
import copy

import pytest

from onslew import ROOT
from onslew.reports import seqcmp
from onslew.library.cells import of_kind
from onslew.pdk.spec import gate

GATE = gate("committed_liberty_vs_regenerated")
CELLS = seqcmp.cells()


@pytest.mark.kitfree
def test_every_sequential_cell_is_compared():
    assert CELLS and CELLS == of_kind("sequential")
    assert set(seqcmp.read()) == set(CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_sequential_yaml_reproduced(cell):
    fresh = {cell: seqcmp.measure(cell)}
    bad = seqcmp.mismatches(seqcmp.read(), fresh, GATE["rel"], GATE["abs_ns"])
    assert not bad, f"lib/sequential.yaml is stale (run `python3 -m onslew.reports.seqcmp`): {bad}"


def _shifted(v, sign, f):
    """v moved by f times the tolerance the check allows around the moved value."""
    d = f * GATE["rel"] * v / (1 - sign * f * GATE["rel"])
    if GATE["rel"] * (v + sign * d) < GATE["abs_ns"]:
        d = f * GATE["abs_ns"]
    return v + sign * d


@pytest.mark.parametrize("who", ["ours", "kit"])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.kitfree
def test_mismatch_check_bites_just_past_tolerance(sign, who):
    committed = seqcmp.read()
    cell = CELLS[0]
    corner = next(iter(committed[cell]["corners"]))
    v = committed[cell]["corners"][corner][who]["fall"]
    for factor, caught in ((1.01, True), (0.99, False)):
        fresh = copy.deepcopy({cell: committed[cell]})
        fresh[cell]["corners"][corner][who]["fall"] = _shifted(v, sign, factor)
        bad = seqcmp.mismatches(committed, fresh, GATE["rel"], GATE["abs_ns"])
        assert bool(bad) == caught, (factor, bad)
    fresh = copy.deepcopy({cell: committed[cell]})
    fresh[cell]["devices"]["ours"] += 1
    assert seqcmp.mismatches(committed, fresh, GATE["rel"], GATE["abs_ns"])


def test_report_holds_the_comparison():
    text = (ROOT / "lib" / "REPORT.md").read_text()
    for line in seqcmp.render(seqcmp.read()):
        assert line in text.splitlines(), f"lib/REPORT.md lacks: {line}"



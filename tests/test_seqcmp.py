"""Our sequential cells beside the kit's flip-flop (onslew.seqcmp): the committed
lib/sequential.yaml is what the bench gives now, the checks on it catch an altered figure just
past the tolerance either way, REPORT.md renders it, and UNMET.md lists exactly the targets of
SPEC.yaml that are missed."""
import copy

import pytest
import yaml

from onslew import ROOT, seqcmp
from onslew.cells import of_kind

SPEC = yaml.safe_load((ROOT.parent / "shared" / "spec" / "SPEC.yaml").read_text())
GATE = SPEC["gates"]["committed_liberty_vs_regenerated"]
CELLS = seqcmp.cells()


def test_every_sequential_cell_is_compared():
    assert CELLS and CELLS == of_kind("sequential")
    assert set(seqcmp.read()) == set(CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_sequential_yaml_reproduced(cell):
    fresh = {cell: seqcmp.measure(cell)}
    bad = seqcmp.mismatches(seqcmp.read(), fresh, GATE["rel"], GATE["abs_ns"])
    assert not bad, f"lib/sequential.yaml is stale (run `python3 -m onslew.seqcmp`): {bad}"


def _shifted(v, sign, f):
    """v moved by f times the tolerance the check allows around the moved value."""
    d = f * GATE["rel"] * v / (1 - sign * f * GATE["rel"])
    if GATE["rel"] * (v + sign * d) < GATE["abs_ns"]:
        d = f * GATE["abs_ns"]
    return v + sign * d


@pytest.mark.parametrize("who", ["ours", "kit"])
@pytest.mark.parametrize("sign", [+1, -1])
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


def test_unmet_lists_exactly_the_missed_targets():
    docs = seqcmp.read()
    assert seqcmp.unmet_problems(docs, seqcmp.UNMET.read_text()) == []


def test_unmet_check_bites():
    docs = seqcmp.read()
    text = seqcmp.UNMET.read_text()
    missed = [(c, k) for c, d in docs.items() for k, v in enumerate(seqcmp.verdicts(d)) if not v[3]]
    met = [(c, k) for c, d in docs.items() for k, v in enumerate(seqcmp.verdicts(d)) if v[3]]
    assert missed and met, "the planted cases need a missed and a met target"
    c, k = missed[0]
    key = seqcmp.FIGURE_KEY[k]
    dropped = "\n".join(l for l in text.splitlines() if not (f"`{c}`" in l and key in l))
    assert any("has no row" in p for p in seqcmp.unmet_problems(docs, dropped))
    got = seqcmp.verdicts(docs[c])[k][2]
    stale = text.replace(f"{got}", f"{got}9", 1)
    assert any("does not give" in p for p in seqcmp.unmet_problems(docs, stale))
    c, k = met[0]
    extra = text + f"\n| `{c}` {seqcmp.FIGURE_KEY[k]} | x | y | z | w |\n"
    assert any("still lists it" in p for p in seqcmp.unmet_problems(docs, extra))

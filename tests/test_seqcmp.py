"""Our sequential cells beside the kit's flip-flop (onslew.reports.seqcmp): the committed
lib/sequential.yaml is what the bench gives now, the checks on it catch an altered figure just
past the tolerance either way, and REPORT.md renders it. (UNMET.md against the verdicts:
tests/test_unmet.py.)"""
import copy

import pytest

from onslew import ROOT
from onslew.reports import seqcmp
from onslew.library.cells import of_kind
from onslew.pdk.spec import gate, spec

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




# -- SPEC's ratio: the worst edge of ours over the worst edge of the kit's --------------------------

def _doc(corners, cell=None, kit=None, load_pf=None):
    """A comparison document as lib/sequential.yaml holds one: corners {corner: (ours, kit)},
    each {rise, fall} in ns."""
    t = spec()["sdff_targets"]
    return {"cell": cell or CELLS[0], "kit": kit or t["compare_with"], "kit_output": "Q",
            "load_pf": t["load_ff"] / 1000 if load_pf is None else load_pf,
            "corners": {c: {"ours": dict(o), "kit": dict(k)} for c, (o, k) in corners.items()},
            "area_um2": {"ours": 40.0, "kit": t["area_um2_max"]}, "devices": {"ours": 1, "kit": 1}}


@pytest.mark.parametrize("order", ["ours rise worse", "ours fall worse"])
@pytest.mark.kitfree
def test_clk_to_out_is_worst_edge_over_worst_edge(order):
    """Unequal edges, in both orders, where edge by edge (0.2 / 0.4 against 0.3 / 0.1), least over
    least and worst over worst all differ: only worst over worst (0.3 / 0.4) is SPEC's ratio, and
    the edges it names are each cell's own worst."""
    typ = next(iter(spec()["sdff_targets"]["clk_to_out_corners"]))
    ours, kit = {"rise": 0.3, "fall": 0.2}, {"rise": 0.1, "fall": 0.4}
    if order == "ours fall worse":
        ours, kit = {"rise": 0.2, "fall": 0.3}, {"rise": 0.4, "fall": 0.1}
    r = seqcmp.clk_to_out(_doc({typ: (ours, kit)}), typ)
    assert r["ratio"] == pytest.approx(0.3 / 0.4), r          # not 0.2 / 0.1, 0.3 / 0.1 or 3.0
    assert r["ours"] == 0.3 and r["kit"] == 0.4, r
    assert r["ours_edge"] == max(ours, key=ours.get) and r["kit_edge"] == max(kit, key=kit.get), r


@pytest.mark.kitfree
def test_clk_to_out_without_a_corner_or_an_edge_is_an_error():
    t = spec()["sdff_targets"]
    typ, other = t["clk_to_out_corners"][:2]
    doc = _doc({typ: ({"rise": 0.1, "fall": 0.2}, {"rise": 0.3, "fall": 0.4})})
    with pytest.raises(ValueError, match=other):
        seqcmp.clk_to_out(doc, other)
    del doc["corners"][typ]["kit"]["fall"]
    with pytest.raises(ValueError, match="kit: no fall"):
        seqcmp.clk_to_out(doc, typ)


@pytest.mark.kitfree
def test_verdicts_judge_every_corner_of_spec_just_past_the_limit():
    """One corner of sdff_targets.clk_to_out_corners just past the limit, the others just inside,
    each corner in turn and on each edge: exactly that corner's verdict fails. At the limit
    itself the ratio is met (at most)."""
    t = spec()["sdff_targets"]
    lim, corners = t["clk_to_out_ratio_max"], t["clk_to_out_corners"]
    assert len(corners) >= 2, corners
    kit = {"rise": 0.30, "fall": 0.20}
    for bad in corners:
        for edge in ("rise", "fall"):
            docs = {}
            for c in corners:
                f = 1.001 if c == bad else 0.999
                docs[c] = ({edge: lim * 0.30 * f, {"rise": "fall", "fall": "rise"}[edge]: 0.01}, kit)
            vs = seqcmp.verdicts(_doc(docs))
            got = {fig: met for fig, _, _, met in vs}
            for c in corners:
                fig = next(f for f in got if f", {c}, " in f)
                assert got[fig] == (c != bad), (bad, edge, vs)
            assert got["area um2"]
    at = seqcmp.verdicts(_doc({c: ({"rise": lim * 0.30, "fall": 0.01}, kit) for c in corners}))
    assert all(met for _, _, _, met in at), at


@pytest.mark.kitfree
def test_verdicts_refuse_another_load_or_kit_cell():
    t = spec()["sdff_targets"]
    corners = {c: ({"rise": 0.1, "fall": 0.1}, {"rise": 0.3, "fall": 0.3}) for c in t["clk_to_out_corners"]}
    with pytest.raises(ValueError, match="load_ff"):
        seqcmp.verdicts(_doc(corners, load_pf=2 * t["load_ff"] / 1000))
    with pytest.raises(ValueError, match="compare_with"):
        seqcmp.verdicts(_doc(corners, kit="nokit_dff"))


@pytest.mark.kitfree
def test_committed_ratios_are_worst_over_worst():
    """lib/sequential.yaml's verdicts at every corner SPEC names: the measured ratio is the
    greatest of ours over the greatest of the kit's, read here from the document itself."""
    t = spec()["sdff_targets"]
    for cell, doc in seqcmp.read().items():
        vs = {fig: got for fig, _, got, _ in seqcmp.verdicts(doc)}
        for c in t["clk_to_out_corners"]:
            x = doc["corners"][c]
            want = max(x["ours"].values()) / max(x["kit"].values())
            fig = next(f for f in vs if f", {c}, " in f)
            assert vs[fig] == round(want, 3), (cell, c, vs[fig], want)


@pytest.mark.parametrize("v", [0.02, 0.3])          # 1 % of 0.02 ns is under the 0.5 ps floor
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.kitfree
def test_mismatch_tolerance_either_side_where_each_part_is_the_greater(v, sign):
    """The tolerance is the greater of rel x |fresh| and abs_ns: a figure where the floor is the
    greater and one where 1 % is, each moved 0.99 and 1.01 x the tolerance either way."""
    t = spec()["sdff_targets"]
    corner = t["clk_to_out_corners"][0]
    fresh = {CELLS[0]: _doc({corner: ({"rise": v, "fall": v}, {"rise": v, "fall": v})})}
    tol = max(GATE["abs_ns"], GATE["rel"] * v)
    for f, caught in ((1.01, True), (0.99, False)):
        committed = copy.deepcopy(fresh)
        committed[CELLS[0]]["corners"][corner]["ours"]["rise"] = v + sign * f * tol
        assert bool(seqcmp.mismatches(committed, fresh, GATE["rel"], GATE["abs_ns"])) == caught, (v, sign, f)

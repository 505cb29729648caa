"""The routed block (python3 -m onslew.pipeline.block): route violations, DRC, LVS, STA; and damage for each."""
import math
import re

import pytest

from onslew import BUILD
from onslew.pipeline import block as B
from onslew.tools.runs import run_dir

N = 300


@pytest.fixture(scope="module")
def signed_off(cells):
    lines = []
    ok, res = B.block(N, "test_block_main", say=lines.append)
    return ok, res, lines


def _verdicts(lines):
    return [(l.split()[0], l.split()[1]) for l in lines]


def test_block_signoff(signed_off):
    ok, res, lines = signed_off
    print("\n".join(lines))
    assert _verdicts(lines) == [("LEF", "PASS"), ("PNR", "PASS"), ("DRC", "PASS"), ("LVS", "PASS"),
                                ("STA", "PASS"), ("STA", "PASS")], lines
    assert ok
    assert res["png"].read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    p = res["pnr"]
    assert p["violations"] == 0 and p["report_violations"] == 0
    assert p["route_seconds"] is not None and p["route_seconds"] < 180, p["route_seconds"]
    assert res["drc"] == {}
    assert res["lvs"] is True
    for key in ("sta_ideal", "sta_spef"):
        s = res[key]
        for edge in ("rise", "fall"):
            assert math.isfinite(s[edge]) and s[edge] > 0
        assert len(s["stages"]) == N and all(0 < d < 1 for d in s["stages"])
    # wires only add delay
    assert res["sta_spef"]["max"] > res["sta_ideal"]["max"]


def test_block_gds_pins(signed_off):
    """Top-level pins of the merged GDS: in/out on Metal2 pin+label, VDD/VSS on TopMetal2."""
    import klayout.db as db
    _, res, _ = signed_off
    ly = db.Layout()
    ly.read(str(res["gds"]))
    top = ly.cell(B.TOP)

    def texts(l, d):
        i = ly.find_layer(l, d)
        return sorted(s.text.string for s in top.shapes(i).each() if s.is_text()) if i is not None else []

    def count(l, d):
        i = ly.find_layer(l, d)
        return top.shapes(i).size() if i is not None else 0

    assert texts(10, 25) == ["in", "out"] and count(10, 2) == 2
    assert texts(134, 25) == ["VDD", "VSS"] and count(134, 2) >= 2
    # the LVS copy keeps exactly these labels and drops the cells' own
    ly2 = db.Layout()
    ly2.read(str(res["lvs_gds"]))
    n = 0
    for c in ly2.each_cell():
        for li in ly2.layer_indexes():
            n += sum(1 for s in c.shapes(li).each() if s.is_text())
    assert n == 4


def _lvs(gds, cdl, name):
    from onslew.tools.lvs import lvs
    ok, _ = lvs(gds, cdl, B.TOP, name)
    return ok


def test_lvs_catches_swapped_ports(signed_off):
    import klayout.db as db
    _, res, _ = signed_off
    ly = db.Layout()
    ly.read(str(res["lvs_gds"]))
    top = ly.cell(B.TOP)
    swap = {"in": "out", "out": "in"}
    for li in ly.layer_indexes():
        for s in top.shapes(li).each():
            if s.is_text() and s.text.string in swap:
                t = s.text
                t.string = swap[t.string]
                s.text = t
    d = run_dir("gds", "test_block_swapped")
    bad = d / "chain_swapped.gds"
    ly.write(str(bad))
    assert not _lvs(bad, res["cdl"], "test_block_swapped")


def test_lvs_catches_wrong_netlist(signed_off):
    _, res, _ = signed_off
    text = res["cdl"].read_text()
    # u10 reads n9 instead of n10: one stage skipped, one net left without a load
    new, k = re.subn(r"^(Xu10 )n10 ", r"\1n9 ", text, flags=re.M)
    assert k == 1
    d = run_dir("gds", "test_block_badcdl")
    bad = d / "chain_bad.cdl"
    bad.write_text(new)
    assert not _lvs(res["lvs_gds"], bad, "test_block_badcdl")


def test_lvs_catches_cut_wire(signed_off):
    """Delete one Via1 of the signal routing: an open."""
    import klayout.db as db
    _, res, _ = signed_off
    ly = db.Layout()
    ly.read(str(res["lvs_gds"]))
    top = ly.cell(B.TOP)
    via = ly.cell("VIA_Via1_YY")
    assert via is not None
    inst = next(i for i in top.each_inst() if i.cell_index == via.cell_index())
    inst.delete()
    d = run_dir("gds", "test_block_cut")
    bad = d / "chain_cut.gds"
    ly.write(str(bad))
    assert not _lvs(bad, res["cdl"], "test_block_cut")


def test_sta_model_catches_wrong_delay(signed_off):
    """The STA-vs-model check fails when the Liberty seen by the model is 5 % slower."""
    _, res, _ = signed_off
    lib = B.LIB.read_text()
    out = []
    inside = None
    for line in lib.splitlines():
        m = re.match(r"\s*(cell_rise|cell_fall)\s*\(", line)
        if m:
            inside = True
        if inside and "values" in line:
            inside = "values"
        if inside == "values":
            line = re.sub(r"(?<![\w.])(\d+\.\d+(?:e-?\d+)?)",
                          lambda x: repr(float(x.group(1)) * 1.05), line)
            if ")" in line and ";" in line:
                inside = None
        out.append(line)
    d = run_dir("gds", "test_block_slowlib")
    slow = d / "slow.lib"
    slow.write_text("\n".join(out) + "\n")
    good, _ = B.sta_check(N, res["sta_ideal"], B.LIB, None, B.TOL_IDEAL)
    assert good
    bad, text = B.sta_check(N, res["sta_ideal"], slow, None, B.TOL_IDEAL)
    assert not bad, text
    bad, text = B.sta_check(N, res["sta_spef"], slow, B.spef_wire_caps(res["pnr"]["spef"]), B.TOL_SPEF)
    assert not bad, text


def _def_body(p):
    return [l for l in p.read_text().splitlines() if not l.startswith(("#", "DATE"))]


def test_pnr_is_deterministic(cells):
    a = B.pnr(run_dir("block", "test_block_det_a"), N)
    b = B.pnr(run_dir("block", "test_block_det_b"), N)
    assert a["ok_run"] and b["ok_run"]
    assert _def_body(a["def"]) == _def_body(b["def"])


def test_route_violations_are_reported(cells):
    """A LEF with the chain cell's input bar 0.10 um off its site centre leaves Metal1 spacing
    faults (KIT-FACTS); both the router's count and its report must show them."""
    ch = B.chain()
    text = B.LEF.read_text()
    start = text.index(f"MACRO {ch['cell']}\n")
    m = re.compile(rf"(PIN {ch['inp']}\n(?:.*\n)*?\s+RECT )(\S+) (\S+) (\S+) (\S+) ;").search(text, start)
    x0, y0, x1, y1 = (float(v) for v in m.groups()[1:])
    bad = text[:m.start(2)] + f"{x0 + 0.1:.3f} {y0:.3f} {x1 + 0.1:.3f} {y1:.3f} ;" + text[m.end():]
    d = run_dir("block", "test_block_badlef")
    lef = d / "bad.lef"
    lef.write_text(bad)
    p = B.pnr(d, N, lef=lef, extra_env={"ONS_DRT_END_ITER": "3"})
    assert p["ok_run"]
    assert p["violations"] > 0
    assert p["report_violations"] == p["violations"]


def test_drc_catches_sparse_taps(cells):
    """Taps 60 um apart (only at the row ends of this 60 um core) break latch-up LU.a/LU.b."""
    d = run_dir("block", "test_block_sparse")
    p = B.pnr(d, N, tap_dist=60)
    assert p["ok_run"] and p["violations"] == 0
    gds, problems = B.merge_gds(d, p["def"], BUILD / "gds")
    assert not problems
    counts, _ = B.drc(gds, B.TOP, "test_block_sparse")
    assert any(k.startswith("LU.") for k in counts), counts

"""OpenSTA on the committed Liberty files (onslew.views.sta).

(a) OpenSTA reads the three committed Liberty files (lib/onslew_<corner>.lib, every SPEC corner)
    without a warning or an error, and holds every library cell in each; a copy with a
    misspelt timing_type makes it warn.
(b) On the register pair (onslew.views.sta.register_pair: r1 -> chain inverter -> r2, SDC from SPEC
    `block_sdc`), at every corner and for every sequential cell, the library setup and hold
    times OpenSTA reports at r2's data pin equal the committed Liberty's setup_rising /
    hold_rising rise_constraint (D rising) or fall_constraint (D falling) table, bilinearly
    interpolated (onslew.pdk.liberty.interp: index_1 = D transition, index_2 = CLK transition) at
    the slews OpenSTA reports at D and CLK on that path, within 1 ps. Both D edges are checked
    on their own paths (report_checks -rise_to / -fall_to), and the worst path (-to) against
    the table of the edge it uses, so that a swap of rise and fall constraints is seen.
    Damaged copies fail, each both ways (OpenSTA's figures on the committed file against the
    copy's tables, and OpenSTA run on the copy against the committed tables): setup tables x 2,
    setup and hold swapped, rise and fall constraints swapped.
(c) The same machinery on a register Liberty written by hand (tests/cases/
    register_handwritten.lib.tmpl: tables written literally, indices from the kit), so that
    onslew.views.sta is checked on known tables whatever the state of lib/.
"""
import re
from string import Template

import pytest

from onslew import ROOT
from onslew.pdk import liberty as L
from onslew.library.cells import chain_cell, desc, names, of_kind
from onslew.views.libwriter import lib_path
from onslew.pdk.conventions import conventions, kit_lib
from onslew.tools.runs import run_dir
from onslew.pdk.spec import spec
from onslew.pdk.spec import CORNERS
from onslew.views.sta import read_messages, register_pair
from libedit import group_span

CORNER_NAMES = list(CORNERS)
SEQ = of_kind("sequential")
TOL_NS = 0.001                      # 1 ps (the Liberty's time unit is ns: checked below)
CHECKS = (("setup", "setup_rising"), ("hold", "hold_rising"))
EDGES = ("rise", "fall")
CASE = ROOT / "tests" / "cases" / "register_handwritten.lib.tmpl"


def committed(corner):
    p = lib_path(corner)
    assert p.exists(), f"{p} does not exist (the Liberty of corner {corner} is not committed)"
    return p


# ---------------------------------------------------------------- Liberty text edits
# (group_span: tests/libedit.py, the tests' one Liberty text scanner)
def timing_spans(text, cell, ttype):
    """Spans of the timing groups of type ttype on the cell's data pin."""
    c0, c1 = group_span(text, "cell", cell)
    p0, p1 = group_span(text, "pin", desc(cell)["data"], c0, c1)
    out, pos = [], p0
    while True:
        try:
            t0, t1 = group_span(text, "timing", None, pos, p1)
        except ValueError:
            return out
        if re.search(rf"timing_type\s*:\s*{ttype}\s*;", text[t0:t1]):
            out.append((t0, t1))
        pos = t1


def _edit(text, spans, fn):
    for a, b in sorted(spans, reverse=True):
        text = text[:a] + fn(text[a:b]) + text[b:]
    return text


def setup_times_two(text, cell):
    """Both setup tables (rise and fall constraint) of the cell multiplied by 2."""
    def values(block):
        return re.sub(r"values\s*\((.*?)\)\s*;",
                      lambda m: re.sub(r"-?\d+\.?\d*(?:e[-+]?\d+)?",
                                       lambda n: f"{2 * float(n.group()):.6g}", m.group(0)),
                      block, flags=re.S)
    spans = timing_spans(text, cell, "setup_rising")
    assert spans, "no setup_rising timing group"
    return _edit(text, spans, values)


def setup_hold_swapped(text, cell):
    spans = timing_spans(text, cell, "setup_rising") + timing_spans(text, cell, "hold_rising")
    assert len(spans) == 2, spans
    swap = {"setup_rising": "hold_rising", "hold_rising": "setup_rising"}
    return _edit(text, spans, lambda b: re.sub(r"(setup|hold)_rising", lambda m: swap[m.group()], b))


def rise_fall_swapped(text, cell):
    spans = timing_spans(text, cell, "setup_rising") + timing_spans(text, cell, "hold_rising")
    swap = {"rise_constraint": "fall_constraint", "fall_constraint": "rise_constraint"}
    return _edit(text, spans,
                 lambda b: re.sub(r"(rise|fall)_constraint", lambda m: swap[m.group()], b))


DAMAGES = {"setup_x2": setup_times_two, "setup_hold_swapped": setup_hold_swapped,
           "rise_fall_swapped": rise_fall_swapped}
# what each damage must show up as: the (check, edge) entries that must disagree
EXPECTED = {"setup_x2": {("setup", "rise"), ("setup", "fall")},
            "setup_hold_swapped": {(c, e) for c, _ in CHECKS for e in EDGES},
            "rise_fall_swapped": {(c, e) for c, _ in CHECKS for e in EDGES}}


# ---------------------------------------------------------------- the comparison
def constraint_mismatches(lib_file, cell, res, tol=TOL_NS):
    """[(check, path, edge, OpenSTA's time, the Liberty's interpolated time)] where the
    library setup/hold time OpenSTA reported on a path of the pair (res: register_pair) differs
    from the table of lib_file, interpolated at that path's D and CLK slews, by more than tol.
    path: 'rise' / 'fall' (forced D edge) or 'worst' (report_checks -to: its own edge)."""
    lib = L.read(lib_file)
    assert lib.attr("time_unit") == "1ns", lib.attr("time_unit")
    d = desc(cell)
    pin = lib.one("cell", cell).one("pin", d["data"])
    bad = []
    for check, ttype in CHECKS:
        groups = [t for t in pin.sub("timing") if t.attr("timing_type") == ttype
                  and t.attr("related_pin") == d["clock"]]
        for path in ("worst",) + EDGES:
            r = res["checks"][check, path]
            if path != "worst":
                assert r["edge"] == path, (check, path, r["edge"])
            if len(groups) != 1:
                bad.append((check, path, r["edge"], r["time"], f"{len(groups)} {ttype} groups"))
                continue
            g = groups[0].sub(f"{r['edge']}_constraint")
            if len(g) != 1:
                bad.append((check, path, r["edge"], r["time"], f"no {r['edge']}_constraint"))
                continue
            i1, i2, rows = L.table(g[0])
            want = L.interp(i1, i2, rows, r["d_slew"], r["clk_slew"])
            if abs(want - r["time"]) > tol:
                bad.append((check, path, r["edge"], r["time"], want))
    return bad


def _keys(bad):
    return {(b[0], b[2]) for b in bad}


# ---------------------------------------------------------------- (a)
def test_sta_reads_committed_liberty_quietly():
    libs = [committed(c) for c in CORNER_NAMES]
    msgs, text = read_messages(libs, name="test_sta_read")
    assert msgs == [], text
    m = re.search(r"^ONS_LIB_CELLS (\d+)$", text, re.M)
    assert m and int(m.group(1)) == len(libs) * len(names()), \
        f"want every library cell ({len(names())}) in each of {len(libs)} files:\n{text}"


def test_sta_read_catches_damage():
    corner = CORNER_NAMES[0]
    d = run_dir("test_sta", "damaged_read")
    text, k = re.subn(r"timing_type : setup_rising;", "timing_type : setup_rysing;",
                      committed(corner).read_text(), count=1)
    assert k == 1, "no setup_rising timing group in the committed Liberty"
    (d / "bad.lib").write_text(text)
    msgs, log = read_messages([d / "bad.lib"], name="test_sta_read_damaged")
    assert any("setup_rysing" in m for m in msgs), log


# ---------------------------------------------------------------- (b)
_pairs = {}


def pair(cell, corner):
    """register_pair on the committed Liberty (once per cell and corner in this worker)."""
    if (cell, corner) not in _pairs:
        _pairs[cell, corner] = register_pair({corner: committed(corner)}, corner, cell,
                                             name=f"test_sta_{cell}_{corner}")
    return _pairs[cell, corner]


def check_pair_sane(res):
    """The run is quiet, the paths are r1 -> r2, the slews lie inside the constraint tables'
    index (the comparison interpolates, never extrapolates) and the clock slew is SPEC's."""
    assert res["messages"] == [], res["log"]
    tr = float(spec()["block_sdc"]["clock_transition_ns"])
    lib = L.read(res["lib"])
    t = lib.one("lu_table_template", "constraint_4x4")
    i1, i2 = L.numbers(t.cplx("index_1")[0]), L.numbers(t.cplx("index_2")[0])
    for key, r in res["checks"].items():
        assert (r["start"], r["end"]) == ("r1", "r2"), (key, r["start"], r["end"])
        assert i1[0] <= r["d_slew"] <= i1[-1], (key, r["d_slew"], i1)
        assert i2[0] <= r["clk_slew"] <= i2[-1], (key, r["clk_slew"], i2)
        assert r["clk_slew"] == pytest.approx(tr, abs=1e-6), (key, r["clk_slew"], tr)
        assert r["edge"] in EDGES
    for check in ("setup", "hold"):
        w = res["checks"][check, "worst"]
        assert w["time"] == res["checks"][check, w["edge"]]["time"]


def _show(res):
    return "\n".join(f"  {k}: {v['edge']} time {v['time']} d_slew {v['d_slew']} clk_slew "
                     f"{v['clk_slew']} slack {v['slack']}" for k, v in res["checks"].items())


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", SEQ or [None])       # never empty: pytest would skip
def test_pair_setup_hold_equal_liberty(cell, corner):
    assert cell, "no sequential cell in the library"
    res = pair(cell, corner)
    print(f"{cell} {corner}:\n{_show(res)}")
    check_pair_sane(res)
    bad = constraint_mismatches(committed(corner), cell, res)
    assert bad == [], f"(check, path, edge, OpenSTA, Liberty) {bad}\n{_show(res)}"


@pytest.mark.parametrize("damage", list(DAMAGES))
@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", SEQ or [None])
def test_pair_comparison_catches_damage(cell, corner, damage):
    assert cell, "no sequential cell in the library"
    good = committed(corner)
    d = run_dir("test_sta", f"damaged_{damage}_{cell}_{corner}")
    bad_lib = d / f"{damage}.lib"
    bad_lib.write_text(DAMAGES[damage](good.read_text(), cell))
    # OpenSTA's figures on the committed file against the damaged copy's tables
    bad = constraint_mismatches(bad_lib, cell, pair(cell, corner))
    assert _keys(bad) == EXPECTED[damage], (damage, bad)
    # OpenSTA run on the damaged copy against the committed tables
    res = register_pair({corner: bad_lib}, corner, cell, name=f"test_sta_{damage}_{cell}_{corner}")
    assert res["messages"] == [], res["log"]
    bad = constraint_mismatches(good, cell, res)
    assert _keys(bad) == EXPECTED[damage], (damage, bad)


# ---------------------------------------------------------------- (c)
def handwritten_lib(corner, cell, out):
    """The committed Liberty of the corner with every cell removed but the chain inverter, plus
    the hand-written register (tests/cases/register_handwritten.lib.tmpl) as `cell`."""
    text = lib_path(corner).read_text()
    inv = chain_cell()
    pos = 0
    while True:
        try:
            a, b = group_span(text, "cell", None, pos)
        except ValueError:
            break
        if re.match(rf"cell\s*\(\s*\"?{re.escape(inv)}\"?\s*\)", text[a:b]):
            pos = b
        else:
            text = text[:a] + text[b:]
            pos = a
    # the case brings its own constraint templates: drop the committed file's
    text = re.sub(r"\n\s*lu_table_template \((mpw_)?constraint_4x4\) \{[^}]*\}", "", text)
    k = kit_lib(corner).one("lu_table_template", "CONSTRAINT_4x4")
    conv = conventions(corner)
    d = desc(cell)
    reg = Template(CASE.read_text()).substitute(
        cidx1=k.cplx("index_1")[0], cidx2=k.cplx("index_2")[0],
        didx1=", ".join(f"{x:g}" for x in conv["index_1"]),
        didx2=", ".join(f"{x:g}" for x in conv["index_2"]),
        dmin=f"{conv['index_2'][0]:g}", dmax=f"{conv['index_2'][-1]:g}",
        dmaxtr=f"{conv['index_1'][-1]:g}", cell=cell, clock=d["clock"], data=d["data"],
        output=d["output"], function="IQN" if d["inverted"] else "IQ",
        footprint=d["liberty"]["footprint"])
    body = text.rstrip()
    assert body.endswith("}")
    out.write_text(body[:-1] + reg + "}\n")
    return out


HAND_CORNERS = [c for c in CORNER_NAMES if lib_path(c).exists()] or CORNER_NAMES[:1]


@pytest.mark.parametrize("corner", HAND_CORNERS)
@pytest.mark.parametrize("cell", SEQ or [None])
def test_pair_on_handwritten_register(cell, corner):
    assert cell, "no sequential cell in the library"
    d = run_dir("test_sta", f"hand_{cell}_{corner}")
    lib = handwritten_lib(corner, cell, d / "hand.lib")
    msgs, log = read_messages([lib], name=f"test_sta_hand_read_{cell}_{corner}")
    assert msgs == [], log
    res = register_pair({corner: lib}, corner, cell, name=f"test_sta_hand_{cell}_{corner}")
    print(f"hand-written {cell} {corner}:\n{_show(res)}")
    check_pair_sane(res)
    assert constraint_mismatches(lib, cell, res) == []
    for damage, fn in DAMAGES.items():
        bad_lib = d / f"{damage}.lib"
        bad_lib.write_text(fn(lib.read_text(), cell))
        bad = constraint_mismatches(bad_lib, cell, res)
        assert _keys(bad) == EXPECTED[damage], (damage, bad)
        res_bad = register_pair({corner: bad_lib}, corner, cell,
                                name=f"test_sta_hand_{damage}_{cell}_{corner}")
        bad = constraint_mismatches(lib, cell, res_bad)
        assert _keys(bad) == EXPECTED[damage], (damage, bad)

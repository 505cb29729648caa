"""Each min()/max() of onslew/ that feeds the Liberty, the Verilog model, a report or a verdict,
held by a test on unequal inputs in both orders (the greatest first and last, a negative and a
positive, a window whose bounds come from different edges each way) that fails when that call
is swapped (tests/minmax.py names the sites; each test's docstring names the ones it holds).

Held elsewhere, not repeated here: onslew/pdk/liberty.py:close:max#1 by
tests/test_libgate.py::test_number_just_past_its_limit_fails.

Every test calls the product function on the smallest synthetic input it takes (module readers
of the kit and the tools monkeypatched away): kitfree, no kit, no tool; about a second in all.
"""
import re
from pathlib import Path

import pytest

pytestmark = pytest.mark.kitfree

VDD = 1.2


# ---------------------------------------------------------------- capacitance ranges to Liberty
def test_comb_capacitance_range_is_least_and_greatest():
    """onslew/char/comb.py:_reduce:min#1, max#1: *_capacitance_range = (least, greatest) of the
    points' input capacitance, the greatest first and last."""
    from onslew.char.comb import _reduce
    conv = {"index_1": [0.1], "index_2": [0.001, 0.002, 0.004]}
    for caps in ([0.003, 0.001, 0.002], [0.001, 0.002, 0.003]):
        pts = {(0, j): {"cell_rise": 0.1, "cell_fall": 0.1, "rise_transition": 0.1,
                        "fall_transition": 0.1, "q_rails_rise": 1e-15, "q_rails_fall": 1e-15,
                        "w_rise": 1e-9, "w_fall": 1e-9, "cap_rise": c, "cap_fall": 2 * c}
               for j, c in enumerate(caps)}
        d = {"points": pts, "leakage": {"!A": 10.0, "A": 20.0}}
        _reduce(d, conv, VDD)
        assert d["rise_capacitance_range"] == (0.001, 0.003), ("comb.py:_reduce", caps, d)
        assert d["fall_capacitance_range"] == (0.002, 0.006), ("comb.py:_reduce", caps, d)


def _seq_results(order):
    """Item results for onslew.char.seq.reduce on a 2x2 clk->out grid, one constraint point
    below max_transition (and one above it, not characterised): the least and the greatest
    pin capacitance and the coarsest constraint resolution come from other items in each
    order."""
    from onslew.char.seqjudge import item_result as R
    rv = (lambda xs: xs) if order else (lambda xs: xs[::-1])
    out = [R("maxtran", (), {"max_transition": 1.0, "resolution": 0.01})]
    out += [R("leak", (v,), {(0, 0, v): 100.0 + v}) for v in (0, 1)]
    clk_ref = rv([0.05, 0.015])                 # clk rise caps of the reference-load points
    for i in range(2):
        for j in range(2):
            r = {"ok": True}
            for e in ("rise", "fall"):
                r.update({f"cell_{e}": 0.2, f"{e}_transition": 0.1, f"q_rails_{e}": 1e-14,
                          f"dv_{e}": 1.2, f"res_{e}": 0.0, f"w_{e}": 1e-9})
            if j == 1:
                r["clk_cap_rise"] = [clk_ref[i]]
            out.append(R("clkq", (i, j), r))
    caps = {"clk_cap_rise": rv([0.012, 0.011]), "clk_cap_fall": rv([0.02, 0.009]),
            "d_cap_rise": rv([0.001, 0.004]), "d_cap_fall": rv([0.003, 0.0025])}
    for k in range(2):
        out.append(R("passive", (k,), {**{n: [v[k]] for n, v in caps.items()},
                                       "energy": {s: {"rise": 1e-14, "fall": 1e-14} for s in (0, 1)},
                                       "w": {s: {"rise": 1e-9, "fall": 1e-9} for s in (0, 1)}}))
    for kind, res in (("setup", rv([0.002, 0.0005])), ("hold", rv([0.0001, 0.003]))):
        for n, e in enumerate(("rise", "fall")):
            out.append(R(kind, (0, 0, e), {"value": 0.05, "resolution": res[n]}))
            out.append(R(kind, (0, 1, e), {"value": None, "resolution": 9.0}))   # above max_transition
    out += [R("mpw", (0, w), {"value": 0.1}) for w in ("high", "low")]
    return out


@pytest.mark.parametrize("order", [True, False], ids=["given", "reversed"])
def test_seq_pin_capacitance_ranges_and_coarsest_resolution(monkeypatch, order):
    """onslew/char/seq.py:reduce:min#1, max#1 (each pin's *_range = (least, greatest), to the
    Liberty) and max#2 (setup_/hold_resolution: the coarsest of the bisections, printed by
    onslew.pipeline.seqbench), with the extremes from other items in each order."""
    from onslew.char import seq
    from onslew.char.seqbench import DUT
    from onslew.pdk.spec import CORNERS
    monkeypatch.setattr(seq, "constraint_index", lambda corner: ([0.1], [0.1, 5.0]))
    conv = {"index_1": [0.1, 0.2], "index_2": [0.001, 0.002]}
    dut = DUT("x", "x.spice", "x", ("CLK", "D", "Q", "VDD", "VSS"), "CLK", "D", "Q", False)
    d = seq.reduce(dut, next(iter(CORNERS)), conv, _seq_results(order))
    got = {(p, e): d[f"{p}_cap"][f"{e}_range"] for p in ("clk", "d") for e in ("rise", "fall")}
    assert got == {("clk", "rise"): (0.011, 0.05), ("clk", "fall"): (0.009, 0.02),
                   ("d", "rise"): (0.001, 0.004), ("d", "fall"): (0.0025, 0.003)}, ("seq.py:reduce", got)
    assert (d["setup_resolution"], d["hold_resolution"]) == (0.002, 0.003), "seq.py:reduce:max#2"


# ---------------------------------------------------------------- residual swing (Liberty power)
@pytest.mark.parametrize("edge,q,want", [
    ("fall", [1.10, 1.16, 1.13, 0.6, 0.0], 0.06),    # rises on to 1.16 below the rail
    ("fall", [1.15, 1.30, 1.19, 0.6, 0.0], 0.05),    # a bump past the rail: up to the rail only
    ("fall", [1.25, 1.22, 1.21, 0.6, 0.0], 0.0),     # starts past the rail: negative -> 0
    ("rise", [0.07, 0.02, 0.04, 0.6, 1.2], 0.05),    # falls on to 0.02 above ground
    ("rise", [0.03, -0.08, 0.01, 0.6, 1.2], 0.03),   # a dip below ground: down to ground only
    ("rise", [-0.05, -0.02, -0.01, 0.6, 1.2], 0.0),  # starts below ground: negative -> 0
], ids=["fall", "fall_past_rail", "fall_from_past_rail", "rise", "rise_past_rail", "rise_from_past_rail"])
def test_residual_swing_up_to_the_nearer_rail(edge, q, want):
    """onslew/char/seqclkq.py:residual:max#1..#4, min#1, min#2: the output's swing away from the
    edge's direction, clipped at the rail, never negative."""
    from onslew.char.seqbench import Wave
    from onslew.char.seqclkq import residual
    w = Wave([0.0, 0.2, 0.4, 0.6, 1.0], {"q": q}, None)
    assert residual(w, 0.0, 1.0, edge, VDD) == pytest.approx(want, abs=1e-12), f"seqclkq.py:residual {edge} {q}"


# ---------------------------------------------------------------- tolerances
def _sdc_spec():
    return {"block_sdc": {"timing_derate_pct": 5, "clock_uncertainty_ns": 0.01,
                          "clock_transition_ns": 0.05, "input_delay_pct_of_period": 20,
                          "output_delay_pct_of_period": 30, "output_load_ff": 5},
            "liberty": {"max_transition_ns": 1.5, "max_capacitance_pf": 0.3}, "corners": {}}


def _readback(s, period):
    from onslew.pipeline.blocksta import SDC_COMMANDS, START
    sdc, lim = s["block_sdc"], s["liberty"]
    der = float(sdc["timing_derate_pct"]) / 100.0
    return {"commands": sorted(SDC_COMMANDS), "period": [period], "clock_uncertainty": [float(sdc["clock_uncertainty_ns"])],
            "clock_transition": [float(sdc["clock_transition_ns"])],
            "derate_early": [1 - der], "derate_late": [1 + der],
            "max_transition": [float(lim["max_transition_ns"])],
            "max_capacitance": [float(lim["max_capacitance_pf"]) * 1000],
            "per_port": {START: {"input_delay": [period * float(sdc["input_delay_pct_of_period"]) / 100],
                                 "input_transition": [float(sdc["clock_transition_ns"])]},
                         "out": {"output_delay": [period * float(sdc["output_delay_pct_of_period"]) / 100],
                                 "load": [float(sdc["output_load_ff"])]}}}


def test_sdc_tolerance_is_relative_above_one_absolute_below():
    """onslew/pipeline/blocksta.py:problems.same:max#1: |got - want| <= 1e-6 x max(1, |want|):
    20 ns off by 1.5e-5 passes (relative, 3e-5 does not), 0.01 ns off by 5e-7 passes
    (absolute, 2e-6 does not)."""
    from onslew.pipeline.blocksta import problems
    s = _sdc_spec()
    assert problems({}, _readback(s, 20.0), 20.0, ["out"], s) == []
    for field, off, bad in (("period", 1.5e-5, False), ("period", 3e-5, True),
                            ("clock_uncertainty", 5e-7, False), ("clock_uncertainty", 2e-6, True)):
        rb = _readback(s, 20.0)
        rb[field] = [rb[field][0] + off]
        got = problems({}, rb, 20.0, ["out"], s)
        assert bool(got) == bad, ("blocksta.py:problems.same:max#1", field, off, got)


def test_delay_tolerance_and_reported_worst(monkeypatch, tmp_path):
    """onslew/pipeline/grade.py:grade_criterion:max#2 (|off| <= max(rel x want, abs)): 3 % off
    1 ns (relative wins) and 1.5 ps off 10 ps (absolute wins) pass, 6 % and 2.5 ps fail;
    max#3: the message reports the worst of them (15 %), whichever comes first."""
    from onslew.pipeline import grade as G
    from onslew.pipeline.lab import Result
    monkeypatch.setattr(G, "gate", lambda name: {"rel": 0.05, "abs_ns": 0.002})
    c = {"id": "dly", "what": "delay", "points": 1, "kind": "delay", "tolerance": "t"}
    big, small = ("typ", 0, 0, "cell_rise"), ("typ", 0, 0, "cell_fall")
    for got, ok in (({big: (1.03, 1.0), small: (0.0115, 0.01)}, True),
                    ({small: (0.0115, 0.01), big: (1.03, 1.0)}, True),
                    ({big: (1.06, 1.0), small: (0.01, 0.01)}, False),
                    ({big: (1.0, 1.0), small: (0.0125, 0.01)}, False)):
        s = {"wgds": "x", "spice": Path("x"), "delays": {"dly": got}}
        v = G.grade_criterion(c, {}, Result("lab", "cell", "x", tmp_path), s, None)
        assert v.ok == ok, ("grade.py:grade_criterion:max#2", got, v.message)
        if ok:
            assert "(worst 15.0 %)" in v.message, ("grade.py:grade_criterion:max#3", v.message)


# ---------------------------------------------------------------- verdicts and exit status
@pytest.mark.parametrize("rise,fall", [(0.15, -0.2), (-0.2, 0.15)])
def test_constraint_verdict_judges_the_worse_edge(tmp_path, rise, fall):
    """onslew/pipeline/grade.py:grade_criterion:max#1: setup over its 100 ps limit on one D edge
    (150 ps), far below on the other (-200 ps): fails by 50 ps, whichever edge it is."""
    from onslew.pipeline import grade as G
    from onslew.pipeline.lab import Result
    c = {"id": "su", "what": "setup", "points": 1, "kind": "setup", "corner": "typ", "max_ps": 100}
    s = {"wgds": "x", "spice": Path("x"), "constraints": {("setup", "typ"): {"rise": rise, "fall": fall}}}
    v = G.grade_criterion(c, {}, Result("lab", "cell", "x", tmp_path), s, None)
    assert not v.ok and v.message.endswith("50.0 ps over"), ("grade.py:grade_criterion:max#1", v.message)


@pytest.mark.parametrize("statuses", [(0, 2, 1), (2, 1, 0), (1, 0, 2)])
def test_grade_exit_status_is_the_worst_submission(monkeypatch, statuses):
    """onslew/pipeline/grade.py:main:max#1: pass, fail and bad submissions: exit 2 (bad),
    wherever the worst one stands."""
    from onslew.pipeline import grade as G
    from onslew.pipeline.lab import Result, Verdict
    kinds = {0: {}, 1: {"verdicts": [Verdict("c", "c", 1, False, "no")]}, 2: {"bad": "not a GDS"}}
    res = [Result("lab", "cell", f"{k}.gds", **kinds[st]) for k, st in enumerate(statuses)]
    assert [r.status for r in res] == list(statuses)
    monkeypatch.setattr(G, "read_lab", lambda lab: {})
    monkeypatch.setattr(G, "grade_many", lambda lab, files: res)
    monkeypatch.setattr(G, "print_result", lambda r, doc: None)
    assert G.main(["lab", "a.gds", "b.gds", "c.gds"]) == 2, "grade.py:main:max#1"


@pytest.mark.parametrize("drc", [({"M1.a": 2}, {}), ({}, {"M1.a": 2})], ids=["first_fails", "last_fails"])
def test_check_exit_status_is_the_worst_submission(monkeypatch, capsys, tmp_path, drc):
    """onslew/pipeline/check.py:check_many:max#1: two submissions, one with DRC markers: exit 1,
    whichever it is (every step but DRC stubbed to pass, no tool run)."""
    from onslew.pipeline import check as C
    for name, fn in (("kit_root", lambda: None), ("validate", lambda cell, gds: None),
                     ("_prepare", lambda cell, gds, name: (tmp_path, tmp_path / "w.gds", "top")),
                     ("_drc_all", lambda subs: dict(enumerate(drc))),
                     ("wrapper_cdl", lambda cell, top, out: out), ("lvs", lambda *a, **k: (True, "lvs")),
                     ("extract", lambda *a, **k: "x.spice"), ("row_for", lambda cell: [None]),
                     ("cell_kind", lambda cell: "combinational")):
        monkeypatch.setattr(C, name, fn)
    monkeypatch.setattr(C, "CORNERS", {})
    assert C.check_many([("a", "a.gds"), ("b", "b.gds")]) == 1, "check.py:check_many:max#1"
    assert capsys.readouterr().out.count("DRC      FAIL") == 1


@pytest.mark.parametrize("order", [1, -1], ids=["capped_first", "capped_last"])
def test_slice_expects_the_code_capped_at_the_slice(order):
    """onslew/pipeline/blocksim.py:judge_slice:min#1: want = min(code, k_max): code 5 in a slice
    of 3 registers wants 3 ones, code 1 wants 1."""
    from onslew.pipeline.blocksim import judge_slice
    gate = {"deltas": [0.1, 0.2, 0.3], "codes": [5, 1, 3]}
    q = {5: [0.0, 0.0, 0.0], 1: [0.0, VDD, VDD], 3: [0.0, 0.0, 0.0]}
    measured = [(dl, VDD, [VDD] * 3, q[code]) for dl, code in zip(gate["deltas"], gate["codes"])][::order]
    r = judge_slice(measured, gate, 3)
    assert r["ok"], ("blocksim.py:judge_slice:min#1", r["text"])
    assert "0.100 ns: 3 (gate level 3)" in r["text"] and "0.200 ns: 1 (gate level 1)" in r["text"], r["text"]


# ---------------------------------------------------------------- settled / margin
@pytest.mark.parametrize("v,want", [(0.02, 0.02), (1.17, 0.03), (-0.04, 0.04), (1.25, 0.05), (0.5, 0.5)])
def test_rail_distance_is_to_the_nearer_rail(v, want):
    """onslew/sim/clkq.py:rail_distance:min#1 (clk_to_q's "settled at a rail" judgement, both
    places): near ground, near VDD, past either rail."""
    from onslew.sim.clkq import rail_distance
    assert rail_distance(v, VDD) == pytest.approx(want), ("clkq.py:rail_distance:min#1", v)


@pytest.mark.parametrize("bumps", [(0.3, 0.1), (0.1, 0.3)], ids=["higher_first", "higher_last"])
def test_glitch_margin_is_the_nearest_approach_to_half(bumps):
    """onslew/sim/seq.py:glitch_check:min#1, min#2: margin = least |V - VDD/2| / VDD over the
    holding cycles: bumps to 0.3 and 0.1 VDD in two cycles give 0.2, in either order."""
    from onslew.sim.seq import edges, glitch_check
    pat = [(1, None)] * 3
    e = edges(pat)
    t, q = [0.0], [0.0]
    for k, b in zip((1, 2), bumps):
        t += [e[k] + 0.1, e[k] + 0.2, e[k] + 0.3]
        q += [0.0, b * VDD, 0.0]
    t.append(e[-1] + 2.0)
    q.append(0.0)
    n, want, gl, margin = glitch_check(t, q, VDD, "0", ["0", "0", "0"], pat)
    assert (n, want, gl) == (0, 0, [])
    assert margin == pytest.approx(0.2), ("seq.py:glitch_check", bumps, margin)


# ---------------------------------------------------------------- driver waveform
def test_driver_waveform_cut_and_made_monotonic():
    """onslew/sim/driver.py:normalise:max#1 (cut at the LAST point within CLIP of ground: a
    ripple above CLIP comes before it), min#1 (cut at the FIRST point within CLIP of VDD: a
    dip comes after it), min#2 (x clamped to at most 1), max#2 (x never below the point
    before): a linear 0 -> 1 over 2..6 ns gives exactly the two end points."""
    from onslew.sim.driver import normalise
    t = [0, 1, 2, 3, 4, 5, 6, 7, 8]
    x = [0.0, 0.002, 0.0, 0.25, 0.5, 0.75, 1.0, 1.0, 0.9995]
    assert normalise(t, x, 0.2, 0.8, 0.5) == [(-0.833333, 0.0), (0.833333, 1.0)], "driver.py:normalise"
    # a ripple inside the cut (0.45 after 0.5 at 5 ns) is held at 0.5: 20 % at 2.8 ns, 50 % at
    # 4 ns, 80 % at 6.2 ns, u = (t - 4) / 3.4 from 2 to 7 ns
    x = [0.0, 0.0, 0.0, 0.25, 0.5, 0.45, 0.75, 1.0, 1.0]
    assert normalise(t, x, 0.2, 0.8, 0.5) == [(-0.588235, 0.0), (0.0, 0.5), (0.294118, 0.5), (0.882353, 1.0)], \
        "driver.py:normalise:max#2"


# ---------------------------------------------------------------- the Verilog model
@pytest.mark.parametrize("index,x,want", [([0.1, 0.3, 0.9], 0.35, 1), ([0.9, 0.3, 0.1], 0.35, 1),
                                          ([0.9, 0.1], 0.0, 1), ([1, 3], 2, 0)])
def test_nearest_table_entry(index, x, want):
    """onslew/views/verilog.py:nearest:min#1: the entry nearest x (the first on a tie), the
    farthest first and last."""
    from onslew.views.verilog import nearest
    assert nearest(index, x) == want, ("verilog.py:nearest:min#1", index, x)


@pytest.mark.parametrize("swap", [False, True], ids=["rise_setup_tighter", "fall_setup_tighter"])
def test_sample_offset_is_the_middle_of_the_intersection(swap):
    """onslew/views/verilog.py:sample_offset:max#1, min#1: D rising window (-0.06, 0.05), D
    falling (-0.2, 0.3): common part (-0.06, 0.05), s = -5 ps; each bound from the other edge
    when the edges swap."""
    from onslew.views.verilog import sample_offset
    a, b = {"setup": 0.06, "hold": 0.05}, {"setup": 0.2, "hold": 0.3}
    r, f = (b, a) if swap else (a, b)
    lim = {"setup_rise": r["setup"], "hold_rise": r["hold"], "setup_fall": f["setup"], "hold_fall": f["hold"]}
    assert sample_offset(lim, 0.001) == pytest.approx(-0.005), ("verilog.py:sample_offset", lim)
    # the bounds from different edges: rising (-0.06, 0.3), falling (-0.2, 0.05)
    lim = {"setup_rise": 0.06, "hold_rise": 0.3, "setup_fall": 0.2, "hold_fall": 0.05}
    if swap:
        lim = {"setup_rise": 0.2, "hold_rise": 0.05, "setup_fall": 0.06, "hold_fall": 0.3}
    assert sample_offset(lim, 0.001) == pytest.approx(-0.005), ("verilog.py:sample_offset", lim)


def _seq_timing(setup, hold, path, clk_tr=(0.1, 0.1, 0.1), mx=None):
    from onslew.views.verilog import LIMITS, SeqTiming
    st = SeqTiming("reg", "CLK", "D", "Q", False, 0.1, 0.05, path, clock_max_transition=mx)
    st.limits = {"setup_rise": setup, "setup_fall": setup, "hold_rise": hold, "hold_fall": hold,
                 "mpw_high": 0.1, "mpw_low": 0.1}
    trs = dict(zip(LIMITS, (clk_tr[0],) * 4 + clk_tr[1:]))
    st.where = {k: ((0, 0), (0.1, trs[k])) if k in LIMITS[:4] else ((0,), (trs[k],)) for k in LIMITS}
    return st


def _said(text):
    """The model text's comments as one line."""
    return " ".join(ln.strip().lstrip("/").strip() for ln in text.splitlines())


def _delays(text):
    m = re.search(r"chk_clk_delay = (\S+), chk_data_delay = (\S+);", text)
    return float(m.group(1)), float(m.group(2))


@pytest.mark.parametrize("setup,hold,want", [(-0.02, 0.06, (0.04, 0.0)), (0.06, -0.02, (0.0, 0.04))],
                         ids=["s_positive", "s_negative"])
def test_stand_in_delays_are_the_positive_parts_of_s(setup, hold, want):
    """onslew/views/verilog.py:timing_block:max#1, max#2: CLK delayed by max(s, 0), D by
    max(-s, 0): s = +40 ps and s = -40 ps."""
    from onslew.views.verilog import timing_block
    text = timing_block(_seq_timing(setup, hold, (0.2, 0.3)), "nt", "CLK_d", "D_d", 0.001, "lib")
    assert _delays(text) == pytest.approx(want), ("verilog.py:timing_block:max#1/#2", _delays(text))


@pytest.mark.parametrize("path", [(0.03, 0.2), (0.2, 0.03)], ids=["rise_shorter", "fall_shorter"])
def test_stand_in_delay_checked_against_the_shorter_path_delay(path):
    """onslew/views/verilog.py:timing_block:min#1 (a CLK delay of 40 ps is refused against a
    30 ps path delay, whichever edge has it) and min#2 (the message names 30 ps)."""
    from onslew.views.verilog import timing_block
    with pytest.raises(ValueError, match=r"path delay 0\.03 ns"):
        timing_block(_seq_timing(-0.02, 0.06, path), "nt", "CLK_d", "D_d", 0.001, "lib")
    timing_block(_seq_timing(-0.02, 0.06, (0.05, 0.2)), "nt", "CLK_d", "D_d", 0.001, "lib")


@pytest.mark.parametrize("clk_tr", [(0.5, 0.1, 0.1), (0.1, 0.1, 0.5)], ids=["setup_past", "mpw_past"])
def test_model_notes_a_clock_transition_past_max_transition(clk_tr):
    """onslew/views/verilog.py:timing_block:max#3: the greatest CLK transition of the stated
    entries (0.5 ns, from setup/hold or from mpw) against the clock's max_transition 0.3 ns
    is noted; all at 0.1 ns is not."""
    from onslew.views.verilog import timing_block
    note = "above its max_transition"
    text = timing_block(_seq_timing(-0.02, 0.06, (0.2, 0.3), clk_tr, 0.3), "nt", "CLK_d", "D_d", 0.001, "lib")
    assert note in _said(text), "verilog.py:timing_block:max#3"
    text = timing_block(_seq_timing(-0.02, 0.06, (0.2, 0.3), (0.1,) * 3, 0.3), "nt", "CLK_d", "D_d", 0.001, "lib")
    assert note not in _said(text)


# ---------------------------------------------------------------- the STA report's text
@pytest.mark.parametrize("text", ["ONS_A\nbody\nONS_END x ONS_REPORT y", "ONS_A\nbody\nONS_REPORT x ONS_END y"])
def test_between_stops_at_the_nearest_end(text):
    """onslew/views/sta.py:_between:min#1: the text up to the NEAREST of the ends, each end
    nearest in turn, in either argument order."""
    from onslew.views.sta import _between
    for ends in (("ONS_REPORT", "ONS_END"), ("ONS_END", "ONS_REPORT")):
        assert _between(text, "ONS_A\n", *ends) == "body\n", ("sta.py:_between:min#1", text, ends)
    assert _between(text, "ONS_A\n", "ONS_NONE") == text[len("ONS_A\n"):]


def test_report_numbers_placed_in_the_nearest_column():
    """onslew/views/sta.py:report_lines:min#1: each number goes to the column whose header
    word ends nearest (and exactly) where it ends: the first, middle and last columns."""
    from onslew.views.sta import report_lines
    hdr = "   Cap     Slew    Delay     Time   Description"
    ends = {m.group(): m.end() for m in re.finditer(r"Cap|Slew|Delay|Time", hdr)}

    def row(vals, rest):
        ln = [" "] * ends["Time"]
        for col, s in vals.items():
            ln[ends[col] - len(s):ends[col]] = s
        return "".join(ln) + rest
    block = "\n".join([hdr, "-" * 50, row({"Delay": "0.000", "Time": "0.000"}, " ^ CLK (in)"),
                       row({"Cap": "0.003", "Slew": "0.041", "Delay": "0.212", "Time": "0.250"}, " v u/Q_N (sdff)")])
    got = report_lines(block)
    assert [g["cols"] for g in got] == [{"Delay": 0.0, "Time": 0.0},
                                        {"Cap": 0.003, "Slew": 0.041, "Delay": 0.212, "Time": 0.25}], \
        ("sta.py:report_lines:min#1", got)
    assert [(g["edge"], g["desc"]) for g in got] == [("rise", "CLK (in)"), ("fall", "u/Q_N (sdff)")]

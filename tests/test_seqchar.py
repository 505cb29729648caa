"""onslew.char.seq* (the register characteriser): the logic of the sequential characterisation, fast, and one short real run.

  - bisect(): converges to within (hi - lo) / 2^N in exactly N steps (one step fewer does
    not), checks its bracket first and raises on a bad one;
  - judge(): on synthetic output waveforms a capture 10 % late passes and 11 % late fails; a
    wrong value, a missing edge, an output left short of its rail and an extra 50 % crossing
    (a glitch, what hold looks for) fail;
  - compose(): edges that do not overlap are the driver waveform itself (50 % at tn); a pulse
    narrower than its edges is the sum of them; edges must alternate;
  - the fill of clock transitions above max_transition, and its refusal of a point not
    characterised below it;
  - liberty_cell() + templates() on a made-up data dict: the text parses (onslew.pdk.liberty) and
    holds every entry of the agreed form with the dict's values; a checker that says so,
    shown failing on damaged copies (a group dropped, rise and fall swapped, a value changed,
    a `when` renamed);
  - the fill of clock transitions above max_transition in reduce() (and its refusal of a
    hole below it), the energy formula and the residual of the previous edge;
  - one real run at typ for every sequential cell (its extraction): one clk->out point at
    the first table transition and the reference load agrees with onslew.sim.clkq.clk_to_q on the
    same slew and load (its linear ramp and our driver waveform nearly coincide at 0.0186 ns);
    one setup bisection (verification, reference, low end, STEPS halvings) whose reference
    agrees with that point within 0.5 %, whose answer passes and whose answer minus the
    resolution fails.
"""
import pytest

from onslew.pdk import liberty as L
from onslew.library.cells import desc, of_kind
from onslew.pdk.conventions import conventions
from onslew.pdk.spec import CORNERS
from onslew.sim.waves import crossings
from onslew.char import seq, seqbench, seqclkq, seqcons, seqjudge
from onslew.views import libwriter as LW

CELLS = of_kind("sequential")
TYP = next(iter(CORNERS))


# ---------------------------------------------------------------- bisection
def counting(limit):
    calls = []

    def passes(x):
        calls.append(x)
        return x >= limit
    return passes, calls


@pytest.mark.parametrize("limit", [0.0001, 0.3712, 0.5 + 0.5 * 2 ** -seqbench.STEPS, 0.9999])
@pytest.mark.kitfree
def test_bisect_converges_in_exactly_n_steps(limit):
    passes, calls = counting(limit)
    x, res = seqjudge.bisect(passes, 0.0, 1.0, seqbench.STEPS)
    assert res == pytest.approx(2.0 ** -seqbench.STEPS)
    assert limit <= x <= limit + res
    assert len(calls) == 2 + seqbench.STEPS               # the two bracket ends, then N halvings
    assert calls[:2] == [1.0, 0.0]                 # high end first, then the low end


@pytest.mark.kitfree
def test_bisect_one_step_fewer_misses_the_resolution():
    limit = 0.5 + 0.5 * 2 ** -seqbench.STEPS
    x, _ = seqjudge.bisect(counting(limit)[0], 0.0, 1.0, seqbench.STEPS - 1)
    assert x - limit > 2.0 ** -seqbench.STEPS


@pytest.mark.kitfree
def test_bisect_known_high_end_is_not_simulated_again():
    passes, calls = counting(0.3)
    seqjudge.bisect(passes, 0.0, 1.0, seqbench.STEPS, hi_known=True)
    assert len(calls) == 1 + seqbench.STEPS and 1.0 not in calls


@pytest.mark.parametrize("limit, why", [(-0.5, "low end"), (1.5, "high end")])
@pytest.mark.kitfree
def test_bisect_refuses_a_bad_bracket(limit, why):
    passes, calls = counting(limit)
    with pytest.raises(seqjudge.BracketError, match=why):
        seqjudge.bisect(passes, 0.0, 1.0, seqbench.STEPS)
    assert len(calls) <= 2                         # no halving on a bad bracket


# ---------------------------------------------------------------- judging a capture
VDD = 1.2


def edge_wave(edge, t50, tr=0.05, start=None, glitch=None, end_level=None):
    """A piecewise-linear output: a ramp through 50 % at t50 (0-100 % in tr), optionally a
    glitch (t, width) back across 50 % after it, and an end level."""
    lo, hi = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    pts = [(0.0, lo), (t50 - tr / 2, lo), (t50 + tr / 2, hi)]
    if glitch:
        tg, wg = glitch
        pts += [(tg, hi), (tg + wg / 2, lo), (tg + wg, hi)]
    pts.append((5.0, hi if end_level is None else end_level))
    t, v = zip(*pts)
    return list(t), list(v)


REF = 0.2
T_CLK = 1.0


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("late, ok", [(0.0, True), (0.10, True), (0.11, False)])
@pytest.mark.kitfree
def test_judge_lateness(edge, late, ok):
    t, q = edge_wave(edge, T_CLK + REF * (1 + late))
    got, delay, why = seqjudge.judge(t, q, VDD, edge, T_CLK, REF, 0.5, 4.0)
    assert got is ok, why
    assert delay == pytest.approx(REF * (1 + late))


@pytest.mark.kitfree
def test_judge_without_reference_has_no_lateness_limit():
    t, q = edge_wave("fall", T_CLK + 3 * REF)
    assert seqjudge.judge(t, q, VDD, "fall", T_CLK, None, 0.5, 4.0)[0]


@pytest.mark.parametrize("case", ["wrong value", "no edge", "glitch", "short of rail", "early glitch"])
@pytest.mark.kitfree
def test_judge_failures(case):
    t, q = {
        "wrong value": lambda: edge_wave("rise", T_CLK + REF),
        "no edge": lambda: ([0.0, 5.0], [VDD, VDD]),
        "glitch": lambda: edge_wave("fall", T_CLK + REF, glitch=(T_CLK + 2 * REF, 0.1)),
        "short of rail": lambda: edge_wave("fall", T_CLK + REF, end_level=0.2 * VDD),
        "early glitch": lambda: edge_wave("fall", T_CLK + REF, glitch=(T_CLK + 3.5, 0.1)),
    }[case]()
    ok, _, why = seqjudge.judge(t, q, VDD, "fall", T_CLK, REF, 0.5, 4.0 if case != "early glitch" else 4.9)
    assert not ok, why


@pytest.mark.kitfree
def test_judge_counts_only_its_window():
    t, q = edge_wave("fall", T_CLK + REF, glitch=(T_CLK + 3.5, 0.1))
    assert seqjudge.judge(t, q, VDD, "fall", T_CLK, REF, 0.5, 3.4)[0]


@pytest.mark.kitfree
def test_residual_of_the_previous_edge():
    # the output still rises 1.10 -> 1.15 V (the previous edge) before it falls: 0.05 V of
    # load charge in the window belongs to the previous edge
    t = [0.0, 0.2, 0.4, 0.6, 1.0]
    w = seqbench.Wave(t, {"q": [1.10, 1.14, 1.15, 0.6, 0.0]}, None)
    assert seqclkq.residual(w, 0.0, 1.0, "fall", VDD) == pytest.approx(0.05)
    assert seqclkq.residual(w, 0.6, 1.0, "fall", VDD) == pytest.approx(0.0)
    w = seqbench.Wave(t, {"q": [0.05, 0.02, 0.01, 0.6, 1.2]}, None)
    assert seqclkq.residual(w, 0.0, 1.0, "rise", VDD) == pytest.approx(0.04)
    # a coupling bump beyond the rail is no residual: only the way up to the rail counts
    w = seqbench.Wave(t, {"q": [1.18, 1.29, 1.2, 0.6, 0.0]}, None)
    assert seqclkq.residual(w, 0.0, 1.0, "fall", VDD) == pytest.approx(0.02)
    w = seqbench.Wave(t, {"q": [0.0, -0.08, 0.0, 0.6, 1.2]}, None)
    assert seqclkq.residual(w, 0.0, 1.0, "rise", VDD) == pytest.approx(0.0)


# ---------------------------------------------------------------- signals
def test_compose_is_the_driver_waveform_when_edges_do_not_overlap():
    from onslew.sim.driver import pwl
    conv = conventions(TYP)
    s = conv["index_1"][2]
    b, a = seqbench.ext(TYP, "rise", s)
    t1 = b + 0.1
    t2 = t1 + a + seqbench.ext(TYP, "fall", s)[0] + 0.1
    pts = seqbench.compose(TYP, 0, [("rise", s, t1), ("fall", s, t2)])
    vdd = CORNERS[TYP]["vdd"]
    for t, v in pwl(TYP, "rise", s, t1) + pwl(TYP, "fall", s, t2):
        assert seqbench.interp_pts(pts, t) == pytest.approx(v, abs=1e-4)   # times rounded to 1 fs
    xs = crossings([p[0] for p in pts], [p[1] for p in pts], vdd / 2)
    assert [x[1] for x in xs] == ["rise", "fall"]
    # the thinned PWL crosses 50 % a little off tn (within THIN of VDD): mid_shift says where
    assert [x[0] for x in xs] == pytest.approx([t1 + seqbench.mid_shift(TYP, "rise", s),
                                                t2 + seqbench.mid_shift(TYP, "fall", s)], abs=1e-6)
    assert max(abs(x[0] - t) for x, t in zip(xs, (t1, t2))) < 0.01 * s


def test_compose_adds_overlapping_edges_and_checks_alternation():
    conv = conventions(TYP)
    s = conv["index_1"][4]
    vdd = CORNERS[TYP]["vdd"]
    t1 = seqbench.ext(TYP, "rise", s)[0] + 0.1
    narrow = seqbench.compose(TYP, 0, [("rise", s, t1), ("fall", s, t1 + 0.2 * s)])
    assert 0.0 < max(v for _, v in narrow) < vdd * 0.99          # a runt, not a full pulse
    none = seqbench.compose(TYP, 0, [("rise", s, t1), ("fall", s, t1)])
    assert max(v for _, v in none) < 0.2 * vdd                     # no pulse at zero width
    with pytest.raises(ValueError, match="alternate"):
        seqbench.compose(TYP, 0, [("rise", s, t1), ("rise", s, t1 + 10)])
    with pytest.raises(ValueError, match="before 0"):
        seqbench.compose(TYP, 0, [("rise", s, 0.0)])


@pytest.mark.kitfree
def test_jitter_moves_neighbouring_edges_apart_by_a_few_fs():
    clk = (0, [("rise", 0.02, 1.0), ("fall", 0.02, 2.0), ("rise", 0.5, 3.0)])
    d = (0, [("rise", 0.02, 1.5), ("fall", 0.02, 2.5)])
    assert seqbench.jitter(clk, d, 0) == (clk, d)
    for k in (1, 2):
        c2, d2 = seqbench.jitter(clk, d, k)
        old = sorted([e[2] for e in clk[1] + d[1]])
        new = sorted([e[2] for e in c2[1] + d2[1]])
        moves = [n - o for n, o in zip(new, old)]
        assert all(0 < m <= 3 * k * seqbench.JITTER_NS + 1e-12 for m in moves)
        assert all(abs(a - b) >= k * seqbench.JITTER_NS - 1e-12 for a, b in zip(moves, moves[1:]))
        assert 1e-6 <= min(moves) and max(moves) < 1e-4      # fs, not ps: on the PWL's 1 fs grid
        assert [e[:2] for e in c2[1]] == [e[:2] for e in clk[1]]


# ---------------------------------------------------------------- filling above max_transition
@pytest.mark.kitfree
def test_fill_above_max_transition():
    idx = [0.1, 0.5, 1.0, 2.0]
    rows, last = seq.fill_rows([[1], [2], None, [4]], idx, 0.7, "t")
    assert rows == [[1], [2], [2], [2]] and last == 0.5
    with pytest.raises(seq.CharError, match="0.5"):
        seq.fill_rows([[1], None, [3], [4]], idx, 0.7, "t")
    with pytest.raises(seq.CharError):
        seq.fill_rows([[1], [None], [3], [4]], idx, 1.5, "t")


def synthetic_results(conv, s_max, hole=None):
    """Item results of the shapes the run_* functions return: every point at a clock
    transition above s_max not characterised (or characterised: it must not matter), and
    `hole` (kind, key) not characterised either."""
    ci1, ci2 = seqbench.constraint_index(TYP)
    i1, i2 = conv["index_1"], conv["index_2"]
    out = [seqjudge.item_result("maxtran", (), {"max_transition": s_max, "resolution": 0.01}, 9)]
    out += [seqjudge.item_result("leak", (v,), {(c, x, v): 500.0 + 10 * c + 20 * x + 40 * v
                                   for c in (0, 1) for x in (0, 1)}, 2) for v in (0, 1)]
    for i, s in enumerate(i1):
        for j in range(len(i2)):
            ok = s <= s_max and hole != ("clkq", (i, j))
            r = {"ok": ok}
            if ok:
                for e, k in (("rise", 1), ("fall", 2)):
                    r.update({f"cell_{e}": k + i + j / 10, f"{e}_transition": 0.1 * k + i,
                              f"q_rails_{e}": (50 + i + j) * 1e-15, f"dv_{e}": 1.2 * (1 if e == "rise" else -1),
                              f"res_{e}": 0.001 * j, f"w_{e}": 1e-9, "clk_cap_rise": [0.01]})
            out.append(seqjudge.item_result("clkq", (i, j), r))
    for k, s in enumerate(i1):
        quiet = s <= s_max
        out.append(seqjudge.item_result("passive", (k,), {
            "clk_cap_rise": [0.01 + k * 1e-4], "clk_cap_fall": [0.012], "d_cap_rise": [0.0017],
            "d_cap_fall": [0.0018 + k * 1e-5],
            "energy": {0: {"rise": 15e-15 + k * 1e-15, "fall": 9e-15},
                       1: {"rise": 40e-15 if quiet else None, "fall": 30e-15}},
            "w": {0: {"rise": 1e-9, "fall": 1e-9}, 1: {"rise": 1e-9, "fall": 1e-9}}}))
    for kind in ("setup", "hold"):
        for i in range(len(ci1)):
            for j, s in enumerate(ci2):
                for e in ("rise", "fall"):
                    val = 0.1 * i + 0.01 * j + (0.001 if e == "fall" else 0)
                    ok = s <= s_max and hole != (kind, (i, j, e))
                    out.append(seqjudge.item_result(kind, (i, j, e), {"value": val if ok else None,
                                                        "resolution": 0.001}, 12))
    for k, s in enumerate(ci1):
        for which in ("high", "low"):
            out.append(seqjudge.item_result("mpw", (k, which), {"value": 0.2 + k if s <= s_max else None}, 12))
    return out


def test_reduce_fills_above_max_transition_and_computes_energy():
    conv = conventions(TYP)
    i1, i2 = conv["index_1"], conv["index_2"]
    ci1, ci2 = seqbench.constraint_index(TYP)
    s_max = (i1[3] + i1[4]) / 2                      # between two table transitions
    dut = seqbench.DUT("x", "x.spice", "x", ("CLK", "D", "Q", "VDD", "VSS"), "CLK", "D", "Q", False)
    d = seq.reduce(dut, TYP, conv, synthetic_results(conv, s_max))
    last = max(k for k, s in enumerate(i1) if s <= s_max)
    assert d["last_clk_transition"] == i1[last] and d["max_transition"] == s_max
    for t in ("cell_rise", "fall_transition", "rise_power"):
        assert d["tables"][t][last + 1:] == [d["tables"][t][last]] * (len(i1) - last - 1)
    assert d["tables"]["cell_fall"][1][2] == pytest.approx(2 + 1 + 0.2)
    vdd = CORNERS[TYP]["vdd"]
    leak = sum(500.0 + 10 * c + 20 * x + 40 * v for c in (0, 1) for x in (0, 1) for v in (0, 1)) / 8
    assert d["cell_leakage"] == pytest.approx(leak)
    e = ((50 + 1 + 2) * 1e-15 * vdd - i2[2] * 1e-12 * vdd * (1.2 / 2 + 0.002)
         - leak * 1e-12 * 1e-9) * 1e12
    assert d["tables"]["rise_power"][1][2] == pytest.approx(e)
    jl = max(j for j, s in enumerate(ci2) if s <= s_max)
    for kind in ("setup", "hold"):
        for row in d[kind]["fall"]:
            assert row[jl + 1:] == [row[jl]] * (len(ci2) - jl - 1)
    assert d["setup"]["rise"][2][0] == pytest.approx(0.2)
    km = max(k for k, s in enumerate(ci1) if s <= s_max)
    assert d["mpw"]["rise"][km + 1:] == [d["mpw"]["rise"][km]] * (len(ci1) - km - 1)
    assert d["clk_power"][1]["rise"][last + 1:] == [d["clk_power"][1]["rise"][last]] * (len(i1) - last - 1)
    assert d["clk_cap"]["rise_range"] == (pytest.approx(0.01), pytest.approx(0.01 + 6e-4))
    assert d["sims"]["setup"] == 12 * len(ci1) * len(ci2) * 2


@pytest.mark.parametrize("hole", [("clkq", (1, 3)), ("setup", (2, 0, "rise")), ("hold", (0, 0, "fall"))])
def test_reduce_refuses_a_hole_below_max_transition(hole):
    conv = conventions(TYP)
    dut = seqbench.DUT("x", "x.spice", "x", ("CLK", "D", "Q", "VDD", "VSS"), "CLK", "D", "Q", False)
    with pytest.raises(seq.CharError):
        seq.reduce(dut, TYP, conv, synthetic_results(conv, conv["index_1"][4], hole))


# ---------------------------------------------------------------- the Liberty text
def made_up(cell):
    """A data dict of the shape reduce() returns, every number distinct."""
    conv = conventions(TYP)
    ci1, ci2 = seqbench.constraint_index(TYP)
    d = desc(cell)
    n1, n2 = len(conv["index_1"]), len(conv["index_2"])
    seq = iter(range(1, 100000))

    def num():
        return round(0.001 * next(seq) + 0.0001, 6)
    tab = lambda r, c: [[num() for _ in range(c)] for _ in range(r)]  # noqa: E731
    data = {"cell": cell, "clock": d["clock"], "data": d["data"], "output": d["output"],
            "inverted": d["inverted"], "constraint_index": (ci1, ci2), "width": 10.08,
            "leakage": {(c, x, v): num() for c in (0, 1) for x in (0, 1) for v in (0, 1)},
            "max_transition": 0.6123,
            "tables": {k: tab(n1, n2) for k in ("cell_rise", "cell_fall", "rise_transition",
                                                "fall_transition", "rise_power", "fall_power")},
            "mpw": {"rise": [num() for _ in ci1], "fall": [num() for _ in ci1]},
            "clk_power": {v: {"rise": [num() for _ in range(n1)], "fall": [num() for _ in range(n1)]}
                          for v in (0, 1)},
            "setup": {"rise": tab(len(ci1), len(ci2)), "fall": tab(len(ci1), len(ci2))},
            "hold": {"rise": tab(len(ci1), len(ci2)), "fall": tab(len(ci1), len(ci2))}}
    data["cell_leakage"] = sum(data["leakage"].values()) / 8
    for pin in ("clk", "d"):
        r, f = num(), num()
        data[f"{pin}_cap"] = {"rise": r, "fall": f, "rise_range": (r / 2, r * 2),
                              "fall_range": (f / 2, f * 2), "capacitance": (r + f) / 2}
    return data, conv


def library_text(cell, data, conv, cell_lines=None):
    return "\n".join(["library (t) {"] + LW.templates(conv)
                     + (cell_lines or LW.liberty_cell(cell, data, conv)) + ["}", ""])


def problems(lib, data, conv):
    """Every entry of the agreed form missing from the parsed library, or not the dict's."""
    out = []

    def want(what, got, exp):
        if isinstance(exp, (list, tuple)):
            ok = got is not None and len(got) == len(exp) and all(
                _close(g, e) for g, e in zip(got, exp))
        else:
            ok = got is not None and _close(got, exp)
        if not ok:
            out.append(f"{what}: {got} want {exp}")

    def one(g, kind, name=None, **attrs):
        gs = [s for s in g.sub(kind, name) if all(s.attr(k) == v for k, v in attrs.items())]
        if len(gs) != 1:
            out.append(f"{g}: {len(gs)} {kind}({name or ''}) {attrs}")
            return None
        return gs[0]

    def tab(g, name, i1, i2, rows):
        t = one(g, name) if g else None
        if t is None:
            return
        a, b, r = L.table(t)
        want(f"{name} index_1", a, i1)
        if i2 is not None:
            want(f"{name} index_2", b, i2)
        want(f"{name} values", [x for row in r for x in row],
             [x for row in rows for x in row] if rows and isinstance(rows[0], list) else rows)
    ci1, ci2 = data["constraint_index"]
    tt = {g.args[0]: g for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template")}
    for name, idx in (("constraint_4x4", (ci1, ci2)), ("mpw_constraint_4x4", (ci1,)),
                      ("passive_power_7", (conv["index_1"],))):
        g = tt.get(name)
        if g is None:
            out.append(f"template {name} missing")
            continue
        for k, i in enumerate(idx, 1):
            want(f"{name} index_{k}", L.numbers(g.cplx(f"index_{k}")[0]), i)
    cell = one(lib, "cell", data["cell"])
    if cell is None:
        return out
    clk, dp, q, inv = data["clock"], data["data"], data["output"], data["inverted"]
    want("cell_leakage_power", float(cell.attr("cell_leakage_power")), data["cell_leakage"])
    lk = {g.attr("when"): float(g.attr("value")) for g in cell.sub("leakage_power")}
    for (c, x, v), p in data["leakage"].items():
        w = "&".join(("" if lv else "!") + n for n, lv in ((clk, c), (dp, x), (q, v ^ int(inv))))
        want(f"leakage {w}", lk.get(w), p)
    ff = one(cell, "ff")
    if ff is not None and (ff.args != ["IQ", "IQN"] or ff.attr("clocked_on") != clk
                           or ff.attr("next_state") != dp):
        out.append(f"ff {ff.args} {ff.attrs}")
    po = one(cell, "pin", q)
    if po is not None:
        if po.attr("function") != ("IQN" if inv else "IQ"):
            out.append(f"function {po.attr('function')}")
        tm = one(po, "timing", related_pin=clk, timing_type="rising_edge", timing_sense="non_unate")
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tab(tm, name, conv["index_1"], conv["index_2"], data["tables"][name])
        ip = one(po, "internal_power", related_pin=clk)
        for name in ("rise_power", "fall_power"):
            tab(ip, name, conv["index_1"], conv["index_2"], data["tables"][name])
    pc = one(cell, "pin", clk)
    if pc is not None:
        if pc.attr("clock") != "true":
            out.append("CLK not a clock")
        want("CLK max_transition", float(pc.attr("max_transition", "nan")), data["max_transition"])
        _caps(pc, data["clk_cap"], want)
        tm = one(pc, "timing", related_pin=clk, timing_type="min_pulse_width")
        for e in ("rise", "fall"):
            tab(tm, f"{e}_constraint", ci1, None, data["mpw"][e])
        for v in (0, 1):
            w = "&".join(("" if lv else "!") + n for n, lv in ((dp, v), (q, v ^ int(inv))))
            ip = one(pc, "internal_power", when=w)
            for e in ("rise", "fall"):
                tab(ip, f"{e}_power", conv["index_1"], None, data["clk_power"][v][e])
    pd = one(cell, "pin", dp)
    if pd is not None:
        _caps(pd, data["d_cap"], want)
        for kind, tt_ in (("setup", "setup_rising"), ("hold", "hold_rising")):
            tm = one(pd, "timing", related_pin=clk, timing_type=tt_)
            for e in ("rise", "fall"):
                tab(tm, f"{e}_constraint", ci1, ci2, data[kind][e])
    return out


def _caps(pin, c, want):
    want("capacitance", float(pin.attr("capacitance", "nan")), c["capacitance"])
    for e in ("rise", "fall"):
        want(f"{e}_capacitance", float(pin.attr(f"{e}_capacitance", "nan")), c[e])
        r = pin.cplx(f"{e}_capacitance_range")
        want(f"{e}_capacitance_range", [float(x) for x in r] if r else None, c[f"{e}_range"])


def _close(a, b):
    return abs(a - b) <= 1e-6 * max(1.0, abs(b))


@pytest.mark.parametrize("cell", CELLS)
def test_liberty_cell_parses_and_holds_everything(cell):
    data, conv = made_up(cell)
    lib = L.parse(library_text(cell, data, conv))
    assert problems(lib, data, conv) == []


def _drop_group(lines, start_text):
    """The lines without the group that opens on the first line containing start_text."""
    k = next(i for i, l in enumerate(lines) if start_text in l)
    # the group opened by the line before `related_pin` etc.: walk back to its opening line
    while not lines[k].rstrip().endswith("{"):
        k -= 1
    depth, j = 0, k
    while True:
        depth += lines[j].count("{") - lines[j].count("}")
        j += 1
        if depth == 0:
            return lines[:k] + lines[j:]


@pytest.mark.parametrize("damage", ["hold dropped", "setup rise and fall swapped",
                                    "value changed", "when renamed", "mpw dropped",
                                    "not a clock"])
def test_liberty_checker_bites(damage):
    cell = CELLS[0]
    data, conv = made_up(cell)
    lines = LW.liberty_cell(cell, data, conv)
    if damage == "hold dropped":
        lines = _drop_group(lines, "timing_type : hold_rising")
    elif damage == "mpw dropped":
        lines = _drop_group(lines, "timing_type : min_pulse_width")
    elif damage == "setup rise and fall swapped":
        k = next(i for i, l in enumerate(lines) if "setup_rising" in l)
        r = next(i for i in range(k, len(lines)) if "rise_constraint" in lines[i])
        f = next(i for i in range(k, len(lines)) if "fall_constraint" in lines[i])
        lines[r], lines[f] = lines[r].replace("rise_", "fall_"), lines[f].replace("fall_", "rise_")
    elif damage == "value changed":
        k = next(i for i, l in enumerate(lines) if "cell_fall" in l) + 4
        lines[k] = lines[k].replace('"', '"9', 1)
    elif damage == "when renamed":
        k = next(i for i, l in enumerate(lines) if "when :" in l)
        lines[k] = lines[k].replace(data["clock"], "CK", 1)
    elif damage == "not a clock":
        lines = [l for l in lines if "clock : true" not in l]
    lib = L.parse(library_text(cell, data, conv, lines))
    assert problems(lib, data, conv), damage


def test_templates_read_from_the_kit():
    conv = conventions(TYP)
    ci1, ci2 = seqbench.constraint_index(TYP)
    assert len(ci1) == len(ci2) == 4 and ci1[0] == conv["index_1"][0]
    assert seqbench.corner_of(conv) == TYP


# ---------------------------------------------------------------- one real short run
@pytest.mark.parametrize("cell", CELLS)
def test_real_run_agrees_with_clk_to_q(spice, cell):
    from onslew.sim.clkq import clk_to_q
    from onslew.library.netlist import pins
    conv = conventions(TYP)
    nl = spice[cell]
    dut = seqbench.dut_of(cell, nl)
    point = seqclkq.run_clkq(dut, TYP, conv, "test_seqchar", 0, seqbench.REF_LOAD_INDEX)
    assert point["kind"] == "clkq" and point["sims"] == 1
    p = point["value"]
    assert p["ok"], p
    load = conv["index_2"][seqbench.REF_LOAD_INDEX]
    d = desc(cell)
    cq = clk_to_q(nl, cell, pins(cell), TYP, d["clock"], d["data"], d["output"],
                  load_f=load * 1e-12, name=f"test_seqchar_{cell}", slew_ns=conv["index_1"][0])
    # The benches do not quite coincide: clk_to_q drives CLK and D with a linear ramp
    # (onslew.pdk.conventions.ramp_ns, 0-100 % in 31 ps at 0.0186 ns), seqchar with the driver waveform of
    # the same 20-80 % time, whose last 20 % take some 40 ps more; its D settles 0.5 ns
    # before the edge, ours D_SETUP. Measured at typ on both cells: ours 1.0 % (2.0-2.2 ps)
    # slower on the falling output, 0.5-0.6 % on the rising one.
    for e in ("rise", "fall"):
        assert p[f"cell_{e}"] == pytest.approx(cq[e], rel=0.02, abs=0.001), (e, p, cq)
    # transitions and energies are positive and of a sane size
    for e in ("rise", "fall"):
        assert 0 < p[f"{e}_transition"] < 1.0
        assert abs(p[f"dv_{e}"]) == pytest.approx(CORNERS[TYP]["vdd"], rel=seqbench.SETTLED_E)
        assert p[f"q_rails_{e}"] * CORNERS[TYP]["vdd"] > load * 1e-12 * CORNERS[TYP]["vdd"] ** 2 / 2

    # one setup bisection (D rising, the first D and CLK transitions): its reference run
    # agrees with the clk->out point above (same CLK transition and load; the constraint
    # runs start from a DC state, the table's from a transient: within 0.5 % here), its
    # answer passes, and the answer minus the resolution fails
    item = seqcons.run_constraint(dut, TYP, conv, "test_seqchar", "setup", 0, 0, "rise")
    v = item["value"]
    assert item["sims"] == seqbench.STEPS + 3          # verification, reference (high end), low end
    assert v["value"] is not None, v
    edge = seqbench.expected_edge(1, dut.inverted)
    assert v["ref"] == pytest.approx(p[f"cell_{edge}"], rel=0.005, abs=0.0005)
    lo, hi = v["bracket"]
    assert lo < v["nominal"] <= hi and v["resolution"] == pytest.approx((hi - lo) / 2 ** seqbench.STEPS)
    ci1, ci2 = seqbench.constraint_index(TYP)
    vdd = CORNERS[TYP]["vdd"]
    good, _, state = seqcons.verify_run(dut, TYP, conv, ci2[0], 1, f"test_seqchar_{cell}_verify")
    assert good
    for x, ok in ((v["nominal"], True), (v["nominal"] - v["resolution"], False)):
        w, (e, tc, a, b) = seqcons.constraint_run(dut, TYP, conv, "setup", ci1[0], ci2[0], "rise", x,
                                             v["ref"], state, f"test_seqchar_{cell}_check_{ok}", True)
        assert e == edge and seqjudge.judge(w.t, w.q, vdd, e, tc, v["ref"], a, b)[0] is ok, x

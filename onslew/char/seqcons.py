"""Register benches (onslew.char.seqbench states the definitions): setup and hold by
bisection after a verification run, and min_pulse_width.
"""
from onslew.char.seqbench import (a_end, after_frac, constraint_index, D_SETUP, expected_edge, ext,
    JUDGE_TSTEP_MAX, LATE, LO_GAP, LOW_MIN, mid_shift, record_state, simulate, STATE_LINE, STEPS,
    T_AFTER)
from onslew.char.seqjudge import (bisect, check_state, init_timeline, item_result, judge, ref_load,
    run_name, t_out)
from onslew.pdk.spec import CORNERS


# ---------------------------------------------------------------- setup and hold
T_DC = 0.05           # runs that start from a recorded state: no edge before this


def verify_run(dut, corner, conv, s_clk, v, name):
    """The register takes 1 - v at CLK transition s_clk (after an index_1[0] init edge stored
    v), then the clock falls: every node is recorded LOW_MIN after the fall, the clock low, D
    at 1 - v, stored 1 - v (the start of the setup and hold runs). Returns (passes, why,
    state)."""
    s0 = conv["index_1"][0]
    load = ref_load(conv)
    vdd = CORNERS[corner]["vdd"]
    b, a = ext(corner, "rise", s_clk)
    clk, t_clk, t_d, t_from = init_timeline(corner, conv, load)
    e1 = "rise" if v == 0 else "fall"
    b1, a1 = ext(corner, e1, s0)
    ta = max(t_clk, t_d + b1 + a1 + D_SETUP) + b
    done = ta + after_frac(corner, "rise", s_clk, 0.95) + t_out(load)
    bf0, af0 = ext(corner, "fall", s0)
    clk += [("rise", s_clk, ta), ("fall", s0, done + bf0)]
    stop = done + bf0 + af0 + LOW_MIN
    w = simulate(dut, corner, name, (0, clk), (v, [(e1, s0, t_d + b1)]), load, stop,
                 extra=[STATE_LINE])
    check_state(w, vdd, v, dut.inverted, ta - b, "before the verification capture")
    ok, _, why = judge(w.t, w.q, vdd, expected_edge(1 - v, dut.inverted),
                       ta + mid_shift(corner, "rise", s_clk), None, t_from, stop)
    state = record_state(w)
    return ok, f"{w.run_dir}: verification capture: {why}", state


def constraint_run(dut, corner, conv, kind, s_d, s_clk, d_edge, x, ref, state, name, keep):
    """One setup or hold run at offset x (setup: D's tn x ns before the capture's tn; hold:
    x ns after it), D edge d_edge of transition s_d, capture edge of transition s_clk,
    reference load. The run starts in DC from `state` (stored 1 - v, clock low; D at 1 - v
    for setup, at v for hold); the capture takes v (setup: the new value; hold: the old one).
    ref None: the reference run (the high end of the bracket). Returns (wave, (expected
    output edge, capture tn, window from, window to))."""
    load = ref_load(conv)
    v = (1 if d_edge == "rise" else 0) if kind == "setup" else (0 if d_edge == "rise" else 1)
    b, a = ext(corner, "rise", s_clk)
    bd, ad = ext(corner, d_edge, s_d)
    if kind == "setup":
        tc = max(T_DC + b, T_DC + bd + x)
        td, d0 = tc - x, 1 - v
    else:
        tc = max(T_DC + b, T_DC + bd - x)
        td, d0 = tc + x, v
    # after `quiet` the register has settled from its clock edge: D no longer matters
    quiet = tc + after_frac(corner, "rise", s_clk, 0.95) + t_out(load)
    stop = quiet if ref is None else tc + (1 + LATE) * ref + T_AFTER
    if kind == "hold":
        stop = max(stop, min(td + after_frac(corner, d_edge, s_d, 0.95) + T_AFTER, quiet))
    w = simulate(dut, corner, name, (0, [("rise", s_clk, tc)]), (d0, [(d_edge, s_d, td)]), load,
                 stop, keep=keep, state=state, tmax=JUDGE_TSTEP_MAX)
    check_state(w, CORNERS[corner]["vdd"], 1 - v, dut.inverted, T_DC, "at the start (the recorded state)")
    return w, (expected_edge(v, dut.inverted), tc + mid_shift(corner, "rise", s_clk), 0.0, stop)


def captured(kind, d_edge):
    """The value the tested capture takes: setup the new one, hold the old one."""
    return (1 if d_edge == "rise" else 0) if kind == "setup" else (0 if d_edge == "rise" else 1)


def d_edge_of(kind, v):
    """The D edge (the constraint's rise/fall) whose tested capture takes v."""
    return ("rise" if v == 1 else "fall") if kind == "setup" else ("fall" if v == 1 else "rise")


def _bisect_constraint(dut, corner, conv, tag, kind, i, j, d_edge, state):
    """The bisection of one setup or hold point from the recorded state: the reference run
    (the bracket's high end), the low end and STEPS halvings. Returns an item (sims: its
    runs)."""
    ci1, ci2 = constraint_index(corner)
    s_d, s_clk = ci1[i], ci2[j]
    vdd = CORNERS[corner]["vdd"]
    bc, ac = ext(corner, "rise", s_clk)
    bd, ad = ext(corner, d_edge, s_d)
    if kind == "setup":
        lo, hi = -(bd + ac + LO_GAP), ad + bc + D_SETUP
    else:
        lo, hi = -(ad + bc + D_SETUP), ac + t_out(ref_load(conv)) + bd
    key = (i, j, d_edge)
    n = {"k": 1}
    w, (edge, tc, a, b) = constraint_run(dut, corner, conv, kind, s_d, s_clk, d_edge, hi, None,
                                          state, run_name(tag, corner, kind, i, j, d_edge, "hi"), True)
    ok, ref, why = judge(w.t, w.q, vdd, edge, tc, None, a, b)
    if not ok:
        return item_result(kind, key, {"value": None, "why": f"{w.run_dir}: reference: {why}"}, n["k"])

    def passes(x):
        n["k"] += 1
        step = "lo" if x == lo else n["k"]
        w, (edge, tc, a, b) = constraint_run(dut, corner, conv, kind, s_d, s_clk, d_edge, x, ref,
                                              state, run_name(tag, corner, kind, i, j, d_edge, step),
                                              x == lo)
        return judge(w.t, w.q, vdd, edge, tc, ref, a, b)[0]
    x, res = bisect(passes, lo, hi, STEPS, hi_known=True,
                    what=f"{dut.name} {corner} {kind} {d_edge} D {s_d} CLK {s_clk}")
    # the offset between the waveforms' 50 % crossings (x is between nominal tn)
    shift = mid_shift(corner, "rise", s_clk) - mid_shift(corner, d_edge, s_d)
    value = x + shift if kind == "setup" else x - shift
    return item_result(kind, key, {"value": value, "nominal": x, "ref": ref, "resolution": res,
                             "bracket": (lo, hi)}, n["k"])


def run_constraint(dut, corner, conv, tag, kind, i, j, d_edge):
    """Setup or hold (kind) for D transition CONSTRAINT index_1[i], CLK transition index_2[j],
    D edge d_edge (rise_constraint: 'rise'): the verification run (the register takes both
    values at this clock transition; its state is recorded), then the bisection. If the
    verification fails, the point is not characterised. One item (sims include the
    verification)."""
    ci2 = constraint_index(corner)[1]
    key = (i, j, d_edge)
    ok, why, state = verify_run(dut, corner, conv, ci2[j], captured(kind, d_edge),
                                 run_name(tag, corner, kind, i, j, d_edge, "verify"))
    if not ok:
        return item_result(kind, key, {"value": None, "why": why}, 1)
    r = _bisect_constraint(dut, corner, conv, tag, kind, i, j, d_edge, state)
    r["sims"] += 1
    return r


def run_constraints(dut, corner, conv, tag, j, v):
    """Every setup and hold point at CLK transition CONSTRAINT index_2[j] whose tested
    capture takes v (setup: D makes d_edge_of('setup', v) before the edge; hold: D leaves v
    after it), at each D transition index_1[i]: one verification run for all, then the
    bisections (2 x len(index_1)). Returns [verify item, setup and hold items]."""
    ci1, ci2 = constraint_index(corner)
    ok, why, state = verify_run(dut, corner, conv, ci2[j], v, run_name(tag, corner, "verify", j, v))
    out = [item_result("verify", (j, v), {"ok": ok, "why": why}, 1)]
    for i in range(len(ci1)):
        for kind in ("setup", "hold"):
            e = d_edge_of(kind, v)
            if not ok:
                out.append(item_result(kind, (i, j, e), {"value": None, "why": why}, 0))
            else:
                out.append(_bisect_constraint(dut, corner, conv, tag, kind, i, j, e, state))
    return out


# ---------------------------------------------------------------- min_pulse_width
def _mpw_run(dut, corner, conv, s, high, width, name, keep, refs=None):
    """Two captures (a 1, then a 0) by clock pulses of `width` (tn to tn, both edges of
    transition s): high pulses (rise then fall) or low pulses (fall then rise, the clock high
    before). Each capture's window lasts t_out after the clock edges (a_end), or with refs
    (the reference delays of the two captures) (1 + LATE) x ref + T_AFTER. Returns (wave,
    [(value, tn of the capture, window from, window to)]); raises unless the output holds
    the stored 0 before the first pulse."""
    s0 = conv["index_1"][0]
    load = ref_load(conv)
    br, bf = ext(corner, "rise", s)[0], ext(corner, "fall", s)[0]
    ar, af = a_end(corner, "rise", s), a_end(corner, "fall", s)
    bd0, ad0 = ext(corner, "rise", s0)
    bf0, af0 = ext(corner, "fall", s0)
    clk, t_clk, t_d, t_from = init_timeline(corner, conv, load, stay_high=not high)
    td1 = t_d + bd0
    d_end = td1 + ad0

    def done(tc, k, clock_end):
        if refs is None:
            return tc + clock_end + t_out(load)
        return tc + max(clock_end, (1 + LATE) * refs[k] + T_AFTER)
    if high:
        tc1 = max(t_clk, d_end + D_SETUP) + br
        done1 = done(tc1, 0, max(ar, width + af))
        td2 = done1 + bd0
        tc2 = max(tc1 + width + af + LOW_MIN, td2 + af0 + D_SETUP) + br
        stop = done(tc2, 1, max(ar, width + af))
        clk += [("rise", s, tc1), ("fall", s, tc1 + width), ("rise", s, tc2), ("fall", s, tc2 + width)]
        m = mid_shift(corner, "rise", s)
        caps = [(1, tc1 + m, t_from, done1), (0, tc2 + m, done1, stop)]
        first = tc1 - br
    else:
        tf1 = max(t_from, d_end + D_SETUP) + bf
        tc1 = tf1 + width
        done1 = done(tc1, 0, ar)
        td2 = done1 + bd0
        tf2 = td2 + af0 + D_SETUP + bf
        tc2 = tf2 + width
        stop = done(tc2, 1, ar)
        clk += [("fall", s, tf1), ("rise", s, tc1), ("fall", s, tf2), ("rise", s, tc2)]
        m = mid_shift(corner, "rise", s)
        caps = [(1, tc1 + m, t_from, done1), (0, tc2 + m, done1, stop)]
        first = tf1 - bf
    d = [("rise", s0, td1), ("fall", s0, td2)]
    w = simulate(dut, corner, name, (0, clk), (0, d), load, stop, keep=keep,
                 check=(done1, expected_edge(1, dut.inverted)), tmax=JUDGE_TSTEP_MAX)
    check_state(w, CORNERS[corner]["vdd"], 0, dut.inverted, first, "before the first pulse")
    return w, caps


def run_mpw(dut, corner, conv, tag, k, high):
    """min_pulse_width high (high True, rise_constraint) or low at CLK transition
    CONSTRAINT index_1[k]."""
    ci1, _ = constraint_index(corner)
    s = ci1[k]
    vdd = CORNERS[corner]["vdd"]
    br, bf = ext(corner, "rise", s)[0], ext(corner, "fall", s)[0]
    ar, af = a_end(corner, "rise", s), a_end(corner, "fall", s)
    lo, hi = 0.0, (ar + bf + t_out(ref_load(conv)) if high else af + br + LOW_MIN)
    which = "high" if high else "low"
    key = (k, which)
    # first a short run: does the register take a 1 (its first capture below) at all here?
    ok, why, _ = verify_run(dut, corner, conv, s, 0, run_name(tag, corner, "mpw", which, k, "verify"))
    if not ok:
        return item_result("mpw", key, {"value": None, "why": why}, 1)
    n = {"k": 2}
    w, caps = _mpw_run(dut, corner, conv, s, high, hi, run_name(tag, corner, "mpw", which, k, "hi"), True)
    refs = []
    for value, tc, a, b in caps:
        ok, delay, why = judge(w.t, w.q, vdd, expected_edge(value, dut.inverted), tc, None, a, b)
        if not ok:
            return item_result("mpw", key, {"value": None, "why": f"{w.run_dir}: reference: {why}"}, n["k"])
        refs.append(delay)

    def passes(x):
        n["k"] += 1
        step = "lo" if x == lo else n["k"]
        w, caps = _mpw_run(dut, corner, conv, s, high, x, run_name(tag, corner, "mpw", which, k, step),
                           x == lo, refs)
        return all(judge(w.t, w.q, vdd, expected_edge(value, dut.inverted), tc, r, a, b)[0]
                   for (value, tc, a, b), r in zip(caps, refs))
    x, res = bisect(passes, lo, hi, STEPS, hi_known=True,
                    what=f"{dut.name} {corner} min_pulse_width {which} CLK {s}")
    # the width between the waveforms' 50 % crossings (x is between nominal tn)
    shift = mid_shift(corner, "fall", s) - mid_shift(corner, "rise", s)
    value = x + shift if high else x - shift
    return item_result("mpw", key, {"value": value, "nominal": x, "ref": refs, "resolution": res,
                              "bracket": (lo, hi)}, n["k"])

"""Register benches (onslew.char.seqbench states the definitions): clk->out table points and
the CLK pin's max_transition, the passive clock energy and the pin capacitances, leakage
per state.
"""
import math
import re
from pathlib import Path

from onslew.char.seqbench import (a_end, after_frac, D_SETUP, expected_edge, ext, GAP,
    JUDGE_SETTLED, JUDGE_TSTEP_MAX, LEAK_SETTLE, LOW_MIN, mid_shift, MT_STEPS, RUN_KIND, SETTLED_E,
    simulate, STATE_TOL, T_INIT, T_QUIET)
from onslew.char.seqjudge import (bisect, BracketError, check_state, edge_times, init_timeline,
    item_result, judge, ref_load, run_name, t_out)
from onslew.pdk.spec import CORNERS
from onslew.sim.clkq import register_nodes
from onslew.sim.spice import header, ngspice, OPTIONS, TSTEP_MAX
from onslew.sim.waves import crossings
from onslew.tools.runs import run_dir, ToolError


# ---------------------------------------------------------------- clk->out and max_transition
def _two_captures(dut, corner, conv, s, load, name, currents, full=True, tmax=TSTEP_MAX):
    """init stores 0; capture 1 (CLK rise s), CLK falls (index_1[0]); capture 0 (CLK rise s).
    A capture's window lasts until its clock edge has ended (full: a_end, else 95 % of its
    swing), and at least t_out(load). Returns (wave, [(value, tn, window start, window end)],
    end of the init)."""
    s0 = conv["index_1"][0]
    clk, t_clk, t_d, t_from = init_timeline(corner, conv, load)
    b = ext(corner, "rise", s)[0]
    a = a_end(corner, "rise", s) if full else after_frac(corner, "rise", s, 0.95)
    bd0, ad0 = ext(corner, "rise", s0)
    bf0, af0 = ext(corner, "fall", s0)
    td1 = t_d + bd0                                   # D rises
    tc1 = max(t_clk, td1 + ad0 + D_SETUP) + b
    we1 = tc1 + max(a, t_out(load))                   # output window ends, CLK falls
    tf1 = we1 + bf0
    td2 = tf1 + af0 + GAP + bf0                       # D falls (clock low)
    tc2 = max(tf1 + af0 + LOW_MIN, td2 + af0 + D_SETUP) + b
    stop = tc2 + max(a, t_out(load))
    clk += [("rise", s, tc1), ("fall", s0, tf1), ("rise", s, tc2)]
    d = [("rise", s0, td1), ("fall", s0, td2)]
    w = simulate(dut, corner, name, (0, clk), (0, d), load, stop, currents=currents,
                 check=(we1, expected_edge(1, dut.inverted)), tmax=tmax)
    m = mid_shift(corner, "rise", s)
    caps = [(1, tc1 + m, tc1 - b, we1), (0, tc2 + m, tc2 - b, stop)]
    return w, caps, t_from


def run_clkq(dut, corner, conv, tag, i, j):
    """One point of the 7x7: CLK transition index_1[i], load index_2[j]."""
    s, load = conv["index_1"][i], conv["index_2"][j]
    vdd = CORNERS[corner]["vdd"]
    w, caps, t_from = _two_captures(dut, corner, conv, s, load, run_name(tag, corner, "clkq", i, j),
                                    currents=True)
    check_state(w, vdd, 0, dut.inverted, caps[0][2], "before the first capture", STATE_TOL)
    r = {"ok": True}
    prev = t_from
    for value, tc, ws, we in caps:
        edge = expected_edge(value, dut.inverted)
        ok, _, why = judge(w.t, w.q, vdd, edge, tc, None, prev, we)
        prev = we
        if not ok:
            return item_result("clkq", (i, j), {"ok": False, "why": f"{w.run_dir}: {why}"})
        end = w.at("q", we)
        if abs(end - (vdd if edge == "rise" else 0.0)) > SETTLED_E * vdd:
            raise ToolError(f"{w.run_dir}: output at {end:.4f} V at the end of its window "
                            f"({we:.3f} ns): not settled; raise T_OUT_PER_PF")
        delay, tran = edge_times(w.t, w.q, vdd, conv, edge, tc, ws, we)
        r[f"cell_{edge}"] = delay
        r[f"{edge}_transition"] = tran
        r[f"q_rails_{edge}"], r[f"dv_{edge}"] = _rails(w, ws, we, load)
        r[f"res_{edge}"] = residual(w, ws, we, edge, vdd)
        r[f"w_{edge}"] = (we - ws) * 1e-9
        r.setdefault("clk_cap_rise", []).append(_pin_cap(w, "iclk", ws, tc, vdd))
    return item_result("clkq", (i, j), r)


def run_clkq_row(dut, corner, conv, tag, i):
    """Every point of the 7x7 at CLK transition index_1[i] (run_clkq for each load): one work
    item (fewer, longer items for the pool)."""
    return [run_clkq(dut, corner, conv, tag, i, j) for j in range(len(conv["index_2"]))]


def residual(w, a, b, edge, vdd):
    """V the output still moved away from this edge's direction in [a, b] (the end of the
    previous edge, not yet settled at a), up to the rail: min(max(v), VDD) - v(a) before a
    falling edge, v(a) - max(min(v), 0) before a rising one. Its load charge came from the
    previous edge's supply (a coupling bump beyond the rail returns within the window)."""
    v0 = w.at("q", a)
    seg = [v for t, v in zip(w.t, w.q) if a <= t <= b] + [v0]
    if edge == "fall":
        return max(0.0, min(max(seg), vdd) - v0)
    return max(0.0, v0 - max(min(seg), 0.0))


def _rails(w, a, b, load_pf):
    """(mean of VDD and VSS charge (C), output swing (V)) over [a, b]: VSS is ground, its
    charge is what entered through VDD, CLK and D minus what the load kept."""
    q_vdd = w.charge("ivdd", a, b)
    q_in = w.charge("iclk", a, b) + w.charge("id", a, b)
    dv = w.at("q", b) - w.at("q", a)
    q_vss = q_vdd + q_in - load_pf * 1e-12 * dv
    return (q_vdd + q_vss) / 2, dv


def _pin_cap(w, src, start, tn, vdd):
    """pF: charge drawn through the pin from the edge's start to its tn, / (0.5 VDD)."""
    return abs(w.charge(src, start, tn)) / (0.5 * vdd) * 1e12


def _captures_both(dut, corner, conv, tag, s, step):
    """True when the register takes a 1 and then a 0 at CLK transition s (reference load)."""
    vdd = CORNERS[corner]["vdd"]
    w, caps, t_from = _two_captures(dut, corner, conv, s, ref_load(conv),
                                    run_name(tag, corner, "maxtran", step), currents=False, full=False,
                                    tmax=JUDGE_TSTEP_MAX)
    check_state(w, vdd, 0, dut.inverted, caps[0][2], "before the first capture")
    prev = t_from
    for value, tc, ws, we in caps:
        ok, _, _ = judge(w.t, w.q, vdd, expected_edge(value, dut.inverted), tc, None, prev, we)
        prev = we
        if not ok:
            return False
    return True


def run_maxtran(dut, corner, conv, tag):
    """The largest CLK transition at which the register takes both values (see module doc)."""
    i1 = conv["index_1"]
    n = {"k": 0}

    def works(s):
        n["k"] += 1
        return _captures_both(dut, corner, conv, tag, s, n["k"])
    if works(i1[-1]):
        return item_result("maxtran", (), {"max_transition": i1[-1], "resolution": 0.0}, n["k"])
    if not works(i1[0]):
        raise BracketError(f"{dut.name} {corner}: the register does not take both values even "
                           f"at CLK transition {i1[0]} ns")
    x, res = bisect(lambda x: works(math.exp(-x)), -math.log(i1[-1]), -math.log(i1[0]),
                    MT_STEPS, hi_known=True, lo_known=False, what=f"{dut.name} {corner} max_transition")
    s = math.exp(-x)
    return item_result("maxtran", (), {"max_transition": s, "resolution": s * (math.exp(res) - 1)}, n["k"])


# ---------------------------------------------------------------- passive clock, pin caps
def run_passive(dut, corner, conv, tag, k):
    """Clock edges with the output quiet and D edges with the clock low, all of transition
    index_1[k]: init stores 0; CLK rise, CLK fall (stored 0, D 0); D rises; an index_1[0]
    pulse stores 1; CLK rise, CLK fall (stored 1, D 1); D falls."""
    s = conv["index_1"][k]
    s0 = conv["index_1"][0]
    vdd = CORNERS[corner]["vdd"]
    load = ref_load(conv)
    clk, t_clk, t_d, t_from = init_timeline(corner, conv, load)
    ev = []          # (signal, edge, slew, tn, start, measured)
    t = max(t_clk, t_d)

    def put(sig, edge, slew, quiet=T_QUIET, measured=True):
        """An edge starting at t; the next starts `quiet` after it has ended (a_end)."""
        nonlocal t
        b, a = ext(corner, edge, slew)[0], a_end(corner, edge, slew)
        ev.append((sig, edge, slew, t + b, t, measured))
        t += b + a + quiet
    put("clk", "rise", s)
    put("clk", "fall", s)
    put("d", "rise", s, quiet=LOW_MIN)
    put("clk", "rise", s0, quiet=t_out(load), measured=False)     # stores 1
    put("clk", "fall", s0, quiet=LOW_MIN, measured=False)
    put("clk", "rise", s)
    put("clk", "fall", s)
    put("d", "fall", s)
    stop = t
    clk += [(e, sl, tn) for sig, e, sl, tn, _, _ in ev if sig == "clk"]
    d = [(e, sl, tn) for sig, e, sl, tn, _, _ in ev if sig == "d"]
    w = simulate(dut, corner, run_name(tag, corner, "passive", k), (0, clk), (0, d), load, stop,
                 currents=True)
    check_state(w, vdd, 0, dut.inverted, ev[0][4], "before the passive edges")
    starts = [x[4] for x in ev] + [stop]
    r = {"clk_cap_rise": [], "clk_cap_fall": [], "d_cap_rise": [], "d_cap_fall": [],
         "energy": {0: {}, 1: {}}, "w": {0: {}, 1: {}}}
    stored = 0
    for n, (sig, e, sl, tn, st, measured) in enumerate(ev):
        end = starts[n + 1]
        if not measured:
            stored = 1
            continue
        r[f"{sig}_cap_{e}"].append(_pin_cap(w, "iclk" if sig == "clk" else "id", st,
                                            tn + mid_shift(corner, e, sl), vdd))
        if sig != "clk":
            continue
        xs = [x for x in crossings(w.t, w.q, vdd / 2) if st < x[0] <= end]
        if xs:
            r["energy"][stored][e] = None          # the output switched: not passive
            continue
        q_rails, _ = _rails(w, st, end, load)
        r["energy"][stored][e] = q_rails * vdd
        r["w"][stored][e] = (end - st) * 1e-9
    return item_result("passive", (k,), r)


# ---------------------------------------------------------------- leakage
def run_leak(dut, corner, conv, tag, v):
    """Leakage power (pW) of the four states with stored value v: {(clk, d, v): pW}.

    A transient sets the states one after the other (init stores v with D = v, clock high;
    D flips; the clock falls; D flips back), LEAK_SETTLE after each edge it records every
    node of the circuit. Currents in a transient are no measure of leakage (floating nodes
    drift for microseconds, and ngspice's node tolerance alone is worth nA of displacement
    current), so each state is then solved in DC: one `op` on four copies of the DUT, each
    held by its own sources in one state, every node `.nodeset` to its transient value
    (which picks the latch's state). Power = -sum over the copy's sources of V x I."""
    s0 = conv["index_1"][0]
    vdd = CORNERS[corner]["vdd"]
    b0, a0 = ext(corner, "rise", s0)
    t1 = T_INIT + a0 + LEAK_SETTLE                    # state (1, v, v)
    td = t1 + b0
    t2 = td + a0 + LEAK_SETTLE                        # (1, !v, v)
    tf = t2 + b0
    t3 = tf + a0 + LEAK_SETTLE                        # (0, !v, v)
    td2 = t3 + b0
    t4 = td2 + a0 + LEAK_SETTLE                       # (0, v, v)
    de = [("fall" if v else "rise", s0, td), ("rise" if v else "fall", s0, td2)]
    name = run_name(tag, corner, "leak", v)
    w = simulate(dut, corner, name, (0, [("rise", s0, T_INIT), ("fall", s0, tf)]), (v, de),
                 ref_load(conv), t4 + GAP, extra=["wrdata nodes.txt all"])
    states = ((t1, (1, v)), (t2, (1, 1 - v)), (t3, (0, 1 - v)), (t4, (0, v)))
    for at, (c, x) in states:
        check_state(w, vdd, v, dut.inverted, at, f"leakage state CLK={c} D={x}")
    names, rows = _read_all(w.run_dir / "nodes.txt")
    (w.run_dir / "nodes.txt").unlink()
    times = [r[0] * 1e9 for r in rows]
    net = register_nodes(dut.pins, dut.clock, dut.data, dut.output, "vdd", dut.ties,
                         where=f"{dut.netlist}: .subckt {dut.subckt}")
    lines = [f"* seqchar {dut.name} {corner} leakage, stored {v}: DC of four states",
             header(corner).rstrip(), OPTIONS + (f" {dut.options}" if dut.options else ""),
             f".include {Path(dut.netlist).resolve()}"]
    for k, (at, (c, x)) in enumerate(states):
        ren = {"vdd": f"vdd{k}", "clk": f"clk{k}", "d": f"d{k}", "q": f"q{k}"}
        conn = [ren.get(net[p], net[p] if net[p] == "0" else f"{net[p]}{k}") for p in dut.pins]
        lines += [f"Vvdd{k} vdd{k} 0 {vdd}", f"Vclk{k} clk{k} 0 {c * vdd}",
                  f"Vd{k} d{k} 0 {x * vdd}", f"Xs{k} {' '.join(conn)} {dut.subckt}"]
        i = max(j for j, t in enumerate(times) if t <= at)
        for n, val in zip(names, rows[i]):
            if n.startswith("xdut."):
                lines.append(f".nodeset v(xs{k}.{n[5:]})={val:.6g}")
            elif n == "q":
                lines.append(f".nodeset v(q{k})={val:.6g}")
    lines += [".control", "op"]
    for k in range(len(states)):
        lines.append(f"print v(q{k}) i(vvdd{k}) i(vclk{k}) i(vd{k})")
    lines += [".endc", ".end", ""]
    rd = run_dir(RUN_KIND, name + "_op")
    log = ngspice("\n".join(lines), rd, "op")
    out = {}
    for k, (at, (c, x)) in enumerate(states):
        got = {g: _print_value(log, f"{g}") for g in (f"v(q{k})", f"i(vvdd{k})", f"i(vclk{k})", f"i(vd{k})")}
        want = vdd if (bool(v) != bool(dut.inverted)) else 0.0
        if abs(got[f"v(q{k})"] - want) > JUDGE_SETTLED * vdd:
            raise ToolError(f"{rd}: the DC solution of state CLK={c} D={x} stored {v} has the "
                            f"output at {got[f'v(q{k})']:.3f} V, want {want:.3f} V")
        p = -(got[f"i(vvdd{k})"] * vdd + got[f"i(vclk{k})"] * c * vdd + got[f"i(vd{k})"] * x * vdd)
        out[(c, x, v)] = p * 1e12                   # pW
    return item_result("leak", (v,), out, 2)


def _read_all(path):
    """(names, rows of floats) of an ngspice `wrdata ... all` file (wr_singlescale,
    wr_vecnames)."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [[float(x) for x in l.split()] for l in lines[1:] if l.strip()]
    if any(len(r) != len(names) for r in rows):
        raise ToolError(f"{path}: rows and names differ in length")
    return names, rows


def _print_value(log, name):
    m = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
    if not m:
        raise ToolError(f"{name} missing from the ngspice output")
    return float(m.group(1))

"""A register bench's capture judged (on time, settled, no extra output crossing), the
bisection with a fixed number of halvings, and the benches' timelines (onslew.char.seqbench
states the definitions).
"""
from onslew.char.seqbench import (D_FREE, ext, INIT_HIGH, INIT_PER_PF, JUDGE_SETTLED, LATE,
    LOW_MIN, REF_LOAD_INDEX, T_INIT, T_OUT, T_OUT_PER_PF)
from onslew.sim.waves import crossings, value_at
from onslew.tools.runs import ToolError


# ---------------------------------------------------------------- judging a capture
def judge(t, q, vdd, edge, t_clk, ref, t_from, t_to, late=LATE, settled=JUDGE_SETTLED):
    """(ok, delay or None, why) of one capture: the output (t ns, q V) must cross 50 % exactly
    once in (t_from, t_to], in direction `edge`, at most (1 + late) x ref after t_clk (ref
    None: no lateness limit), and be within `settled` x VDD of its rail at t_to."""
    xs = [(tc, e) for tc, e in crossings(t, q, vdd / 2) if t_from < tc <= t_to]
    if not xs:
        return False, None, "no output edge"
    if len(xs) > 1:
        return False, None, f"{len(xs)} output crossings of 50 % (" + \
            ", ".join(f"{e} {tc:.4f}" for tc, e in xs) + ")"
    tc, e = xs[0]
    if e != edge:
        return False, None, f"output {e}s, want {edge}"
    delay = tc - t_clk
    end = value_at(t, q, t_to)
    rail = vdd if edge == "rise" else 0.0
    if abs(end - rail) > settled * vdd:
        return False, delay, f"output at {end:.3f} V at the end, not at its rail"
    if ref is not None and delay > (1 + late) * ref * (1 + 1e-9):
        return False, delay, f"late: {delay:.5f} ns against {(1 + late) * ref:.5f} ns"
    return True, delay, "ok"


def edge_times(t, q, vdd, conv, edge, t_clk, t_from, t_to):
    """(delay, transition) of the output's `edge` in (t_from, t_to] (the last crossing of
    each threshold there), delay from t_clk; thresholds from conv."""
    ot = vdd * conv[f"output_threshold_pct_{edge}"] / 100.0
    lo = vdd * conv[f"slew_lower_threshold_pct_{edge}"] / 100.0
    hi = vdd * conv[f"slew_upper_threshold_pct_{edge}"] / 100.0
    a, b = (lo, hi) if edge == "rise" else (hi, lo)

    def first(level):
        xs = [tc for tc, e in crossings(t, q, level) if e == edge and t_from < tc <= t_to]
        if not xs:
            raise ToolError(f"no {edge} crossing of {level:.3f} V in {t_from:.4f}..{t_to:.4f} ns")
        return xs[-1]
    return first(ot) - t_clk, (first(b) - first(a)) / conv["slew_derate_from_library"]


def check_state(w, vdd, value, inverted, at, what, tol=JUDGE_SETTLED):
    """Raise unless the output holds the level of stored `value` at `at`, within tol x VDD
    (a bench error)."""
    q = w.at("q", at)
    want = vdd if (bool(value) != bool(inverted)) else 0.0
    if abs(q - want) > tol * vdd:
        raise ToolError(f"{w.run_dir}: {what}: output at {q:.3f} V at {at:.4f} ns, want "
                        f"{want:.3f} V (stored {value}); the init edge did not set the state")


# ---------------------------------------------------------------- bisection
class BracketError(RuntimeError):
    """A bisection whose bracket does not hold (lo passes or hi fails)."""


def bisect(passes, lo, hi, steps, hi_known=None, lo_known=None, what="bisection"):
    """The smallest passing x in [lo, hi] after `steps` halvings, for passes(x) False at lo
    and True at hi (checked first: hi, then lo; hi_known / lo_known give a result already
    simulated). Returns (x, resolution): x passes, and the limit lies within resolution
    below it."""
    ok_hi = passes(hi) if hi_known is None else hi_known
    if not ok_hi:
        raise BracketError(f"{what}: the high end {hi:.6g} of the bracket fails")
    if (passes(lo) if lo_known is None else lo_known):
        raise BracketError(f"{what}: the low end {lo:.6g} of the bracket passes")
    a, b = lo, hi
    for _ in range(steps):
        m = (a + b) / 2
        if passes(m):
            b = m
        else:
            a = m
    return b, (hi - lo) / 2 ** steps


# ---------------------------------------------------------------- timelines
def init_timeline(corner, conv, load, stay_high=False):
    """Init clock edges (index_1[0]) and (earliest start of the next clock rise, earliest start
    of a D edge, end of the init: output crossings count from there). The clock stays high
    INIT_HIGH + INIT_PER_PF x load: a pulsed register may lose a value whose output has not
    crossed 50 % when the clock falls (its latch is held by the output)."""
    s0 = conv["index_1"][0]
    edges = [("rise", s0, T_INIT)]
    high = INIT_HIGH + INIT_PER_PF * load
    if stay_high:
        return edges, None, T_INIT + D_FREE, T_INIT + high
    tf = T_INIT + high
    edges.append(("fall", s0, tf))
    fall_end = tf + ext(corner, "fall", s0)[1]
    return edges, fall_end + LOW_MIN, T_INIT + D_FREE, fall_end


def t_out(load_pf):
    return T_OUT + T_OUT_PER_PF * load_pf


def run_name(tag, corner, *parts):
    return "_".join([tag, corner] + [str(p) for p in parts])


def ref_load(conv):
    return conv["index_2"][REF_LOAD_INDEX]


# ---------------------------------------------------------------- items
def item_result(kind, key, value, sims=1):
    return {"kind": kind, "key": key, "value": value, "sims": sims}

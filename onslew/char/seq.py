"""A register's characterisation as work items and their reduction (definitions:
onslew.char.seqbench):

    jobs(dut, corner, conv, tag)        -> [(function, args)]: picklable work items, run each
                                           as function(*args); a process pool may run every
                                           item of every cell and corner at once
    reduce(dut, corner, conv, results)  -> the cell's data dict for that corner (results: the
                                           items' return values, in any order; an item
                                           returns one result or a list: flat())
"""
from onslew.char.seqbench import constraint_index, KINDS, REF_LOAD_INDEX
from onslew.char.seqclkq import run_clkq_row, run_leak, run_maxtran, run_passive
from onslew.char.seqcons import run_constraints, run_mpw
from onslew.pdk.spec import CORNERS


def flat(results):
    """Item results (an item returns one result or a list of them) as one list."""
    out = []
    for r in results:
        out += r if isinstance(r, list) else [r]
    return out


def jobs(dut, corner, conv, tag=None, kinds=KINDS):
    """Work items [(function, args)] of one DUT at one corner (every table point, bisection,
    state); run each with function(*args). tag: the run folders' prefix (default the DUT's
    name)."""
    tag = tag or dut.name
    ci1, ci2 = constraint_index(corner)
    base = (dut, corner, conv, tag)
    out = []
    if "maxtran" in kinds:
        out.append((run_maxtran, base))
    if "constraints" in kinds:
        out += [(run_constraints, base + (j, v)) for j in range(len(ci2)) for v in (1, 0)]
    if "mpw" in kinds:
        out += [(run_mpw, base + (k, h)) for k in range(len(ci1)) for h in (True, False)]
    if "passive" in kinds:
        out += [(run_passive, base + (k,)) for k in range(len(conv["index_1"]))]
    if "clkq" in kinds:
        out += [(run_clkq_row, base + (i,)) for i in range(len(conv["index_1"]))]
    if "leak" in kinds:
        out += [(run_leak, base + (v,)) for v in (0, 1)]
    return out


# ---------------------------------------------------------------- reduce
class CharError(RuntimeError):
    """A point at or below the clock's max_transition that could not be characterised."""


def fill_rows(rows, idx, s_max, what):
    """Rows by clock transition idx: those above s_max repeat the last one at or below it;
    one at or below it that is None is an error."""
    keep = [k for k, s in enumerate(idx) if s <= s_max * (1 + 1e-9)]
    if not keep:
        raise CharError(f"{what}: no table transition at or below max_transition {s_max}")
    last = keep[-1]
    for k in keep:
        if rows[k] is None or (isinstance(rows[k], list) and any(x is None for x in rows[k])):
            raise CharError(f"{what}: not characterised at CLK transition {idx[k]} ns, at or "
                            f"below max_transition {s_max:.4g} ns")
    return [rows[k] if k <= last else rows[last] for k in range(len(idx))], idx[last]


def reduce(dut, corner, conv, results):
    """The data dict of one DUT at one corner from its items' results (module doc)."""
    vdd = CORNERS[corner]["vdd"]
    ci1, ci2 = constraint_index(corner)
    i1, i2 = conv["index_1"], conv["index_2"]
    by = {}
    sims = {}
    for r in flat(results):
        by.setdefault(r["kind"], {})[r["key"]] = r["value"]
        sims[r["kind"]] = sims.get(r["kind"], 0) + r["sims"]
    d = {"cell": dut.name, "clock": dut.clock, "data": dut.data, "output": dut.output,
         "inverted": dut.inverted, "corner": corner, "sims": sims,
         "constraint_index": (ci1, ci2)}
    # leakage
    leak = {}
    for v in (0, 1):
        leak.update(by["leak"][(v,)])
    d["leakage"] = leak
    d["cell_leakage"] = sum(leak.values()) / len(leak)
    p_leak = d["cell_leakage"] * 1e-12
    # max_transition
    mt = by["maxtran"][()]
    d["max_transition"] = mt["max_transition"]
    d["max_transition_resolution"] = mt["resolution"]
    s_max = mt["max_transition"]
    # clk->out 7x7
    pts = by["clkq"]
    rows = []
    for i in range(len(i1)):
        row = [pts[i, j] for j in range(len(i2))]
        rows.append(None if any(not p["ok"] for p in row) else row)
    rows, d["last_clk_transition"] = fill_rows(rows, i1, s_max, f"{dut.name} {corner} clk->out")
    tabs = {}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        tabs[name] = [[p[name] for p in row] for row in rows]
    for e in ("rise", "fall"):
        tabs[f"{e}_power"] = [[(p[f"q_rails_{e}"] * vdd
                                - i2[j] * 1e-12 * vdd * (abs(p[f"dv_{e}"]) / 2 + p[f"res_{e}"])
                                - p_leak * p[f"w_{e}"]) * 1e12 for j, p in enumerate(row)]
                              for row in rows]
    d["tables"] = tabs
    # passive clock energy and pin capacitances
    pas = [by["passive"][(k,)] for k in range(len(i1))]
    d["clk_power"] = {}
    for stored in (0, 1):
        per = {}
        for e in ("rise", "fall"):
            vals = [None if p["energy"][stored].get(e) is None else
                    (p["energy"][stored][e] - p_leak * p["w"][stored][e]) * 1e12 for p in pas]
            per[e] = fill_rows(vals, i1, s_max, f"{dut.name} {corner} CLK {e} energy "
                                                 f"(stored {stored})")[0]
        d["clk_power"][stored] = per
    caps = {"clk": {"rise": [], "fall": []}, "d": {"rise": [], "fall": []}}
    for p in pas:
        for pin in ("clk", "d"):
            for e in ("rise", "fall"):
                caps[pin][e] += p[f"{pin}_cap_{e}"]
    for i in range(len(i1)):
        p = pts[i, REF_LOAD_INDEX]
        caps["clk"]["rise"] += p.get("clk_cap_rise", [])
    for pin in ("clk", "d"):
        c = {}
        for e in ("rise", "fall"):
            xs = caps[pin][e]
            c[e] = sum(xs) / len(xs)
            c[f"{e}_range"] = (min(xs), max(xs))
        c["capacitance"] = (c["rise"] + c["fall"]) / 2
        d[f"{pin}_cap"] = c
    # setup / hold (rows: D transition, columns: CLK transition)
    for kind in ("setup", "hold"):
        d[kind] = {}
        for e in ("rise", "fall"):
            cols = [[by[kind][(i, j, e)]["value"] for i in range(len(ci1))] for j in range(len(ci2))]
            cols, _ = fill_rows(cols, ci2, s_max, f"{dut.name} {corner} {kind} {e}")
            d[kind][e] = [[cols[j][i] for j in range(len(ci2))] for i in range(len(ci1))]
        d[f"{kind}_resolution"] = max(v["resolution"] for v in by[kind].values()
                                      if v.get("value") is not None)
    d["mpw"] = {}
    for which, e in (("high", "rise"), ("low", "fall")):
        vals = [by["mpw"][(k, which)]["value"] for k in range(len(ci1))]
        d["mpw"][e] = fill_rows(vals, ci1, s_max, f"{dut.name} {corner} min_pulse_width {which}")[0]
    return d

"""lib/REPORT.md's sequential section from the Liberty files: each of our registers beside the
kit flip-flop its cell.yaml `compare_with` names, at every corner.

Everything is read from lib/onslew_<corner>.lib and the kit's sg13g2_stdcell_<corner>.lib (no
simulation), at one operating point read from SPEC.yaml `block_sdc`: CLK and D transition =
clock_transition_ns, load on the compared output = output_load_ff (other outputs of the kit
cell: the smallest table load). Tables are interpolated bilinearly (onslew.pdk.liberty.interp).

Figures:
  clk->out     cell_rise / cell_fall of the compared output's rising_edge arc
  setup, hold  rise_constraint / fall_constraint of D's setup_rising / hold_rising; hold's
               worse = the greater of D rising and D falling
  D-to-out     for each D edge, its setup + the clk->out of the output edge that D edge makes
               (ours Q_N falls when D rises, the kit's Q rises: read from the ff group and the
               output's function); worse = the greater of D rising and D falling (SPEC.yaml
               sdff_targets, d_to_out_ratio_max's comment)
  CLK, D cap   the pins' `capacitance`
  leakage      cell_leakage_power
  energy per cycle at ENERGY_MHZ, D toggling every cycle (the output toggles) and D held:
      toggling = for every output, the mean of its clock arc's rise_power and fall_power,
                 + the CLK pin's passive fall_power (and rise_power) in the states of a
                 toggling cycle, + the D pin's passive power of one D edge (where the cell has
                 it), + leakage x period, + C_out V^2 / 2 per output edge, + C_CLK V^2 + C_D V^2 / 2
                 (the pins' charge, drawn by their drivers)
      held     = CLK passive rise_power + fall_power in the held states, + leakage x period,
                 + C_CLK V^2
    `when` conditions are evaluated on the state before each edge (D, the stored value on
    the outputs, ties of cell.yaml such as RESET_B = 1); held: the mean of D held at 0 and at 1.
A figure where ours is worse than the kit's is flagged "we lose".

Verdicts (verdicts(), read by onslew.pipeline.unmet): SPEC.yaml sdff_targets
d_to_out_ratio_max, ours' worse D-to-out over the kit's, at each of d_to_out_corners, and
hold_ns_max, our worse hold at the typical corner (SPEC's first). clk_cap_ratio_max is
given as not measured (not met): it wants the kit's CLK capacitance from our bench on the kit's
extraction, which no run makes yet.
"""
import re

from onslew.library.cells import compared, desc
from onslew.pdk import liberty as L
from onslew.pdk.conventions import kit_lib
from onslew.pdk.spec import CORNERS, gate, spec
from onslew.views.libwriter import lib_path

ENERGY_MHZ = spec()["energy"]["clock_mhz"]     # SPEC.yaml energy.clock_mhz (500)


# ---------------------------------------------------------------- `when` expressions
def when_true(expr, state):
    """Evaluate a Liberty boolean (`!`, `&`/`*`/space, `|`/`+`, parentheses) on {pin: 0|1}."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!&*|+()']", expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom():
        t = take()
        if t == "!":
            return not atom()
        if t == "(":
            v = orx()
            if take() != ")":
                raise ValueError(f"unbalanced: {expr}")
            return v
        if t in ("1", "0"):
            return t == "1"
        if t not in state:
            raise ValueError(f"`{t}` in when \"{expr}\" is not a pin of the state {sorted(state)}")
        return bool(state[t])

    def andx():
        v = atom()
        while peek() in ("&", "*") or (peek() not in (None, "|", "+", ")")):
            if peek() in ("&", "*"):
                take()
            v = atom() and v
        return v

    def orx():
        v = andx()
        while peek() in ("|", "+"):
            take()
            v = andx() or v
        return v

    v = orx()
    if pos != len(toks):
        raise ValueError(f"cannot read when \"{expr}\"")
    return v


# ---------------------------------------------------------------- reading a register
def _timing(pin, rel, ttype):
    for t in pin.sub("timing"):
        if t.attr("related_pin", "").strip('"') == rel and t.attr("timing_type") == ttype:
            return t
    return None


def _at(group, x1, x2=None):
    i1, i2, rows = L.table(group)
    if not i1:                     # scalar
        return rows[0][0]
    if not i2 and len(rows) == 1:  # 1-D
        return L.interp(i1, [0.0, 1.0], [[v, v] for v in rows[0]], x1, 0.0)
    return L.interp(i1, i2, rows, x1, x2)


def output_inverted(c, data, output):
    """Whether the output gives the complement of the value D stores: the register's ff group
    (next_state the data pin) names (IQ, IQN); the output's function is the one or the other."""
    ffs = c.sub("ff")
    if len(ffs) != 1 or len(ffs[0].args) < 2:
        raise ValueError(f"{c.args[0]}: want one ff (IQ, IQN) group, found {len(ffs)}")
    q, qn = ffs[0].args[:2]
    ns = ffs[0].attr("next_state", "").strip('"').replace(" ", "")
    if ns != data:
        raise ValueError(f"{c.args[0]}: next_state is {ns!r}, not the data pin {data}")
    fn = c.one("pin", output).attr("function", "").strip('"').replace(" ", "")
    if fn not in (q, qn):
        raise ValueError(f"{c.args[0]}/{output}: function {fn!r} is neither {q} nor {qn}")
    return fn == qn


def register_figures(lib, cell, clock, data, output, ties, vdd, slew, load, period_ns):
    """The figures of one register (see the module docstring) from a parsed library."""
    c = lib.one("cell", cell)
    outs = [p for p in c.sub("pin") if p.attr("direction", "").strip('"') == "output"]
    clk, d = c.one("pin", clock), c.one("pin", data)
    i2min = None
    f = {"area": float(c.attr("area")), "leakage": float(c.attr("cell_leakage_power")),
         "clk_cap": float(clk.attr("capacitance")), "d_cap": float(d.attr("capacitance"))}
    arc = _timing(c.one("pin", output), clock, "rising_edge")
    f["clkq_rise"] = _at(arc.one("cell_rise"), slew, load)
    f["clkq_fall"] = _at(arc.one("cell_fall"), slew, load)
    for kind in ("setup", "hold"):
        t = _timing(d, clock, f"{kind}_rising")
        f[f"{kind}_rise"] = _at(t.one("rise_constraint"), slew, slew)
        f[f"{kind}_fall"] = _at(t.one("fall_constraint"), slew, slew)
    f["hold"] = max(f["hold_rise"], f["hold_fall"])
    flip = {"rise": "fall", "fall": "rise"}
    inverted = output_inverted(c, data, output)
    for e in ("rise", "fall"):                       # D's edge, and the output edge it makes
        f[f"d_to_q_{e}"] = f[f"setup_{e}"] + f[f"clkq_{flip[e] if inverted else e}"]
    f["d_to_q"] = max(f["d_to_q_rise"], f["d_to_q_fall"])
    # energy
    period = period_ns * 1e-9
    e_leak = f["leakage"] * 1e-12 * period * 1e12          # pJ
    e_arcs, e_out = 0.0, 0.0
    for p in outs:
        ld = load if p.args[0] == output else None
        for ip in p.sub("internal_power"):
            if ip.attr("related_pin", "").strip('"') != clock:
                continue
            if ld is None:
                i2min = L.table(ip.one("rise_power"))[1][0]
            x = ld if ld is not None else i2min
            e_arcs += (_at(ip.one("rise_power"), slew, x) + _at(ip.one("fall_power"), slew, x)) / 2
        cl = ld if ld is not None else (i2min or 0.0)
        e_out += cl * vdd * vdd / 2          # one output edge per cycle: C V^2 / 2 (pJ, pF x V^2)
    stored_key = {p.args[0]: p.attr("function").strip('"') for p in outs}

    def state(dv, stored, clk_v):
        s = {clock: clk_v, data: dv, **{k: int(v == "VDD") for k, v in (ties or {}).items()}}
        for name, fn in stored_key.items():
            s[name] = stored if fn == "IQ" else 1 - stored
        return s

    def pin_power(pin, edge, st):
        """The pin's passive energy of one edge in state st: the group whose `when` holds,
        else the group without `when`, else 0."""
        groups = [ip for ip in pin.sub("internal_power") if not ip.attr("related_pin")]
        pick = [ip for ip in groups if ip.attr("when") and when_true(ip.attr("when").strip('"'), st)]
        pick = pick or [ip for ip in groups if not ip.attr("when")]
        g = pick[0].sub(f"{edge}_power") if pick else []
        return _at(g[0], slew) if g else 0.0

    # toggling: D = !stored before the rising edge; after it the stored value is D
    tog = []
    for stored in (0, 1):
        dv = 1 - stored
        tog.append(pin_power(clk, "rise", state(dv, stored, 0))
                   + pin_power(clk, "fall", state(dv, dv, 1))
                   + pin_power(d, "rise" if dv else "fall", state(dv, dv, 0)))
    held = []
    for v in (0, 1):
        held.append(pin_power(clk, "rise", state(v, v, 0)) + pin_power(clk, "fall", state(v, v, 1)))
    pins_tog = f["clk_cap"] * vdd * vdd + f["d_cap"] * vdd * vdd / 2
    f["energy_toggle"] = e_arcs + sum(tog) / 2 + e_leak + e_out + pins_tog
    f["energy_held"] = sum(held) / 2 + e_leak + f["clk_cap"] * vdd * vdd
    return f


ROWS = [  # (label, key, unit, scale, lower is better)
    ("clk->out rise", "clkq_rise", "ns", 1, True), ("clk->out fall", "clkq_fall", "ns", 1, True),
    ("setup, D rise", "setup_rise", "ns", 1, True), ("setup, D fall", "setup_fall", "ns", 1, True),
    ("hold, D rise", "hold_rise", "ns", 1, True), ("hold, D fall", "hold_fall", "ns", 1, True),
    ("D-to-out, D rise (setup + clk->out of the output edge it makes)", "d_to_q_rise", "ns", 1, True),
    ("D-to-out, D fall (setup + clk->out of the output edge it makes)", "d_to_q_fall", "ns", 1, True),
    ("D-to-out, worse D edge", "d_to_q", "ns", 1, True), ("hold, worse D edge", "hold", "ns", 1, True),
    ("CLK capacitance", "clk_cap", "fF", 1000, True), ("D capacitance", "d_cap", "fF", 1000, True),
    ("leakage", "leakage", "pW", 1, True),
    (f"energy per cycle at {ENERGY_MHZ} MHz, D toggling", "energy_toggle", "fJ", 1000, True),
    (f"energy per cycle at {ENERGY_MHZ} MHz, D held", "energy_held", "fJ", 1000, True),
    ("area", "area", "um2", 1, True),
]


def compare(lib_dir=None):
    """{cell: {corner: (ours, kit)}} for every sequential cell with a compare_with."""
    sdc = spec()["block_sdc"]
    slew = float(sdc["clock_transition_ns"])
    load = float(sdc["output_load_ff"]) / 1000.0
    period = 1000.0 / ENERGY_MHZ
    out = {}
    for cell in compared("sequential"):
        d = desc(cell)
        cw = d["compare_with"]
        out[cell] = {}
        for corner in CORNERS:
            vdd = CORNERS[corner]["vdd"]
            ours = register_figures(L.read(lib_path(corner, lib_dir)), cell, d["clock"], d["data"],
                                    d["output"], {}, vdd, slew, load, period)
            kit = register_figures(kit_lib(corner), cw["cell"], d["clock"], d["data"],
                                   cw["output"], cw.get("ties"), vdd, slew, load, period)
            out[cell][corner] = (ours, kit)
    return out, slew, load


def verdicts(data=None):
    """[(cell, figure, target, measured, met)] against SPEC.yaml sdff_targets from compare()'s data:
    D to output (ours' worse D edge over the kit's) at each of d_to_out_corners, and our hold
    (worse D edge) at the typical corner. Every cell must be compared with SPEC's compare_with."""
    t = spec()["sdff_targets"]
    data = compare()[0] if data is None else data
    typ = next(iter(CORNERS))
    out = []
    for cell, by_corner in data.items():
        d = desc(cell)
        if d["compare_with"]["cell"] != t["compare_with"]:
            raise ValueError(f"{cell} is compared with {d['compare_with']['cell']}, SPEC.yaml "
                             f"sdff_targets.compare_with is {t['compare_with']}")
        for corner in t["d_to_out_corners"]:
            if corner not in by_corner:
                raise ValueError(f"{cell}: no Liberty figures at {corner}")
            o, k = by_corner[corner]
            r = o["d_to_q"] / k["d_to_q"]
            out.append((cell, f"D->{d['output']} / kit D->{d['compare_with']['output']}, {corner}, worse D edge "
                        f"of each (setup + clk->out, Liberty)", t["d_to_out_ratio_max"], round(r, 3),
                        r <= t["d_to_out_ratio_max"]))
        h = by_corner[typ][0]["hold"]
        out.append((cell, f"hold, {typ}, worse D edge (our Liberty)", t["hold_ns_max"], round(h, 4),
                    h <= t["hold_ns_max"]))
        # clk_cap_ratio_max wants the kit's CLK capacitance from our bench on the kit's
        # extraction; no run makes it (lib/seqcal.yaml holds clk->out and constraint tables
        # only), and the kit's Liberty is not that bench: undecided, so not met.
        out.append((cell, "CLK capacitance / kit CLK capacitance, same bench on both extractions",
                    t["clk_cap_ratio_max"], "not measured", False))
    return out


def render(lib_dir=None):
    data, slew, load = compare(lib_dir)
    targets = verdicts(data)
    lines = []
    for cell, by_corner in data.items():
        d = desc(cell)
        kc, ko = d["compare_with"]["cell"], d["compare_with"]["output"]
        lines += [f"# {cell} and the kit's {kc} from the Liberty files", "",
                  f"Generated by `python3 -m onslew.reports.report` from lib/onslew_<corner>.lib and the kit's "
                  f"sg13g2_stdcell_<corner>.lib (no simulation): ours {d['output']}, the kit's {ko}; "
                  f"CLK and D transition {slew:g} ns and {load * 1000:g} fF on the output "
                  "(SPEC.yaml `block_sdc`: clock_transition_ns, output_load_ff), tables interpolated. "
                  "How each figure is made: `onslew/reports/seqreport.py`. **we lose**: ours is worse. "
                  "Ours are characterised on our extracted layout; the kit's Liberty is nearer its "
                  "schematic than its extracted layout (the register bench on the kit flip-flop, "
                  "below: on its extracted layout clock to output reads slower than its own tables), "
                  "so the comparison leans the kit's way. The energy figures are worked out here "
                  "from the Liberty (internal power, the pins' charge, leakage); no power tool is "
                  "run. `tests/test_seqreport.py` simulates a transient of the extracted register "
                  "and holds lib/energy.yaml to it (`test_energy_per_cycle_against_a_transient`); "
                  "those of ours more than "
                  f"{100 * gate('arc_resim_vs_table')['rel']:g} % off it (SPEC.yaml "
                  "gates.arc_resim_vs_table) are rows of UNMET.md (`test_energy_verdicts`; the rows: "
                  "`tests/test_unmet.py::test_unmet_md_is_right`).", ""]
        for corner, (o, k) in by_corner.items():
            lines += [f"## {cell} at {corner}", "",
                      f"| figure | unit | {cell} | {kc} | ours / kit | |", "|---|---|---|---|---|---|"]
            for label, key, unit, sc, low in ROWS:
                a, b = o[key] * sc, k[key] * sc
                ratio = f"{a / b:.3f}" if b and (a > 0) == (b > 0) else "-"
                lose = (a > b) if low else (a < b)
                lines.append(f"| {label} | {unit} | {a:.4g} | {b:.4g} | {ratio} | "
                             f"{'**we lose**' if lose and abs(a - b) > 1e-9 else ''} |")
            lines.append("")
        lines += ["Targets (`spec/SPEC.yaml`, `sdff_targets`):", ""]
        for c, fig, target, got, met in targets:
            if c == cell:
                lines.append(f"- {fig}: at most {target}, "
                             + (got if isinstance(got, str) else f"measured {got}") + ": "
                             + ("met" if met else "**not met** (a row in UNMET.md)"))
        lines.append("")
    return lines

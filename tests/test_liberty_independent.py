"""Independent checks of every Liberty entry type of lib/onslew_<corner>.lib.

"Independent": the benches here share nothing with the characteriser's (onslew.char.comb,
onslew.char.seq): decks, stimuli, states, windows, measurements and reductions are written
here. Shared is only what is under test or stated: the Magic R+C extraction (the `spice`
fixture), ngspice and its options (onslew.sim.spice, onslew.sim.spice.OPTIONS, onslew.sim.waves.read_wrdata), the
Liberty reader, the cell descriptions, and the input waveform the library states,
lib/driver_waveform.yaml, read here with yaml (PWL built here). Thresholds, derate and table
indices are read from the library under test itself.

Tolerance: SPEC.yaml gates.arc_resim_vs_table. Times: max(rel x |ours|, abs_ns);
capacitance, leakage, energy and max_transition: rel x |ours| (the rel part alone); area:
AREA_REL (the writer's six significant digits). `ours` is the figure measured here.

Every check is a function problems(committed, ours) -> [messages]. Each test asserts, in the
same test, that the committed values pass and that every damaged copy fails:
  - off by a factor of 2 (x2 and x0.5);
  - just past the tolerance on either side, built from our figure (ours +- 1.01 tol);
  - where the entry has a partner: rise/fall swapped, setup/hold swapped, a range's (min, max)
    swapped, two leakage or `when` states swapped. A swap of partners whose values (ours)
    are equal within tolerance cannot be caught on that entry; the tests allow that only when
    ours say so (within twice the tolerance), print it, and the same swap must be caught on
    every entry where the partners differ (e.g. the inverter's input rise/fall capacitance are
    2.5 % apart; a register's clock pin's 5 %).
Constraints (setup, hold, min_pulse_width, CLK max_transition) are checked by direct
transients just outside and just inside the tabulated value (value +- tol: the register must
pass at the one and fail at the other, i.e. the limit of our bench lies within tol of the
table); what those runs show, with the criterion monotone, is our figure (a bracket), and a
damaged value is decided from it (simulating the offsets it does not decide).

What is checked, where, and at which point (every cell of a kind, from onslew.library.cells):
  - area of every cell = GDS outline width x SPEC.yaml row height, at every corner;
  - physical cells: leakage 0, no pin, no timing, no internal power (their CDL holds no
    device);
  - tie cells, every corner: cell_leakage_power and each output pin's constant function from
    one operating point of the unloaded cell (the output's level), no timing, no internal
    power, no input pin;
  - combinational cells: input pin capacitance (rise, fall, ranges, mean) at every corner,
    at every table point (a deck per edge and transition, an instance per load: the scalar is the mean
    over the table, so a single point cannot check it); typical corner: leakage per `when` state and
    cell_leakage_power (operating points); internal power at one table point (POWER_POINT;
    both rails measured, VSS through a 0 V source). The combinational arc itself is
    tests/test_views_liberty.py's;
  - sequential cells: clk->output (4 tables) at a point inside the table on no index,
    against the bilinear interpolation, at every corner; setup (rise and fall constraint) at
    CONSTRAINT_POINT and hold at CONSTRAINT_POINT, both at every corner (the SDFF's
    critical constraint; SPEC.yaml checks hold at fast and typ); min_pulse_width high and
    low at MPW_POINT; CLK max_transition (and D's, the library default); CLK and D pin
    capacitance over the edges the definition names (every table transition); leakage of
    the 8 states (CLK, D, stored value) by operating points; internal power of the output
    arc at SEQ_POWER_POINT; the clock's passive power (both `when` states, rise and fall) at
    PASSIVE_POINT; typical corner unless stated.

Register benches (class Register): each instance starts from its DC state (clock low, output
held at the stored value's level by .ic, released at t = 0); one deck holds a few instances,
each with its own sources. For clk->output, internal power, pin capacitance,
min_pulse_width and max_transition the register is first clocked once, as in operation (a
node that floats between the D and CLK transistors of the SDFF's evaluation stack settles over
microseconds: the state matters by ~1 % of clk->output and up to 20 % of D's rise
capacitance). Setup and hold runs start in DC with D at its first level, settled long before;
their reference (the 10 % criterion) is our clk->output from that DC state, the delay table's
second load (the load the characteriser states for its constraints). A capture is judged
SETTLE_BY after (1 + LATE) x the reference (hold: also until D has made 95 % of its swing +
SETTLE_BY): one 50 % crossing in the expected direction, at most 10 % late, the output within
10 % of VDD of its rail by then.

ONSLEW_INDEP_LIB names another folder of onslew_<corner>.lib files (a regenerated library
under build/, for development); default lib/.
"""
import functools
import os
import re
from pathlib import Path

import pytest
import yaml

from onslew import ROOT
from onslew.pdk import liberty as L
from onslew.library.cells import desc, names, of_kind
from onslew.views.libwriter import lib_path
from onslew.sim.spice import OPTIONS
from onslew.sim.waves import read_wrdata
from onslew.library.netlist import has_devices, pininfo, pins as cdl_pins
from onslew.tools.runs import run_dir
from onslew.pdk.spec import gate, spec
from onslew.sim.spice import TSTEP_MAX, header, meas, ngspice
from onslew.pdk.spec import CORNERS
from indepwave import crossings, value_at   # the independent benches' waveform readings


LIB_DIR = Path(os.environ.get("ONSLEW_INDEP_LIB") or ROOT / "lib")
CORNER_NAMES = list(CORNERS)
TYP = CORNER_NAMES[0]               # SPEC.yaml lists the typical corner first
GATE = gate("arc_resim_vs_table")
REL, ABS_NS = float(GATE["rel"]), float(GATE["abs_ns"])
AREA_REL = 1e-5
COMB, SEQ, PHYS = of_kind("combinational"), of_kind("sequential"), of_kind("physical")
TIE = of_kind("tie")


def cells_or_none(cells):
    return cells or [None]          # never empty: pytest would skip an empty parametrization


# ---------------------------------------------------------------- reading the library
@functools.lru_cache(maxsize=None)
def library(corner):
    return L.read(lib_path(corner, LIB_DIR))


def conv(corner):
    """Thresholds (fractions of VDD) and derate from the library's own header."""
    lib = library(corner)
    h = {k: float(v) for k, v in lib.attrs if "threshold_pct" in k}
    out = {k: v / 100.0 for k, v in h.items()}
    out["derate"] = float(lib.attr("slew_derate_from_library"))
    return out


def template_index(corner, name, n=1):
    """index_<n> of a lu_table_template / power_lut_template of the library."""
    lib = library(corner)
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.sub(kind, name):
            return L.numbers(g.cplx(f"index_{n}")[0])
    raise KeyError(f"{lib_path(corner, LIB_DIR)} has no template {name}")


def cell_group(corner, cell):
    return library(corner).one("cell", cell)


def parse_when(s):
    """{pin: 0|1} of a `when` string that is a conjunction of literals ("!CLK&D&Q_N")."""
    out = {}
    for lit in s.replace(" ", "").split("&"):
        if not re.fullmatch(r"!?\w+", lit):
            raise ValueError(f"when {s!r}: only conjunctions of pins are read here")
        out[lit.lstrip("!")] = 0 if lit.startswith("!") else 1
    return out


# ---------------------------------------------------------------- tolerances and damage
def tol_of(ours, abs_=0.0):
    return max(REL * abs(ours), abs_)


def off(value, ours, abs_=0.0):
    """True when value is outside the tolerance around our figure."""
    return abs(value - ours) > tol_of(ours, abs_)


def scaled_and_shifted(vals, ours, key, abs_=0.0):
    """The damaged copies of one entry: x2, x0.5, ours +- 1.01 tol."""
    out = []
    t = tol_of(ours[key], abs_)
    for label, v in (("x2", vals[key] * 2), ("x0.5", vals[key] / 2),
                     ("+1.01tol", ours[key] + 1.01 * t), ("-1.01tol", ours[key] - 1.01 * t)):
        d = dict(vals)
        d[key] = v
        out.append((f"{key} {label}", d))
    return out


def swapped(vals, a, b):
    d = dict(vals)
    d[a], d[b] = vals[b], vals[a]
    return d


def assert_damage_caught(problems, vals, ours, copies, swaps=()):
    """Every copy in `copies` [(label, vals)] fails; every swap [(label, vals, (a, b), abs)]
    fails unless our figures of a and b agree within tolerance (returned as coinciding)."""
    assert problems(vals, ours) == [], problems(vals, ours)
    for label, d in copies:
        bad = problems(d, ours)
        assert bad != [], f"damage not caught: {label} {d}"
        print(f"  damaged {label}: caught: {bad[0]}")
    coinciding = []
    for label, d, (a, b), abs_ in swaps:
        bad = problems(d, ours)
        if bad:
            print(f"  damaged swap {label}: caught: {bad[0]}")
            continue
        # not caught: only allowed when our two partners are equal within tolerance (twice
        # the tolerance: each committed value may sit anywhere in its band)
        assert abs(ours[a] - ours[b]) <= tol_of(ours[a], abs_) + tol_of(ours[b], abs_), \
            f"swap {label} not caught though ours differ: {a}={ours[a]} {b}={ours[b]}"
        coinciding.append(label)
    return coinciding


# ---------------------------------------------------------------- stimuli and runs
@functools.lru_cache(maxsize=None)
def _waveform():
    doc = yaml.safe_load((ROOT / "lib" / "driver_waveform.yaml").read_text())
    return doc["corners"]


def edge_pts(corner, edge, slew, t_mid):
    """[(t ns, V)] of an input edge of table transition `slew` crossing the delay threshold
    at t_mid: the stated waveform (u in units of the lower->upper threshold time, which is
    slew x derate; x the fraction of a rising swing)."""
    vdd = CORNERS[corner]["vdd"]
    k = slew * conv(corner)["derate"]
    return [(t_mid + u * k, (x if edge == "rise" else 1.0 - x) * vdd)
            for u, x in _waveform()[corner][edge]]


def edge_extent(corner, edge, slew):
    """(ns before, ns after) the delay-threshold crossing that an edge lasts."""
    pts = _waveform()[corner][edge]
    k = slew * conv(corner)["derate"]
    return -pts[0][0] * k, pts[-1][0] * k


def edge_reach(corner, edge, slew, frac):
    """ns from an edge's delay-threshold crossing to where it has made `frac` of its swing."""
    pts = _waveform()[corner][edge]
    k = slew * conv(corner)["derate"]
    for (u0, x0), (u1, x1) in zip(pts, pts[1:]):
        if x0 < frac <= x1:
            return (u0 + (frac - x0) * (u1 - u0) / (x1 - x0)) * k
    return pts[-1][0] * k


def pwl(pts):
    return "PWL(" + " ".join(f"{t:.6f}n {v:.6g}" for t, v in pts) + ")"


def run_tran(corner, kind, name, body, stop_ns, vecs):
    """One transient (one run folder); returns (t ns, {vec: values})."""
    lines = [f"* independent {kind} {name}", header(corner).rstrip(), OPTIONS, *body,
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 1p {stop_ns:.6f}n 0 {TSTEP_MAX}",
             "wrdata w.txt " + " ".join(vecs), ".endc", ".end", ""]
    d = run_dir("indep", f"{kind}_{name}")
    ngspice("\n".join(lines), d, "deck")
    t, cols = read_wrdata(d / "w.txt", vecs)
    return [x * 1e9 for x in t], cols


def run_op(corner, kind, name, body, vecs):
    """One operating point; returns {vec: value}."""
    lines = [f"* independent {kind} {name}", header(corner).rstrip(), *body,
             ".control", "op", *[f"print {v}" for v in vecs], ".endc", ".end", ""]
    d = run_dir("indep", f"{kind}_{name}")
    log = ngspice("\n".join(lines), d, "deck")
    return {v: meas(log, v) for v in vecs}


def integral(t, y, ta, tb):
    """Trapezoidal integral of y over [ta, tb] (t in ns; returns y x ns)."""
    s = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], ta), min(t[k], tb)
        if b <= a:
            continue
        f = lambda x: y[k - 1] + (y[k] - y[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])  # noqa: E731
        s += (f(a) + f(b)) / 2 * (b - a)
    return s


def first_crossing(t, y, level, edge, after):
    for tc, e in crossings(t, y, level):
        if e == edge and tc > after:
            return tc
    return None


# ---------------------------------------------------------------- combinational cells
def comb_info(cell):
    pi = pininfo(cell)
    ins = [p for p, k in pi.items() if k == "I"]
    outs = [p for p, k in pi.items() if k == "O"]
    assert len(ins) == 1 and len(outs) == 1, f"{cell}: one input and one output expected, {pi}"
    lib = desc(cell)["liberty"]
    return {"inp": ins[0], "out": outs[0], "function": lib["function"], "sense": lib["sense"],
            "inverting": lib["sense"] == "negative_unate"}


def comb_nodes(cell, inp, out, vdd_node="vdd", vss_node="0"):
    info = comb_info(cell)
    m = {info["inp"]: inp, info["out"]: out, "VDD": vdd_node, "VSS": vss_node}
    return " ".join(m[p] for p in cdl_pins(cell))


@functools.lru_cache(maxsize=None)
def comb_capacitance(cell, netlist, corner):
    """Our pin capacitance of the cell's input at every point of the delay table (one deck per
    input edge and transition: an instance per load, each from its DC state, the deck as long
    as its own transition needs): the charge the input source delivers from the start of its
    edge to its delay-threshold crossing, over the voltage it has moved by then. Returns
    {(edge, i, j): pF}."""
    i1, i2 = template_index(corner, "delay_7x7", 1), template_index(corner, "delay_7x7", 2)
    vdd, c = CORNERS[corner]["vdd"], conv(corner)
    t0 = 0.05
    out = {}
    for edge in ("rise", "fall"):
        for i, s in enumerate(i1):
            body, vecs, meta = [f".include {netlist}", f"Vdd vdd 0 {vdd}"], [], []
            before, _ = edge_extent(corner, edge, s)
            tm = t0 + before
            pts = edge_pts(corner, edge, s, tm)
            for j, ld in enumerate(i2):
                body += [f"Vin{j} in{j} 0 {pwl([(0.0, pts[0][1])] + pts)}",
                         f"X{j} {comb_nodes(cell, f'in{j}', f'out{j}')} {cell}",
                         f"C{j} out{j} 0 {ld}p"]
                vecs.append(f"i(vin{j})")
            t, cols = run_tran(corner, "cap", f"{cell}_{corner}_{edge}_{i}", body, tm + 0.02, vecs)
            frac = c[f"input_threshold_pct_{edge}"]
            moved = vdd * (frac if edge == "rise" else 1.0 - frac)
            for j in range(len(i2)):
                q = -integral(t, cols[f"i(vin{j})"], 0.0, tm) * 1e-9      # C delivered into the pin
                out[edge, i, j] = (q if edge == "rise" else -q) / moved * 1e12
    return out


def comb_cap_entries(corner, cell):
    p = cell_group(corner, cell).one("pin", comb_info(cell)["inp"])
    out = {}
    for e in ("rise", "fall"):
        out[f"{e}_capacitance"] = float(p.attr(f"{e}_capacitance"))
        lo, hi = L.numbers(" ".join(p.cplx(f"{e}_capacitance_range")))
        out[f"{e}_min"], out[f"{e}_max"] = lo, hi
    out["capacitance"] = float(p.attr("capacitance"))
    return out


def cap_ours(points):
    """Our figures by the definition: mean over the table as the value, (min, max) as the range,
    for each edge; `capacitance` the mean of rise and fall."""
    ours = {}
    for e in ("rise", "fall"):
        vs = [v for k, v in points.items() if k[0] == e]
        ours[f"{e}_capacitance"] = sum(vs) / len(vs)
        ours[f"{e}_min"], ours[f"{e}_max"] = min(vs), max(vs)
        ours[f"{e}_points"] = vs
    ours["capacitance"] = (ours["rise_capacitance"] + ours["fall_capacitance"]) / 2
    return ours


def cap_problems(vals, ours):
    """Each value and range end within rel of ours; every point we measured inside the
    committed range (widened by rel); the range ordered."""
    bad = []
    for k in ("capacitance", "rise_capacitance", "fall_capacitance",
              "rise_min", "rise_max", "fall_min", "fall_max"):
        if off(vals[k], ours[k]):
            bad.append(f"{k} {vals[k]:.6g} against ours {ours[k]:.6g}")
    for e in ("rise", "fall"):
        lo, hi = vals[f"{e}_min"], vals[f"{e}_max"]
        if lo > hi:
            bad.append(f"{e} range ({lo:.6g}, {hi:.6g}) not ordered")
        outside = [v for v in ours[f"{e}_points"] if not lo * (1 - REL) <= v <= hi * (1 + REL)]
        if outside:
            bad.append(f"{e}: {len(outside)} of our points outside ({lo:.6g}, {hi:.6g}), e.g. {outside[0]:.6g}")
    return bad


def cap_damages(vals, ours):
    copies = []
    for k in ("capacitance", "rise_capacitance", "fall_capacitance",
              "rise_min", "rise_max", "fall_min", "fall_max"):
        copies += scaled_and_shifted(vals, ours, k)
    for e in ("rise", "fall"):                       # the whole range off by a factor of 2
        for f in (2.0, 0.5):
            d = dict(vals)
            d[f"{e}_min"], d[f"{e}_max"] = vals[f"{e}_min"] * f, vals[f"{e}_max"] * f
            copies.append((f"{e} range x{f}", d))
        copies.append((f"{e} range (max, min)", swapped(vals, f"{e}_min", f"{e}_max")))
    swaps = [("rise/fall capacitance", swapped(vals, "rise_capacitance", "fall_capacitance"),
              ("rise_capacitance", "fall_capacitance"), 0.0)]
    d = swapped(swapped(vals, "rise_min", "fall_min"), "rise_max", "fall_max")
    swaps.append(("rise/fall range", d, ("rise_max", "fall_max"), 0.0))
    return copies, swaps


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", cells_or_none(COMB))
def test_combinational_pin_capacitance(spice, cell, corner):
    assert cell, "no combinational cell in the library"
    ours = cap_ours(comb_capacitance(cell, str(spice[cell]), corner))
    vals = comb_cap_entries(corner, cell)
    copies, swaps = cap_damages(vals, ours)
    coinciding = assert_damage_caught(cap_problems, vals, ours, copies, swaps)
    print(f"{cell} {corner}: ours {({k: round(v, 7) for k, v in ours.items() if 'points' not in k})}, "
          f"committed {vals}; swaps within tolerance: {coinciding}")


@functools.lru_cache(maxsize=None)
def comb_leakage(cell, netlist, corner):
    """Our leakage (pW) of each input state: one operating point, an instance per state with
    its own supply and input source; the power all sources of an instance deliver."""
    vdd = CORNERS[corner]["vdd"]
    body, vecs = [f".include {netlist}"], []
    for a in (0, 1):
        body += [f"Vdd{a} vdd{a} 0 {vdd}", f"Vin{a} in{a} 0 {a * vdd}",
                 f"X{a} {comb_nodes(cell, f'in{a}', f'out{a}', f'vdd{a}')} {cell}"]
        vecs += [f"i(vdd{a})", f"i(vin{a})"]
    r = run_op(corner, "leak", f"{cell}_{corner}", body, vecs)
    return {a: -(r[f"i(vdd{a})"] * vdd + r[f"i(vin{a})"] * a * vdd) * 1e12 for a in (0, 1)}


def leak_entries(corner, cell):
    """{'cell': cell_leakage_power, frozenset(state.items()): value} of the committed cell."""
    g = cell_group(corner, cell)
    out = {"cell": float(g.attr("cell_leakage_power"))}
    for lp in g.sub("leakage_power"):
        key = frozenset(parse_when(lp.attr("when")).items())
        assert key not in out, f"{cell}: two leakage_power groups for {lp.attr('when')}"
        out[key] = float(lp.attr("value"))
    return out


def leak_problems(vals, ours):
    bad = [f"state {dict(k)} missing" for k in ours if k not in vals]
    bad += [f"state {dict(k)} not ours" for k in vals if k not in ours]
    bad += [f"{k if k == 'cell' else dict(k)}: {vals[k]:.6g} pW against ours {ours[k]:.6g}"
            for k in ours if k in vals and off(vals[k], ours[k])]
    return bad


def leak_damages(vals, ours):
    copies = []
    for k in ours:
        copies += scaled_and_shifted(vals, ours, k)
    states = sorted((k for k in ours if k != "cell"), key=lambda k: ours[k])
    # the two states furthest apart swapped (when strings exchanged)
    swaps = [(f"states {dict(states[0])} / {dict(states[-1])}",
              swapped(vals, states[0], states[-1]), (states[0], states[-1]), 0.0)]
    return copies, swaps


@pytest.mark.parametrize("cell", cells_or_none(COMB))
def test_combinational_leakage(spice, cell):
    assert cell, "no combinational cell in the library"
    inp = comb_info(cell)["inp"]
    lk = comb_leakage(cell, str(spice[cell]), TYP)
    ours = {frozenset({inp: a}.items()): v for a, v in lk.items()}
    ours["cell"] = sum(lk.values()) / len(lk)
    vals = leak_entries(TYP, cell)
    copies, swaps = leak_damages(vals, ours)
    coinciding = assert_damage_caught(leak_problems, vals, ours, copies, swaps)
    # a swap of the two states shows only where ours differ by more than twice the tolerance
    # (assert_damage_caught allowed it only then): a delay cell's two states leak alike
    print(f"{cell} {TYP}: ours {ours}, committed {vals}; states alike within tolerance: {coinciding}")


# internal power: one on-grid point (index_1[POWER_POINT[0]], index_2[POWER_POINT[1]]), where
# the internal energy is a large part of the supply's (small load: 14 % of C VDD^2 / 2 for the
# inverter), so that the tolerance is far above the integration error, and where an
# inverter's rise and fall energies differ by more than the tolerance (8 %: a swap shows)
POWER_POINT = (2, 1)
SETTLE_ABS = 1e-3        # the output within 0.1 % of VDD of its rail at the end of a window


@functools.lru_cache(maxsize=None)
def comb_internal_energy(cell, netlist, corner, point=POWER_POINT):
    """Our internal energy (pJ) of each output edge at one table point: the input rises, the
    output settles, the input falls, the output settles (each window from an input edge's
    start to the next one's, or to the end). VSS runs through a 0 V source, so both rails'
    charges are measured: E = VDD x (Q_VDD in + Q_VSS out) / 2 - C_load VDD^2 / 2 - our
    cell leakage (mean of the states) x window."""
    i1, i2 = template_index(corner, "power_7x7", 1), template_index(corner, "power_7x7", 2)
    slew, load = i1[point[0]], i2[point[1]]
    vdd = CORNERS[corner]["vdd"]
    # ns after an edge's end (tau of the output << this), plus a delay cell's stated window
    settle = 2.0 + 30.0 * load + float(desc(cell)["liberty"].get("window_ns", 0.0))
    b_r, a_r = edge_extent(corner, "rise", slew)
    b_f, a_f = edge_extent(corner, "fall", slew)
    t_r = 0.05 + b_r
    t_f = t_r + a_r + settle + b_f
    stop = t_f + a_f + settle
    pts = [(0.0, 0.0)] + edge_pts(corner, "rise", slew, t_r) + edge_pts(corner, "fall", slew, t_f)
    body = [f".include {netlist}", f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vin in 0 {pwl(pts)}",
            f"X1 {comb_nodes(cell, 'in', 'out', 'vdd', 'vss')} {cell}", f"Cl out 0 {load}p"]
    t, w = run_tran(corner, "power", f"{cell}_{corner}", body, stop,
                    ["i(vdd)", "i(vss)", "v(out)"])
    lk = comb_leakage(cell, netlist, corner)
    p_leak = sum(lk.values()) / len(lk) * 1e-12
    inv = comb_info(cell)["inverting"]
    windows = {"rise": (t_r - b_r, t_f - b_f), "fall": (t_f - b_f, stop)}
    out = {"slew": slew, "load": load}
    for in_edge, (ta, tb) in windows.items():
        o = ("fall" if in_edge == "rise" else "rise") if inv else in_edge
        v_end = value_at(t, w["v(out)"], tb)
        rail = vdd if o == "rise" else 0.0
        assert abs(v_end - rail) < SETTLE_ABS * vdd, f"{cell}: output {v_end} V at {tb} ns"
        q_vdd = -integral(t, w["i(vdd)"], ta, tb) * 1e-9
        q_vss = integral(t, w["i(vss)"], ta, tb) * 1e-9
        e = vdd * (q_vdd + q_vss) / 2 - load * 1e-12 * vdd ** 2 / 2 - p_leak * (tb - ta) * 1e-9
        out[f"{o}_power"] = e * 1e12
    return out


def power_entries(corner, cell, out_pin, related, x1, x2, when=None):
    """{'rise_power', 'fall_power'} of the internal_power group of out_pin related to
    `related` (and `when`), interpolated at (x1, x2) (x2 None: a one-index table)."""
    p = cell_group(corner, cell).one("pin", out_pin)
    gs = [g for g in p.sub("internal_power") if g.attr("related_pin", "").strip('"') == related
          and (when is None or g.attr("when", "").strip('"') == when)]
    assert len(gs) == 1, f"{cell}/{out_pin}: {len(gs)} internal_power groups related to {related} when {when}"
    out = {}
    for e in ("rise", "fall"):
        i1, i2, rows = L.table(gs[0].one(f"{e}_power"))
        out[f"{e}_power"] = L.interp(i1, i2, rows, x1, x2) if x2 is not None else interp1(i1, rows[0], x1)
    return out


def interp1(idx, vals, x):
    for k in range(len(idx) - 1):
        if idx[k] <= x <= idx[k + 1]:
            f = (x - idx[k]) / (idx[k + 1] - idx[k])
            return vals[k] * (1 - f) + vals[k + 1] * f
    raise ValueError(f"{x} outside {idx[0]}..{idx[-1]}")


def power_problems(vals, ours):
    return [f"{k}: {vals[k]:.6g} pJ against ours {ours[k]:.6g}"
            for k in ("rise_power", "fall_power") if off(vals[k], ours[k])]


def power_damages(vals, ours):
    copies = scaled_and_shifted(vals, ours, "rise_power") + scaled_and_shifted(vals, ours, "fall_power")
    swaps = [("rise/fall power", swapped(vals, "rise_power", "fall_power"),
              ("rise_power", "fall_power"), 0.0)]
    return copies, swaps


@pytest.mark.parametrize("cell", cells_or_none(COMB))
def test_combinational_internal_power(spice, cell):
    assert cell, "no combinational cell in the library"
    info = comb_info(cell)
    ours = comb_internal_energy(cell, str(spice[cell]), TYP)
    vals = power_entries(TYP, cell, info["out"], info["inp"], ours["slew"], ours["load"])
    copies, swaps = power_damages(vals, ours)
    coinciding = assert_damage_caught(power_problems, vals, ours, copies, swaps)
    print(f"{cell} {TYP} at ({ours['slew']} ns, {ours['load']} pF): ours {ours}, committed {vals}; "
          f"swaps within tolerance: {coinciding}")


# ---------------------------------------------------------------- physical cells and area
def gds_size(gds, cell):
    """(width, height) um of the cell's outline (prBoundary) in its GDS."""
    import klayout.db as db
    from onslew.pdk.rules import layer
    ly = db.Layout()
    ly.read(str(gds))
    box = db.Region(ly.cell(cell).begin_shapes_rec(ly.layer(*layer("prBoundary.boundary")))).bbox()
    assert not box.empty(), f"{gds}: {cell} has no prBoundary"
    return box.width() * ly.dbu, box.height() * ly.dbu


def area_problems(vals, ours):
    return [f"area {vals['area']:.6g} against ours {ours['area']:.6g}"] \
        if abs(vals["area"] - ours["area"]) > AREA_REL * ours["area"] else []


@pytest.mark.parametrize("cell", names())
def test_area_is_width_times_row_height(cells, cell):
    """Every cell: area = the GDS outline's width x SPEC.yaml's row height (and the outline
    is one row high)."""
    w, h = gds_size(cells[cell][1], cell)
    row_h = float(spec()["row"]["height_um"])
    assert abs(h - row_h) < 1e-6, f"{cell}: outline {h} um high, the row {row_h} um"
    ours = {"area": w * row_h}
    for corner in CORNER_NAMES:
        vals = {"area": float(cell_group(corner, cell).attr("area"))}
        copies = [(f"area {k}", {"area": v}) for k, v in (
            ("x2", vals["area"] * 2), ("x0.5", vals["area"] / 2),
            ("+1.01tol", ours["area"] * (1 + 1.01 * AREA_REL)),
            ("-1.01tol", ours["area"] * (1 - 1.01 * AREA_REL)))]
        assert_damage_caught(area_problems, vals, ours, copies)


def physical_problems(g):
    """A physical cell: leakage 0 (cell_leakage_power, every leakage_power), no signal pin,
    no timing, no internal power."""
    bad = []
    if float(g.attr("cell_leakage_power", "nan")) != 0.0:
        bad.append(f"cell_leakage_power {g.attr('cell_leakage_power')}")
    bad += [f"leakage_power {lp.attr('value')}" for lp in g.sub("leakage_power")
            if float(lp.attr("value")) != 0.0]
    for p in g.sub("pin"):
        bad.append(f"pin {p.args[0]}")
        bad += [f"pin {p.args[0]}: {s.kind}" for s in p.groups if s.kind in ("timing", "internal_power")]
    bad += [f"{s.kind}" for s in g.groups if s.kind in ("timing", "internal_power", "ff", "latch")]
    return bad


@pytest.mark.parametrize("cell", cells_or_none(PHYS))
def test_physical_cell_has_no_leakage_and_no_timing(cells, cell):
    """Our figure: the cell's hand CDL holds no device, so nothing leaks and nothing switches;
    the committed cell must say leakage 0 and hold no pin, timing or power group. Damaged
    copies (a leakage of one pW, which is 0 x 2 + 1 unit; a leakage_power group; an input pin
    with a timing group) fail."""
    assert cell, "no physical cell in the library"
    assert not has_devices(cell), f"{cell}: a physical cell with devices"
    for corner in CORNER_NAMES:
        g = cell_group(corner, cell)
        assert physical_problems(g) == [], physical_problems(g)
        text = "library (x) {\n" + _group_text(g) + "\n}"
        damaged = [
            text.replace("cell_leakage_power : 0;", "cell_leakage_power : 1;"),
            text.replace("cell_leakage_power : 0;",
                         'cell_leakage_power : 0; leakage_power () { value : 1; when : "!A"; }'),
            text.replace("cell_leakage_power : 0;", 'cell_leakage_power : 0; pin (A) { direction : '
                         'input; timing () { related_pin : "A"; } }')]
        for t in damaged:
            assert t != text
            bad = physical_problems(L.parse(t).one("cell", cell))
            assert bad != [], t
            print(f"  {corner} damaged copy caught: {bad}")


def _group_text(g, ind=""):
    """Liberty text of a parsed group (for damaged copies)."""
    out = [f"{ind}{g.kind} ({', '.join(g.args)}) {{"]
    out += [f"{ind}  {k} : {v};" for k, v in g.attrs]
    out += [f"{ind}  {k} ({', '.join(chr(34) + a + chr(34) for a in args)});" for k, args in g.complex]
    out += [_group_text(s, ind + "  ") for s in g.groups]
    return "\n".join(out + [f"{ind}}}"])


# ---------------------------------------------------------------- sequential cells: benches
# Our register benches (see the module docstring). Every instance starts from its DC operating
# point with the clock low and the output held (.ic) at the stored value's level, which the
# latch keeps once released. Clocked instances (init=True) start with D at the stored value,
# are clocked once (INIT_HIGH high, first delay-table transition, storing the same value
# again), then D moves to the level the test starts from; test edges start at Register.ready.
# Settled instances (init=False: setup and hold, and their reference) start with D at its
# first level. Measured on the SDFF (typ, D rise capacitance at a 2.5 ns transition): 1.52 fF
# 0.5 ns after a clock pulse, 1.58 fF 2.5 ns after, 1.63 fF 8.5 ns after, 1.84 fF in DC.
LATE = 0.10             # the definitions' push-out: a capture at most 10 % late passes
SETTLED_FRAC = 0.10     # ... and the output ends within 10 % of VDD of its rail
REF_LOAD = 1            # the constraints' reference load: delay index_2[1] (as characterised)
D_QUIET = 0.3           # ns: a D edge for its capacitance starts this long after the clock's
D_AFTER_FRAC = 0.99     # fall has made this much of its swing (the library header states it)
D_SETUP = 0.4           # ns: setup's reference has D's edge ended this long before the clock
                        # edge starts (the library header states it)
T0 = 0.05               # ns: the first edge of a run starts here
QUIET = 0.4             # ns between the end of one edge and the start of an unrelated one
INIT_HIGH = 0.3         # ns the init clock pulse is high (50 % to 50 %)
LOW = 0.4               # ns from the end of the init's last edge to the start of a test edge
CAPTURE_WITHIN = 0.3    # ns (+ half the CLK transition) after the CLK's 50 %: a working capture
                        # has crossed 50 % by then (pin capacitance counts capture edges)
SETTLE_BY = 0.2         # ns after (1 + LATE) x the reference: a capture is judged (settled,
                        # no extra crossing) then; a hold run also until D has made 95 % of its
                        # swing + SETTLE_BY (the windows the characteriser states)


def seq_info(cell):
    d = desc(cell)
    return {k: d[k] for k in ("clock", "data", "output", "inverted")}


def out_edge(cell, value):
    """The output's edge when the register takes `value` (0/1) from the other value."""
    return "rise" if bool(value) != bool(seq_info(cell)["inverted"]) else "fall"


def out_level(cell, corner, value):
    return CORNERS[corner]["vdd"] if bool(value) != bool(seq_info(cell)["inverted"]) else 0.0


def signal(corner, v0, edges):
    """PWL points of a signal starting at level v0 (0/1) with `edges` [(edge, slew, tn)]:
    the level plus each edge's change (the stated waveform), clipped to the rails, so that
    a pulse narrower than its edges is the sum of both."""
    vdd = CORNERS[corner]["vdd"]
    waves = []
    level = v0
    for e, s, tn in sorted(edges, key=lambda x: x[2]):
        assert e == ("rise" if level == 0 else "fall"), f"edges must alternate: {edges}"
        p = edge_pts(corner, e, s, tn)
        assert p[0][0] >= 0, f"edge {e} {s} at {tn} starts before 0"
        waves.append(p)
        level = 1 - level

    def at(p, t):
        if t <= p[0][0]:
            return p[0][1]
        for (ta, va), (tb, vb) in zip(p, p[1:]):
            if t <= tb:
                return va + (vb - va) * (t - ta) / (tb - ta) if tb > ta else vb
        return p[-1][1]
    ts = sorted({0.0} | {round(t, 7) for p in waves for t, _ in p})
    return [(t, min(vdd, max(0.0, v0 * vdd + sum(at(p, t) - p[0][1] for p in waves)))) for t in ts]


class Register:
    """Instances of a sequential cell in one deck: add() one with its clock and data edges,
    load and stored value; run() simulates them all (one run folder)."""

    def __init__(self, cell, netlist, corner):
        self.cell, self.netlist, self.corner = cell, netlist, corner
        self.vdd = CORNERS[corner]["vdd"]
        self.info = seq_info(cell) if cell else None
        self.body = [f".include {netlist}"]
        self.ics, self.vecs, self.n = [], [], 0
        self.s0 = s0 = template_index(corner, "delay_7x7", 1)[0]
        ext = {e: edge_extent(corner, e, s0) for e in ("rise", "fall")}
        self.t_init = T0 + ext["rise"][0]
        self.t_init_fall = self.t_init + INIT_HIGH
        self.t_dset = self.t_init_fall + ext["fall"][1] + 0.05 + max(b for b, _ in ext.values())
        self.ready = self.t_dset + max(a for _, a in ext.values()) + LOW

    def add(self, clk_edges, d0, d_edges, stored, load, currents=False, init=True):
        """An instance storing `stored`, clocked once (init), D then at d0; clk_edges and
        d_edges [(edge, slew, tn)] must start at or after self.ready. init False: no init
        clocking: the instance starts in its DC state with D at d0 (the caller's edges, if
        any, clock it)."""
        if init:
            for e, s, tn in list(clk_edges) + list(d_edges):
                assert tn - edge_extent(self.corner, e, s)[0] >= self.ready - 1e-9, \
                    f"a test edge ({e} {s} ns at {tn} ns) starts before the bench is ready ({self.ready} ns)"
            clk_edges = [("rise", self.s0, self.t_init), ("fall", self.s0, self.t_init_fall)] + list(clk_edges)
        d_start = stored if init else d0
        if d_start != d0:
            d_edges = [("rise" if d0 else "fall", self.s0, self.t_dset)] + list(d_edges)
        k = self.n
        self.n += 1
        i = self.info
        node = {i["clock"]: f"clk{k}", i["data"]: f"d{k}", i["output"]: f"q{k}",
                "VDD": f"vdd{k}", "VSS": f"vss{k}"}
        extra = [p for p in cdl_pins(self.cell) if p not in node]
        assert not extra, f"{self.cell}: pins {extra} have no place on the register bench"
        self.body += [f"Vdd{k} vdd{k} 0 {self.vdd}", f"Vss{k} vss{k} 0 0",
                      f"Vclk{k} clk{k} 0 {pwl(signal(self.corner, 0, clk_edges))}",
                      f"Vd{k} d{k} 0 {pwl(signal(self.corner, d_start, d_edges))}",
                      f"X{k} {' '.join(node[p] for p in cdl_pins(self.cell))} {self.cell}",
                      f"Cl{k} q{k} 0 {load}p"]
        self.ics.append(f"v(q{k})={out_level(self.cell, self.corner, stored):.6g}")
        self.vecs += [f"v(q{k})"]
        if currents:
            self.vecs += [f"i(vdd{k})", f"i(vss{k})", f"i(vclk{k})", f"i(vd{k})"]
        return k

    def run(self, kind, name, stop):
        t, w = run_tran(self.corner, kind, f"{self.cell}_{self.corner}_{name}",
                        self.body + [".ic " + " ".join(self.ics)], stop, self.vecs)
        return Runs(t, w, self.vdd)


def bench_ready(corner):
    """When test edges may start on a Register bench (after the init clocking)."""
    return Register(None, None, corner).ready


class Runs:
    def __init__(self, t, w, vdd):
        self.t, self.w, self.vdd = t, w, vdd

    def q(self, k):
        return self.w[f"v(q{k})"]

    def charge(self, src, k, a, b):
        """C delivered into the cell by source src ('vdd', 'clk', 'd') of instance k over
        [a, b] ns; for 'vss' the charge leaving the cell through VSS."""
        name = {"vdd": "vdd", "vss": "vss", "clk": "vclk", "d": "vd"}[src]
        s = integral(self.t, self.w[f"i({name}{k})"], a, b) * 1e-9
        return s if src == "vss" else -s


def judge(r, k, vdd, edge, t_clk, ref, t_from, t_to):
    """(ok, delay, why): the output of instance k crosses 50 % exactly once in (t_from, t_to],
    in direction `edge`, at most (1 + LATE) x ref after t_clk (ref None: no limit), and is
    within SETTLED_FRAC x VDD of its rail at t_to."""
    t, q = r.t, r.q(k)
    xs = [(tc, e) for tc, e in crossings(t, q, vdd / 2) if t_from < tc <= t_to]
    if len(xs) != 1:
        return False, None, f"{len(xs)} crossings {xs}"
    tc, e = xs[0]
    if e != edge:
        return False, None, f"output {e}s, want {edge}"
    end = value_at(t, q, t_to)
    if abs(end - (vdd if edge == "rise" else 0.0)) > SETTLED_FRAC * vdd:
        return False, tc - t_clk, f"output {end:.3f} V at {t_to:.3f} ns"
    if ref is not None and tc - t_clk > (1 + LATE) * ref:
        return False, tc - t_clk, f"late {tc - t_clk:.5f} ns against {ref:.5f} ns"
    return True, tc - t_clk, "ok"


def output_times(r, k, vdd, c, edge, t_clk, t_from):
    """(delay ns, transition ns) of instance k's output edge after t_from."""
    q = r.q(k)
    x = lambda f: first_crossing(r.t, q, f * vdd, edge, t_from)  # noqa: E731
    mid = x(c[f"output_threshold_pct_{edge}"])
    lo, hi = x(c[f"slew_lower_threshold_pct_{edge}"]), x(c[f"slew_upper_threshold_pct_{edge}"])
    assert None not in (mid, lo, hi), f"no complete {edge} edge of the output after {t_from} ns"
    return mid - t_clk, abs(hi - lo) / c["derate"]


def off_grid(idx, k=1):
    """A point inside the table cell idx[k]..idx[k+1], on no index: its middle."""
    return (idx[k] + idx[k + 1]) / 2


@functools.lru_cache(maxsize=None)
def seq_clk_to_q(cell, netlist, corner, slew, load):
    """Our clk->output delay and transition of both output edges at (CLK transition, load):
    two instances, each from its DC state with D already at the new value (settled long
    before), one clock rising edge (transition `slew`); the one storing 0 takes a 1, the
    other takes a 0. Returns {cell_rise, cell_fall, rise_transition, fall_transition}."""
    vdd, c = CORNERS[corner]["vdd"], conv(corner)
    reg = Register(cell, netlist, corner)
    b, a = edge_extent(corner, "rise", slew)
    tc = bench_ready(corner) + b
    ks = {v: reg.add([("rise", slew, tc)], v, [], 1 - v, load) for v in (1, 0)}
    stop = tc + a + 0.6 + 20.0 * load
    r = reg.run("clkq", f"{slew:.4f}_{load:.4f}", stop)
    out = {}
    for v, k in ks.items():
        e = out_edge(cell, v)
        ok, _, why = judge(r, k, vdd, e, tc, None, 0.0, stop)
        assert ok, f"{cell} {corner}: the capture of {v} failed: {why}"
        out[f"cell_{e}"], out[f"{e}_transition"] = output_times(r, k, vdd, c, e, tc, 0.0)
    return out


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def clkq_entries(corner, cell, slew, load):
    i = seq_info(cell)
    ts = [t for t in cell_group(corner, cell).one("pin", i["output"]).sub("timing")
          if t.attr("related_pin", "").strip('"') == i["clock"]]
    assert len(ts) == 1, f"{cell}: {len(ts)} timing groups of {i['output']} related to {i['clock']}"
    assert ts[0].attr("timing_type") == "rising_edge", ts[0].attr("timing_type")
    return {n: L.interp(*L.table(ts[0].one(n)), slew, load) for n in DELAY_TABLES}


def delay_problems(vals, ours):
    return [f"{k}: table {vals[k]:.5f} ns against ours {ours[k]:.5f} ns"
            for k in DELAY_TABLES if off(vals[k], ours[k], ABS_NS)]


def delay_damages(vals, ours):
    copies = []
    for k in DELAY_TABLES:
        copies += scaled_and_shifted(vals, ours, k, ABS_NS)
    swaps = [("cell_rise/cell_fall", swapped(vals, "cell_rise", "cell_fall"), ("cell_rise", "cell_fall"), ABS_NS),
             ("rise/fall_transition", swapped(vals, "rise_transition", "fall_transition"),
              ("rise_transition", "fall_transition"), ABS_NS)]
    return copies, swaps


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", cells_or_none(SEQ))
def test_sequential_clk_to_q_off_grid(spice, cell, corner):
    """clk->output (cell_rise, cell_fall, rise_transition, fall_transition) at a point inside
    the 7x7 table on no index, against the bilinear interpolation of the committed tables,
    at every corner."""
    assert cell, "no sequential cell in the library"
    slew = off_grid(template_index(corner, "delay_7x7", 1))
    load = off_grid(template_index(corner, "delay_7x7", 2))
    ours = seq_clk_to_q(cell, str(spice[cell]), corner, slew, load)
    vals = clkq_entries(corner, cell, slew, load)
    copies, swaps = delay_damages(vals, ours)
    coinciding = assert_damage_caught(delay_problems, vals, ours, copies, swaps)
    print(f"{cell} {corner} at ({slew} ns, {load} pF): ours {ours}, table {vals}; "
          f"swaps within tolerance: {coinciding}")


def ref_load(corner):
    return template_index(corner, "delay_7x7", 2)[REF_LOAD]


@functools.lru_cache(maxsize=None)
def settled_clk_to_q(cell, netlist, corner, s_clk):
    """clk->output (ns) of both captures from the DC state (D settled long before: its limit)
    at CLK transition s_clk and the reference load: {'rise': ns, 'fall': ns}."""
    vdd = CORNERS[corner]["vdd"]
    load = ref_load(corner)
    reg = Register(cell, netlist, corner)
    b, a = edge_extent(corner, "rise", s_clk)
    tc = T0 + b
    ks = {v: reg.add([("rise", s_clk, tc)], v, [], 1 - v, load, init=False) for v in (1, 0)}
    stop = tc + a + 0.6 + 20.0 * load
    r = reg.run("ref", f"{s_clk:.4f}", stop)
    out = {}
    for v, k in ks.items():
        ok, delay, why = judge(r, k, vdd, out_edge(cell, v), tc, None, 0.0, stop)
        assert ok, f"{cell} {corner}: reference capture of {v} failed: {why}"
        out[out_edge(cell, v)] = delay
    return out


def reference(cell, netlist, corner, s_clk, value, settled=False):
    """Our reference clk->output (ns) of the capture of `value` (D set long before) at CLK
    transition s_clk and the reference load: on a clocked register, or (settled) from the
    DC state."""
    if settled:
        return settled_clk_to_q(cell, netlist, corner, s_clk)[out_edge(cell, value)]
    return seq_clk_to_q(cell, netlist, corner, s_clk, ref_load(corner))[f"cell_{out_edge(cell, value)}"]


def constraint_runs(cell, netlist, corner, kind, d_edge, s_d, s_clk, offsets, tag):
    """Direct transients of a setup or hold constraint at the given offsets (ns), one instance
    each in one deck, each from its DC state (D at its first level, settled long before, as
    the reference). setup: D makes d_edge with its 50 % `o` before the CLK's 50 %; the
    register must take the new value. hold: D makes d_edge `o` after the CLK's 50 %; the
    register must take (and keep) the old value. Judged at the end of the window (SETTLE_BY).
    Returns {o: (passes, why)}."""
    vdd = CORNERS[corner]["vdd"]
    load = ref_load(corner)
    bc, ac = edge_extent(corner, "rise", s_clk)
    bd, ad = edge_extent(corner, d_edge, s_d)
    new = 1 if d_edge == "rise" else 0
    taken = new if kind == "setup" else 1 - new          # the value the capture must take
    ref = reference(cell, netlist, corner, s_clk, taken, settled=True)
    e = out_edge(cell, taken)
    reg = Register(cell, netlist, corner)
    runs, stop = {}, 0.0
    if kind == "setup":
        # the stated reference (library header): D's edge has ended D_SETUP before the clock
        # edge starts; its clk->output replaces the DC-settled one once the deck has run
        offsets = list(offsets) + [ad + bc + D_SETUP]
    for o in offsets:
        t_d = -o if kind == "setup" else o             # D's 50 % relative to the CLK's 50 %
        tc = T0 + max(bc, bd - t_d)
        k = reg.add([("rise", s_clk, tc)], 1 - new, [(d_edge, s_d, tc + t_d)], 1 - taken, load,
                    init=False)
        end = tc + (1 + LATE) * ref + SETTLE_BY
        if kind == "hold":
            end = max(end, tc + t_d + edge_reach(corner, d_edge, s_d, 0.95) + SETTLE_BY)
        runs[o] = (k, tc, end)
        stop = max(stop, end)
    r = reg.run(kind, f"{d_edge}_{s_d}_{s_clk}_{tag}", stop)
    if kind == "setup":
        k, tc, end = runs.pop(offsets[-1])
        ok, ref, why = judge(r, k, vdd, e, tc, None, 0.0, end)
        assert ok, f"{cell} {corner}: the setup reference run failed: {why}"
    return {o: judge(r, k, vdd, e, tc, ref, 0.0, end)[::2] for o, (k, tc, end) in runs.items()}


def mpw_runs(cell, netlist, corner, high, s, widths, tag):
    """Direct transients of a clock pulse of each width (50 % to 50 %, both edges of
    transition s): for each width two instances, one taking a 1 and one a 0 by that pulse
    (high: the pulse's rising edge captures; low: the rising edge that ends it). Returns
    {width: (both pass, why)}."""
    vdd = CORNERS[corner]["vdd"]
    load = ref_load(corner)
    br, ar = edge_extent(corner, "rise", s)
    bf, af = edge_extent(corner, "fall", s)
    reg = Register(cell, netlist, corner)
    runs, stop = {}, 0.0
    for w in widths:
        for v in (1, 0):
            ref = reference(cell, netlist, corner, s, v)
            if high:
                tc = bench_ready(corner) + br
                clk = [("rise", s, tc), ("fall", s, tc + w)]
                k = reg.add(clk, v, [], 1 - v, load)
                end = tc + max(w + af, (1 + LATE) * ref + SETTLE_BY)
            else:
                # a passive rising edge (stores 1 - v, = D), D moves to v with the clock high,
                # the clock falls and rises again after w
                t1 = bench_ready(corner) + br
                td = t1 + ar + QUIET + edge_extent(corner, "rise" if v else "fall", s)[0]
                tf = td + edge_extent(corner, "rise" if v else "fall", s)[1] + QUIET + bf
                tc = tf + w
                clk = [("rise", s, t1), ("fall", s, tf), ("rise", s, tc)]
                k = reg.add(clk, 1 - v, [("rise" if v else "fall", s, td)], 1 - v, load)
                end = tc + max(ar, (1 + LATE) * ref + SETTLE_BY)
            runs.setdefault(w, []).append((k, v, ref, tc, end, tc - (br if high else w + bf)))
            stop = max(stop, end)
    r = reg.run("mpw", f"{'high' if high else 'low'}_{s}_{tag}", stop)
    out = {}
    for w, items in runs.items():
        res = [judge(r, k, vdd, out_edge(cell, v), tc, ref, t_from, end)
               for k, v, ref, tc, end, t_from in items]
        out[w] = (all(x[0] for x in res), "; ".join(x[2] for x in res))
    return out


class Threshold:
    """Pass or fail of a constraint at an offset (or a pulse width), from direct transients
    (`run(offsets, tag) -> {x: (passes, why)}`, one deck per call), assumed monotone: every
    offset above one that passes passes, every offset below one that fails fails (checked on
    what is simulated). Offsets that this does not decide are simulated when asked."""

    def __init__(self, what, run, tol):
        self.what, self.run, self.tol = what, run, tol
        self.seen, self.decks = {}, 0

    def known(self, x):
        if any(ok and o <= x + 1e-9 for o, (ok, _) in self.seen.items()):
            return True
        if any(not ok and o >= x - 1e-9 for o, (ok, _) in self.seen.items()):
            return False
        return None

    def resolve(self, xs):
        todo = sorted({x for x in xs if self.known(x) is None})
        if todo:
            self.decks += 1
            self.seen.update(self.run(todo, f"d{self.decks}"))
            ok = [o for o, (p, _) in self.seen.items() if p]
            bad = [o for o, (p, _) in self.seen.items() if not p]
            assert not ok or not bad or min(ok) > max(bad), \
                f"{self.what}: not monotone: passes at {sorted(ok)}, fails at {sorted(bad)}"

    def passes(self, x):
        self.resolve([x])
        k = self.known(x)
        assert k is not None, f"{self.what}: {x} not decided"
        return k

    def bracket(self):
        """(the largest offset seen to fail, the smallest seen to pass)."""
        return (max((o for o, (p, _) in self.seen.items() if not p), default=None),
                min((o for o, (p, _) in self.seen.items() if p), default=None))


def threshold_problems(vals, ours):
    """Each value v: the register passes at v + tol and fails at v - tol (its tabulated
    limit is within tol of the true one, from either side)."""
    for k, th in ours.items():                        # one deck for what is not decided
        th.resolve([vals[k] + th.tol, vals[k] - th.tol])
    bad = []
    for k, th in ours.items():
        v = vals[k]
        if not th.passes(v + th.tol):
            bad.append(f"{k}: fails at {v + th.tol:.5f} ns (value {v:.5f} + tol {th.tol:.4f}): "
                       f"{th.seen.get(v + th.tol, ('', 'decided by monotony'))[1]}")
        if th.passes(v - th.tol):
            bad.append(f"{k}: passes at {v - th.tol:.5f} ns (value {v:.5f} - tol {th.tol:.4f})")
    return bad


def threshold_damages(vals, ours, partners):
    """x2, x0.5, just past the tolerance of our bracket on either side, and the partners
    swapped ([(label, a, b)])."""
    copies = []
    for k, th in ours.items():
        lo, hi = th.bracket()
        assert lo is not None and hi is not None, f"{k}: no bracket {th.seen}"
        for label, v in (("x2", vals[k] * 2), ("x0.5", vals[k] / 2),
                         ("+1.01tol", hi + 1.01 * th.tol), ("-1.01tol", lo - 1.01 * th.tol)):
            d = dict(vals)
            d[k] = v
            copies.append((f"{k} {label}", d))
    swaps = [(label, swapped(vals, a, b), (a, b)) for label, a, b in partners]
    return copies, swaps


def assert_threshold_damage_caught(vals, ours, copies, swaps):
    """The committed values pass; every damaged copy fails, except a factor of 2 on a value
    within twice its tolerance of 0, and a swap of partners whose values are within tolerance
    of each other (both swapped values pass our checks: they coincide). Returns the labels not
    caught."""
    assert threshold_problems(vals, ours) == [], threshold_problems(vals, ours)
    loose = []
    for label, d in copies:
        bad = threshold_problems(d, ours)
        if bad:
            print(f"  damaged {label} ({d[label.split()[0]]:.5f}): caught: {bad[0]}")
            continue
        k = label.split()[0]
        assert label.endswith(("x2", "x0.5")) and abs(vals[k]) <= 2 * ours[k].tol, \
            f"damage not caught: {label}: {d[k]}"
        loose.append(label)
    for label, d, (a, b) in swaps:
        bad = threshold_problems(d, ours)
        if bad:
            print(f"  damaged swap {label}: caught: {bad[0]}")
            continue
        loose.append(f"swap {label}")           # d passed: each partner within tol of the other's limit
    return loose


def constraint_entries(corner, cell, i, j):
    """{'<kind>_<edge>': value} of setup and hold at constraint point (i, j), and the
    indices."""
    info = seq_info(cell)
    ts = {t.attr("timing_type"): t for t in cell_group(corner, cell).one("pin", info["data"]).sub("timing")
          if t.attr("related_pin", "").strip('"') == info["clock"]}
    out = {}
    for kind in ("setup", "hold"):
        g = ts[f"{kind}_rising"]
        for e in ("rise", "fall"):
            i1, i2, rows = L.table(g.one(f"{e}_constraint"))
            out[f"{kind}_{e}"] = rows[i][j]
    return out, (i1[i], i2[j])


def mpw_entries(corner, cell, k):
    info = seq_info(cell)
    ts = [t for t in cell_group(corner, cell).one("pin", info["clock"]).sub("timing")
          if t.attr("timing_type") == "min_pulse_width"]
    assert len(ts) == 1, f"{cell}: {len(ts)} min_pulse_width groups"
    out = {}
    for e, which in (("rise", "high"), ("fall", "low")):
        i1, _, rows = L.table(ts[0].one(f"{e}_constraint"))
        out[which] = rows[0][k]
    return out, i1[k]


# setup and hold: one point of the constraint tables, (D transition index_1[i], CLK
# transition index_2[j]); both at the typical corner, hold (the SDFF's critical constraint,
# SPEC.yaml checks hold at the fast and typical corners) at every corner
CONSTRAINT_POINT = (0, 0)
MPW_POINT = 0


def _threshold(cell, netlist, corner, kind, edge, s_d, s_clk, value):
    tol = max(REL * abs(value), ABS_NS)
    return Threshold(f"{cell} {corner} {kind} {edge}",
                     lambda xs, tag: constraint_runs(cell, netlist, corner, kind, edge, s_d, s_clk, xs, tag),
                     tol)


def check_constraints(cell, netlist, corner, kind):
    """The setup or hold entries (rise and fall constraint) at CONSTRAINT_POINT: committed
    values pass, damaged copies fail (swaps: rise/fall, and with the other kind's values)."""
    vals, (s_d, s_clk) = constraint_entries(corner, cell, *CONSTRAINT_POINT)
    ours = {f"{kind}_{e}": _threshold(cell, netlist, corner, kind, e, s_d, s_clk, vals[f"{kind}_{e}"])
            for e in ("rise", "fall")}
    assert threshold_problems(vals, ours) == [], threshold_problems(vals, ours)
    partners = [(f"{kind} rise/fall", f"{kind}_rise", f"{kind}_fall")]
    partners += [(f"setup/hold {e}", f"setup_{e}", f"hold_{e}") for e in ("rise", "fall")]
    copies, swaps = threshold_damages(vals, ours, partners)
    loose = assert_threshold_damage_caught(vals, ours, copies, swaps)
    print(f"{cell} {corner} {kind} at (D {s_d}, CLK {s_clk}): committed {vals}; brackets "
          f"{ {k: th.bracket() for k, th in ours.items()} }; decks {sum(t.decks for t in ours.values())}; "
          f"not caught (within tolerance): {loose}")


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", cells_or_none(SEQ))
def test_sequential_setup(spice, cell, corner):
    """Setup (rise_constraint: D rising, fall_constraint: D falling) at one table point, every
    corner (SPEC.yaml sdff_targets' D to output reads setup at each): direct transients with D changing just outside the tabulated value (+ tol:
    the register must take the new value with clk->output at most 10 % over our reference)
    and just inside it (- tol: it must fail that). tol = the gate's (max(5 % of the value,
    2 ps)): a pass is exactly "the limit of our bench is within tol of the table"."""
    assert cell, "no sequential cell in the library"
    check_constraints(cell, str(spice[cell]), corner, "setup")


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", cells_or_none(SEQ))
def test_sequential_hold(spice, cell, corner):
    """Hold (rise_constraint: D rising after the edge, fall_constraint: falling) at one table
    point, every corner: D changing just outside the tabulated value (+ tol) the register
    keeps the old value, its output edge at most 10 % late, no extra crossing; just inside
    (- tol) it fails that."""
    assert cell, "no sequential cell in the library"
    check_constraints(cell, str(spice[cell]), corner, "hold")


@pytest.mark.parametrize("cell", cells_or_none(SEQ))
def test_sequential_min_pulse_width(spice, cell):
    """min_pulse_width high (rise_constraint) and low (fall_constraint) at one CLK transition,
    typical corner: pulses of the tabulated width + tol take both values with clk->output at
    most 10 % over our reference (a long pulse), pulses of width - tol fail that."""
    assert cell, "no sequential cell in the library"
    vals, s = mpw_entries(TYP, cell, MPW_POINT)
    nl = str(spice[cell])
    ours = {w: Threshold(f"{cell} mpw {w}", (lambda high: lambda xs, tag: mpw_runs(
        cell, nl, TYP, high, s, xs, tag))(w == "high"), max(REL * abs(vals[w]), ABS_NS))
        for w in ("high", "low")}
    assert threshold_problems(vals, ours) == [], threshold_problems(vals, ours)
    copies, swaps = threshold_damages(vals, ours, [("high/low", "high", "low")])
    loose = assert_threshold_damage_caught(vals, ours, copies, swaps)
    print(f"{cell} {TYP} at CLK {s}: committed {vals}; brackets "
          f"{ {k: th.bracket() for k, th in ours.items()} }; not caught (within tolerance): {loose}")


# ---------------------------------------------------------------- sequential leakage
def _raw_last(path):
    """{name: value} of the last point of an ASCII ngspice raw file (voltages: the node name)."""
    text = Path(path).read_text()
    var = re.search(r"Variables:\n(.*?)\nValues:", text, re.S).group(1).strip().splitlines()
    names = [v.split()[1] for v in var]
    vals = text.split("Values:")[1].split()
    last = [float(x) for x in vals[-len(names):]]
    return {n[2:-1] if n.startswith("v(") else n: x for n, x in zip(names, last)}


def seq_states(cell):
    """The 8 states (CLK, D, stored value) of a register."""
    return [(c, d, v) for c in (0, 1) for d in (0, 1) for v in (0, 1)]


@functools.lru_cache(maxsize=None)
def seq_leakage(cell, netlist, corner):
    """Our leakage (pW) of each state (CLK, D, stored value): (1) a transient brings one
    instance per state into it (from its DC state with the clock low; a CLK=1 state by a
    clock edge that stores what D holds, then D moves if the state wants it) and writes every
    node voltage at its end; (2) an operating point with static sources, those voltages as
    .nodeset (so that each latch and keeper stays in its basin): the power all sources of an
    instance deliver. The state must hold in the operating point (output at its level)."""
    vdd = CORNERS[corner]["vdd"]
    s0 = template_index(corner, "delay_7x7", 1)[0]
    b, a = edge_extent(corner, "rise", s0)
    t1 = bench_ready(corner) + b
    td = t1 + a + QUIET + edge_extent(corner, "fall", s0)[0]
    stop = td + edge_extent(corner, "fall", s0)[1] + 2 * QUIET + a
    states = seq_states(cell)
    reg = Register(cell, netlist, corner)
    for c, d, v in states:
        if c == 0:
            reg.add([], d, [], v, ref_load(corner))
        else:
            moves = [] if d == v else [("rise" if d else "fall", s0, td)]
            reg.add([("rise", s0, t1)], v, moves, v, ref_load(corner))
    lines = [f"* independent leakage states {cell} {corner}", header(corner).rstrip(), OPTIONS,
             *reg.body, ".ic " + " ".join(reg.ics), ".control",
             f"tran 1p {stop:.6f}n {stop - 0.002:.6f}n {TSTEP_MAX}",
             "set filetype=ascii", "write state.raw", ".endc", ".end", ""]
    rd = run_dir("indep", f"leakstate_{cell}_{corner}")
    ngspice("\n".join(lines), rd, "deck")
    v_end = _raw_last(rd / "state.raw")
    info = seq_info(cell)
    body, vecs, nodeset = [f".include {netlist}"], [], []
    for k, (c, d, v) in enumerate(states):
        node = {info["clock"]: f"clk{k}", info["data"]: f"d{k}", info["output"]: f"q{k}",
                "VDD": f"vdd{k}", "VSS": f"vss{k}"}
        body += [f"Vdd{k} vdd{k} 0 {vdd}", f"Vss{k} vss{k} 0 0", f"Vclk{k} clk{k} 0 {c * vdd}",
                 f"Vd{k} d{k} 0 {d * vdd}", f"X{k} {' '.join(node[p] for p in cdl_pins(cell))} {cell}"]
        vecs += [f"i(vdd{k})", f"i(vclk{k})", f"i(vd{k})", f"v(q{k})"]
        assert abs(v_end[f"q{k}"] - out_level(cell, corner, v)) < SETTLED_FRAC * vdd, \
            f"{cell}: state {(c, d, v)} not reached: output {v_end[f'q{k}']} V ({rd})"
    # every node of the instances (device-internal nodes, named n.<device>#..., are left out)
    nodeset = [f"v({n})={x:.6g}" for n, x in v_end.items()
               if re.fullmatch(r"(x\d+\..+|q\d+)", n) and not n.startswith("n.")]
    r = run_op(corner, "leak", f"{cell}_{corner}", body + [".nodeset " + " ".join(nodeset)], vecs)
    out = {}
    for k, (c, d, v) in enumerate(states):
        assert abs(r[f"v(q{k})"] - out_level(cell, corner, v)) < SETTLED_FRAC * vdd, \
            f"{cell}: state {(c, d, v)} lost in the operating point (output {r[f'v(q{k})']} V)"
        p = -(r[f"i(vdd{k})"] * vdd + r[f"i(vclk{k})"] * c * vdd + r[f"i(vd{k})"] * d * vdd)
        out[(c, d, v)] = p * 1e12
    return out


@pytest.mark.parametrize("cell", cells_or_none(SEQ))
def test_sequential_leakage(spice, cell):
    """leakage_power per `when` state (CLK, D, output) and cell_leakage_power (their mean),
    typical corner, against our operating points."""
    assert cell, "no sequential cell in the library"
    info = seq_info(cell)
    lk = seq_leakage(cell, str(spice[cell]), TYP)
    ours = {frozenset({info["clock"]: c, info["data"]: d,
                       info["output"]: v ^ int(info["inverted"])}.items()): p
            for (c, d, v), p in lk.items()}
    ours["cell"] = sum(lk.values()) / len(lk)
    vals = leak_entries(TYP, cell)
    copies, swaps = leak_damages(vals, ours)
    coinciding = assert_damage_caught(leak_problems, vals, ours, copies, swaps)
    # a swap of the two states shows only where ours differ by more than twice the tolerance
    # (assert_damage_caught allowed it only then): a delay cell's two states leak alike
    print(f"{cell} {TYP}: ours {ours}, committed {vals}; states alike within tolerance: {coinciding}")


# ---------------------------------------------------------------- sequential pin capacitance
def pin_charge_cap(r, src, k, start, tn, vdd, c, edge):
    """pF: the charge source `src` of instance k delivers from the edge's start to its 50 %
    point, over the voltage it has moved by then."""
    q = r.charge(src, k, start, tn)
    frac = c[f"input_threshold_pct_{edge}"]
    moved = vdd * (frac if edge == "rise" else 1.0 - frac)
    return (q if edge == "rise" else -q) / moved * 1e12


@functools.lru_cache(maxsize=None)
def seq_pin_caps(cell, netlist, corner, pin):
    """Our pin capacitances of the clock (pin 'clock') or the data pin ('data') at every delay
    index_1 transition, by the definition: CLK rising edges with the output quiet (stored
    value = D, both values) and rising edges that capture (both values, at the reference
    load; counted where the register takes both), CLK falling edges with the output quiet
    (both values); D edges with the clock low (rising with 0 stored, falling with 1). Decks
    of two instances, both edges at one time: quiet CLK rises, D edges (stop at their 50 %
    point), captures (stop when a working capture has crossed), CLK falls after a
    first-index rising edge (no init: that edge clocks it). Returns {'rise': [pF], 'fall': [..]}."""
    vdd, c = CORNERS[corner]["vdd"], conv(corner)
    i1 = template_index(corner, "delay_7x7", 1)
    load = ref_load(corner)
    ready = bench_ready(corner)
    out = {"rise": [], "fall": []}
    for n, s in enumerate(i1):
        ext = {e: edge_extent(corner, e, s) for e in ("rise", "fall")}
        tn = ready + max(b for b, _ in ext.values())
        if pin == "data":
            # as the header states: a clock pulse of this transition (rise, fall), then the D
            # edge starting D_QUIET after the clock's fall has made D_AFTER_FRAC of its swing
            t_up = ready + ext["rise"][0]
            t_dn = t_up + ext["rise"][1] + QUIET + ext["fall"][0]
            td = t_dn + edge_reach(corner, "fall", s, D_AFTER_FRAC) + D_QUIET
            reg = Register(cell, netlist, corner)
            kd, tds = {}, {}
            for e in ("rise", "fall"):
                tds[e] = td + ext[e][0]
                kd[e] = reg.add([("rise", s, t_up), ("fall", s, t_dn)], 0 if e == "rise" else 1,
                                [(e, s, tds[e])], 0 if e == "rise" else 1, load, currents=True)
            r = reg.run("pincap", f"d_{n}", max(tds.values()) + 0.01)
            for e, k in kd.items():
                out[e].append(pin_charge_cap(r, "d", k, tds[e] - ext[e][0], tds[e], vdd, c, e))
            continue
        # quiet CLK rises
        reg = Register(cell, netlist, corner)
        kr = [reg.add([("rise", s, tn)], v, [], v, load, currents=True) for v in (0, 1)]
        r = reg.run("pincap", f"quiet_{n}", tn + 0.01)
        for k in kr:
            out["rise"].append(pin_charge_cap(r, "clk", k, tn - ext["rise"][0], tn, vdd, c, "rise"))
        # captures
        reg = Register(cell, netlist, corner)
        kc = {v: reg.add([("rise", s, tn)], v, [], 1 - v, load, currents=True) for v in (0, 1)}
        stop = tn + CAPTURE_WITHIN + 0.5 * s
        r = reg.run("pincap", f"capture_{n}", stop)
        if all(judge(r, k, vdd, out_edge(cell, v), tn, None, 0.0, stop)[0] for v, k in kc.items()):
            for k in kc.values():
                out["rise"].append(pin_charge_cap(r, "clk", k, tn - ext["rise"][0], tn, vdd, c, "rise"))
        # quiet CLK falls, after a first-index rising edge
        s0 = i1[0]
        t_up = T0 + edge_extent(corner, "rise", s0)[0]
        tf = t_up + edge_extent(corner, "rise", s0)[1] + QUIET + ext["fall"][0]
        reg = Register(cell, netlist, corner)
        kf = [reg.add([("rise", s0, t_up), ("fall", s, tf)], v, [], v, load, currents=True, init=False)
              for v in (0, 1)]
        r = reg.run("pincap", f"fall_{n}", tf + 0.01)
        for k in kf:
            out["fall"].append(pin_charge_cap(r, "clk", k, tf - ext["fall"][0], tf, vdd, c, "fall"))
    return out


def pin_cap_entries(corner, cell, pin):
    p = cell_group(corner, cell).one("pin", pin)
    out = {"capacitance": float(p.attr("capacitance"))}
    for e in ("rise", "fall"):
        out[f"{e}_capacitance"] = float(p.attr(f"{e}_capacitance"))
        out[f"{e}_min"], out[f"{e}_max"] = L.numbers(" ".join(p.cplx(f"{e}_capacitance_range")))
    return out


@pytest.mark.parametrize("pin", ["clock", "data"])
@pytest.mark.parametrize("cell", cells_or_none(SEQ))
def test_sequential_pin_capacitance(spice, cell, pin):
    """The clock's and the data pin's capacitance, rise/fall_capacitance (means over the
    edges the definition names) and their ranges, typical corner."""
    assert cell, "no sequential cell in the library"
    name = seq_info(cell)[pin]
    caps = seq_pin_caps(cell, str(spice[cell]), TYP, pin)
    ours = cap_ours({(e, n): v for e in ("rise", "fall") for n, v in enumerate(caps[e])})
    vals = pin_cap_entries(TYP, cell, name)
    copies, swaps = cap_damages(vals, ours)
    coinciding = assert_damage_caught(cap_problems, vals, ours, copies, swaps)
    print(f"{cell} {TYP} {name}: ours { {k: round(v, 7) for k, v in ours.items() if 'points' not in k} } "
          f"(points rise {[round(v, 7) for v in caps['rise']]}, fall {[round(v, 7) for v in caps['fall']]}), "
          f"committed {vals}; swaps within tolerance: {coinciding}")


# ---------------------------------------------------------------- sequential internal power
SEQ_POWER_POINT = (1, REF_LOAD)      # (CLK transition index_1[1], load index_2[1])
PASSIVE_POINT = 1                    # CLK transition index_1[1]


def rail_energy(r, k, a, b, vdd):
    """J: VDD x the mean of the charge entering through VDD and leaving through VSS."""
    return vdd * (r.charge("vdd", k, a, b) + r.charge("vss", k, a, b)) / 2


@functools.lru_cache(maxsize=None)
def seq_internal_energy(cell, netlist, corner, point=SEQ_POWER_POINT):
    """Our internal energy (pJ) of the output edges at one point of the 7x7 (CLK transition,
    load): two instances from their DC states, one CLK rising edge; window from the edge's
    start until the output has settled (within 0.1 % of VDD, checked), the clock staying
    high: rail energy - C_load VDD^2 / 2 - our cell leakage (mean of the states) x window."""
    vdd = CORNERS[corner]["vdd"]
    s = template_index(corner, "delay_7x7", 1)[point[0]]
    load = template_index(corner, "delay_7x7", 2)[point[1]]
    b, a = edge_extent(corner, "rise", s)
    tc = bench_ready(corner) + b
    stop = tc + a + 1.0 + 30.0 * load
    reg = Register(cell, netlist, corner)
    ks = {v: reg.add([("rise", s, tc)], v, [], 1 - v, load, currents=True) for v in (1, 0)}
    r = reg.run("qpower", f"{point[0]}_{point[1]}", stop)
    lk = seq_leakage(cell, netlist, corner)
    p_leak = sum(lk.values()) / len(lk) * 1e-12
    out = {"slew": s, "load": load}
    for v, k in ks.items():
        e = out_edge(cell, v)
        end = value_at(r.t, r.q(k), stop)
        assert abs(end - out_level(cell, corner, v)) < SETTLE_ABS * vdd, f"{cell}: output {end} V at {stop} ns"
        energy = rail_energy(r, k, tc - b, stop, vdd) - load * 1e-12 * vdd ** 2 / 2 \
            - p_leak * (stop - tc + b) * 1e-9
        out[f"{e}_power"] = energy * 1e12
    return out


@pytest.mark.parametrize("cell", cells_or_none(SEQ))
def test_sequential_output_internal_power(spice, cell):
    """internal_power of the output related to the clock (rise_power: the output rises,
    fall_power: it falls) at one point of the table, typical corner."""
    assert cell, "no sequential cell in the library"
    info = seq_info(cell)
    ours = seq_internal_energy(cell, str(spice[cell]), TYP)
    vals = power_entries(TYP, cell, info["output"], info["clock"], ours["slew"], ours["load"])
    copies, swaps = power_damages(vals, ours)
    coinciding = assert_damage_caught(power_problems, vals, ours, copies, swaps)
    print(f"{cell} {TYP} at ({ours['slew']} ns, {ours['load']} pF): ours {ours}, committed {vals}; "
          f"swaps within tolerance: {coinciding}")


@functools.lru_cache(maxsize=None)
def seq_passive_energy(cell, netlist, corner, k=PASSIVE_POINT):
    """Our passive energy (pJ) of the clock's edges at transition index_1[k] with the output
    quiet, for each stored value (D holding it): from the DC state the clock rises, stays
    high, falls, stays low; each edge's window from its start to the next one's (or the end):
    rail energy - our cell leakage x window. Returns {stored: {'rise_power', 'fall_power'}}."""
    vdd = CORNERS[corner]["vdd"]
    s = template_index(corner, "delay_7x7", 1)[k]
    br, ar = edge_extent(corner, "rise", s)
    bf, af = edge_extent(corner, "fall", s)
    t_r = bench_ready(corner) + br
    t_f = t_r + ar + 2 * QUIET + bf
    stop = t_f + af + 2 * QUIET
    reg = Register(cell, netlist, corner)
    ks = {v: reg.add([("rise", s, t_r), ("fall", s, t_f)], v, [], v, ref_load(corner), currents=True)
          for v in (0, 1)}
    r = reg.run("passive", f"{k}", stop)
    lk = seq_leakage(cell, netlist, corner)
    p_leak = sum(lk.values()) / len(lk) * 1e-12
    out = {"slew": s}
    for v, kk in ks.items():
        assert not crossings(r.t, r.q(kk), vdd / 2), f"{cell}: the output switched on a passive edge"
        out[v] = {}
        for e, (a, b) in (("rise", (t_r - br, t_f - bf)), ("fall", (t_f - bf, stop))):
            out[v][f"{e}_power"] = (rail_energy(r, kk, a, b, vdd) - p_leak * (b - a) * 1e-9) * 1e12
    return out


@pytest.mark.parametrize("cell", cells_or_none(SEQ))
def test_sequential_clock_passive_power(spice, cell):
    """internal_power of the clock pin (passive: `when` the output does not switch), rise and
    fall, for each `when` state, at one transition, typical corner."""
    assert cell, "no sequential cell in the library"
    info = seq_info(cell)
    ours_all = seq_passive_energy(cell, str(spice[cell]), TYP)
    groups = [g for g in cell_group(TYP, cell).one("pin", info["clock"]).sub("internal_power")]
    assert len(groups) == 2, f"{cell}: {len(groups)} internal_power groups on {info['clock']}"
    vals, ours = {}, {}
    for g in groups:
        st = parse_when(g.attr("when").strip('"'))
        assert set(st) == {info["data"], info["output"]}, st
        stored = st[info["output"]] ^ int(info["inverted"])
        assert st[info["data"]] == stored, f"when {st}: D differs from the stored value (not passive)"
        for e in ("rise", "fall"):
            i1, _, rows = L.table(g.one(f"{e}_power"))
            vals[f"{e}_power_{stored}"] = interp1(i1, rows[0], ours_all["slew"])
            ours[f"{e}_power_{stored}"] = ours_all[stored][f"{e}_power"]
    keys = sorted(ours)
    copies = [c for k in keys for c in scaled_and_shifted(vals, ours, k)]
    swaps = [(f"rise/fall stored {v}", swapped(vals, f"rise_power_{v}", f"fall_power_{v}"),
              (f"rise_power_{v}", f"fall_power_{v}"), 0.0) for v in (0, 1)]
    swaps += [(f"when states ({e})", swapped(vals, f"{e}_power_0", f"{e}_power_1"),
               (f"{e}_power_0", f"{e}_power_1"), 0.0) for e in ("rise", "fall")]
    problems = lambda v, o: [f"{k}: {v[k]:.6g} pJ against ours {o[k]:.6g}" for k in keys if off(v[k], o[k])]  # noqa: E731
    coinciding = assert_damage_caught(problems, vals, ours, copies, swaps)
    print(f"{cell} {TYP} at CLK {ours_all['slew']} ns: ours {ours}, committed {vals}; "
          f"swaps within tolerance: {coinciding}")


# ---------------------------------------------------------------- CLK max_transition
def maxtran_runs(cell, netlist, corner, transitions, tag):
    """{x: (works, why)} where x = -transition: the register takes a 1 and a 0 (two
    instances) at clock transition -x (reference load), judged without a delay limit. Offsets
    are negated so that 'passing' lies above (the Threshold convention)."""
    vdd = CORNERS[corner]["vdd"]
    load = ref_load(corner)
    reg = Register(cell, netlist, corner)
    runs, stop = {}, 0.0
    for x in transitions:
        s = -x
        b, a = edge_extent(corner, "rise", s)
        tc = reg.ready + b
        end = tc + a + 0.6 + 20.0 * load
        runs[x] = [(reg.add([("rise", s, tc)], v, [], 1 - v, load), v, tc, end) for v in (1, 0)]
        stop = max(stop, end)
    r = reg.run("maxtran", tag, stop)
    out = {}
    for x, items in runs.items():
        res = [judge(r, k, vdd, out_edge(cell, v), tc, None, 0.0, end) for k, v, tc, end in items]
        out[x] = (all(q[0] for q in res), "; ".join(q[2] for q in res))
    return out


@pytest.mark.parametrize("cell", cells_or_none(SEQ))
def test_sequential_clock_max_transition(spice, cell):
    """The CLK pin's max_transition (the largest clock transition at which the register still
    takes both values), typical corner: the register works at max_transition x (1 - rel) and,
    unless it is the library default, fails at x (1 + rel) (the rel part of the gate). D's
    max_transition is the library default (SPEC.yaml)."""
    assert cell, "no sequential cell in the library"
    info = seq_info(cell)
    g = cell_group(TYP, cell)
    default = float(spec()["liberty"]["max_transition_ns"])
    v_d = float(g.one("pin", info["data"]).attr("max_transition"))
    d_problems = lambda x: [] if abs(x - default) <= AREA_REL * default else [f"D max_transition {x}"]  # noqa: E731
    assert d_problems(v_d) == []
    for x in (2 * v_d, v_d / 2, default * (1 + 1.01 * REL), default * (1 - 1.01 * REL)):
        assert d_problems(x), x
    v = float(g.one("pin", info["clock"]).attr("max_transition"))
    assert 0 < v <= default, v
    nl = str(spice[cell])
    th = Threshold(f"{cell} CLK max_transition", lambda xs, tag: maxtran_runs(cell, nl, TYP, xs, tag), 0.0)
    i1 = template_index(TYP, "delay_7x7", 1)

    def problems(vals, _):
        x = vals["max_transition"]
        if not i1[0] <= x <= default:
            return [f"max_transition {x} outside {i1[0]}..{default}"]
        bad = []
        lo = -x * (1 - REL)
        th.resolve([lo] + ([-min(x * (1 + REL), default)] if x < default else []))
        if not th.passes(lo):
            bad.append(f"fails at {x * (1 - REL):.4f} ns")
        if x < default and th.passes(-min(x * (1 + REL), default)):
            bad.append(f"works at {min(x * (1 + REL), default):.4f} ns")
        return bad
    vals = {"max_transition": v}
    assert problems(vals, None) == [], problems(vals, None)
    fail_x, work_x = th.bracket()             # in -transition: (largest failing, smallest working)
    t_work = -work_x                          # the largest transition seen to work
    t_fail = None if fail_x is None else -fail_x    # the smallest seen to fail
    copies = [("x2", {"max_transition": v * 2}), ("x0.5", {"max_transition": v / 2}),
              ("-1.01tol", {"max_transition": t_work / (1 + 1.01 * REL)}),
              ("+1.01tol", {"max_transition": (t_fail if t_fail else default) / (1 - 1.01 * REL)})]
    loose = []
    for label, d in copies:
        bad = problems(d, None)
        if bad:
            print(f"  damaged {label} ({d['max_transition']:.4f}): caught: {bad[0]}")
            continue
        # x2 of a value whose double passes the library default is the default: allowed only
        # when the register works up to the default (no limit to catch)
        assert d["max_transition"] >= default and t_fail is None, f"damage not caught: {label} {d}"
        loose.append(label)
    print(f"{cell} {TYP}: CLK max_transition {v}; works at {t_work}, fails at {t_fail}; "
          f"not caught: {loose}")


# ---------------------------------------------------------------- tie cells
@functools.lru_cache(maxsize=None)
def tie_op(cell, netlist, corner):
    """Our unloaded operating point of a tie cell: ({output: volts}, leakage pW)."""
    vdd = CORNERS[corner]["vdd"]
    pi = pininfo(cell)
    outs = [p for p, k in pi.items() if k == "O"]
    node = {p: {"VDD": "sup", "VSS": "0"}.get(p, f"o_{p.lower()}") for p in pi}
    body = [f".include {netlist}", f"Vsup sup 0 {vdd}", f"Xtie {' '.join(node[p] for p in pi)} {cell}"]
    r = run_op(corner, "tie", f"{cell}_{corner}", body,
               ["i(vsup)"] + [f"v({node[p]})" for p in outs])
    return {p: r[f"v({node[p]})"] for p in outs}, -r["i(vsup)"] * vdd * 1e12


def tie_entries(corner, cell):
    """{'leak': cell_leakage_power, 'fn': {pin: function}, 'extra': [groups that must not be]}."""
    g = cell_group(corner, cell)
    out = {"leak": float(g.attr("cell_leakage_power", "nan")), "fn": {}, "extra": []}
    out["extra"] += [f"leakage_power {lp.attr('when')}" for lp in g.sub("leakage_power")]
    out["extra"] += [s.kind for s in g.groups if s.kind in ("timing", "internal_power", "ff", "latch")]
    for p in g.sub("pin"):
        name = p.args[0]
        if p.attr("direction", "").strip('"') != "output":
            out["extra"].append(f"pin {name} ({p.attr('direction')})")
        out["fn"][name] = p.attr("function", "").strip('"')
        out["extra"] += [f"pin {name}: {s.kind}" for s in p.groups if s.kind in ("timing", "internal_power")]
    return out


def tie_problems(vals, ours):
    bad = list(vals["extra"])
    if off(vals["leak"], ours["leak"]):
        bad.append(f"cell_leakage_power {vals['leak']:.6g} pW against ours {ours['leak']:.6g}")
    if sorted(vals["fn"]) != sorted(ours["fn"]):
        bad.append(f"output pins {sorted(vals['fn'])}, ours {sorted(ours['fn'])}")
    bad += [f"pin {p}: function {vals['fn'][p]!r}, ours {f!r}" for p, f in ours["fn"].items()
            if vals["fn"].get(p) != f]
    return bad


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", cells_or_none(TIE))
def test_tie_cell_leakage_and_functions(spice, cell, corner):
    """Our figures: the outputs' levels (function "1" above VDD / 2, "0" below) and the supply's
    power of the unloaded cell. Damaged copies: the leakage x2, x0.5, ours +- 1.01 tol; the two
    outputs' functions swapped; a timing group on an output."""
    assert cell, "no tie cell in the library"
    volts, leak = tie_op(cell, str(spice[cell]), corner)
    vdd = CORNERS[corner]["vdd"]
    ours = {"leak": leak, "fn": {p: "1" if v > vdd / 2 else "0" for p, v in volts.items()}}
    vals = tie_entries(corner, cell)
    assert tie_problems(vals, ours) == [], tie_problems(vals, ours)
    copies = []
    t = tol_of(ours["leak"])
    for label, v in (("x2", vals["leak"] * 2), ("x0.5", vals["leak"] / 2),
                     ("+1.01tol", ours["leak"] + 1.01 * t), ("-1.01tol", ours["leak"] - 1.01 * t)):
        copies.append((f"leakage {label}", {**vals, "leak": v}))
    pins_ = sorted(vals["fn"])
    copies.append(("functions swapped",
                   {**vals, "fn": {p: vals["fn"][q] for p, q in zip(pins_, reversed(pins_))}}))
    copies.append(("a timing group", {**vals, "extra": vals["extra"] + ["pin X: timing"]}))
    for label, d in copies:
        bad = tie_problems(d, ours)
        assert bad, f"damage not caught: {label}"
        print(f"  damaged {label}: caught: {bad[0]}")
    print(f"{cell} {corner}: ours {ours} (levels {volts}), committed leakage {vals['leak']}")

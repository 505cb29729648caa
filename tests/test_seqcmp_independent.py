"""An independent check of lib/sequential.yaml's clock to output (our registers beside the kit's
flip-flop) and of SPEC's ratio made from it (onslew.reports.seqcmp.clk_to_out).

What is checked, for every cell of seqcmp.cells() at every corner of SPEC.yaml
sdff_targets.clk_to_out_corners:
  1. each of the four figures (ours and the kit's, output rising and falling) against a
     transient written here, within SPEC.yaml gates.arc_resim_vs_table
     (max(rel x |independent|, abs_ns));
  2. seqcmp.clk_to_out(doc, corner) of the committed document: its ratio within rel of ours
     (the greater of our cell's two edges over the greater of the kit's two, measured here),
     and the edges it names (ours_edge, kit_edge) equal to the worst edges measured here
     wherever a cell's two edges differ by more than the tolerance;
  3. the check bites (test_clk_to_out_check_catches_damage): a copy of the document with one
     figure x2 or x0.5 fails; ours' edges swapped and the kit's edges swapped fail wherever
     the two edges measured here differ by more than twice the tolerance (else printed); two
     wrong ratios built here from the committed figures, min over edges instead of max and
     edge by edge (max over e of ours[e] / kit[e], the pairing bug that gave 0.876 for 0.833),
     must lie further than rel from ours, or the test fails saying the check cannot tell them
     (edge by edge excepted where the kit's edges are alike: see below).

"Independent": the bench (deck, stimulus, instance wiring, windows, crossings, delay) is
written here; onslew.sim.clkq, onslew.sim.seq and onslew.char.* are not used. Shared, and
so not checked here: the Magic R+C extraction (ours: the `spice` fixture, between taps; the
kit cell alone: onslew.tools.extract.extract_top with the kit CDL's pins, as seqcmp.measure
extracts it), ngspice and its header/options (onslew.sim.spice: header, OPTIONS, TSTEP_MAX,
ngspice, which adds `set num_threads=1`), onslew.sim.waves.read_wrdata, the cell descriptions
(clock, data, output, inverted, compare_with with its ties), the SPEC (corners, load_ff,
gates), the Liberty reader. Read here from the kit's Liberty (never from
onslew.pdk.conventions): thresholds, derate, the input transition (index_1[0] of the kit
flip-flop's CLK->output cell_rise table, typ: 0.0186 ns, the same at every compared corner,
which seqcmp's bench also uses), and whether the kit's output is the ff's true or
complemented variable.

Bench (per deck: one cell at one corner, two instances, each with its own supply, clock and
data sources): linear ramps whose 20-80 % time is that transition; the clock rises at
T_CLK1 (stores the opposite of the value under test; D has been there since the DC point),
falls CLK_HIGH later, rises again at T_CLK2; D moves to the value under test D_LEAD before the
second clock edge. Instance 0 takes a 1 (D rising), instance 1 a 0 (D falling). The output
under comparison carries SPEC.yaml sdff_targets.load_ff; any other output of the cell is left
open; the kit's other inputs are tied as compare_with.ties say. Delay: the clock's crossing of
input_threshold_pct_rise to the output's crossing of output_threshold_pct_<edge> (read from the
waveforms). Each capture must: hold the stored value's rail (within SETTLED_FRAC x VDD) just
before the second clock edge, cross the threshold exactly once between the first capture's
settling and the end, in the expected direction, after the clock, and end within
SETTLED_FRAC x VDD of the new rail.

The edge-by-edge ratio differs from SPEC's by the kit's worst edge over the kit's edge at our
worst edge, i.e. by how far apart the kit's two edges are; where that is within rel (the kit's
edges 2.9 % apart at slow_1p08V_125C against rel 5 %, measured), neither the ratio nor the
edges named can tell the two: test_clk_to_out_check_catches_damage allows that only where the
kit's two edges measured here lie within twice the tolerance of each other, prints it, and
leaves the pairing to the kitfree tests on unequal edges (tests/test_seqcmp.py,
tests/test_release.py); min over edges it must reject everywhere.

Cost (2 cells x 2 corners): 12.2 s CPU by `python3 -m pytest -p no:cacheprovider
tests/test_seqcmp_independent.py` alone, one worker, on a clean clone of 4a904ab: 6 transients
(our two cells at two corners, ~2 s each; the kit cell at two corners, ~3.5 s each, shared by
both cells), the kit cell's extraction (one per session), and the `spice` fixture's build and
extraction of our cells (shared with other tests in a full run).
"""
import copy
import functools

import pytest

from onslew.library.cells import desc
from onslew.library.netlist import pins, subckt_pins
from onslew.pdk import liberty as L
from onslew.pdk.kit import KIT_CDL, KIT_GDS, KIT_LIB, kit_path
from onslew.pdk.spec import CORNERS, gate, spec
from onslew.reports import seqcmp
from onslew.sim.spice import OPTIONS, TSTEP_MAX, header, ngspice
from onslew.sim.waves import read_wrdata
from onslew.tools.extract import extract_top
from onslew.tools.runs import run_dir
from indepwave import crossings, value_at   # the independent benches' waveform readings

TARGETS = spec()["sdff_targets"]
CMP_CORNERS = list(TARGETS["clk_to_out_corners"])
TYP = next(iter(CORNERS))              # SPEC.yaml lists the typical corner first
GATE = gate("arc_resim_vs_table")
REL, ABS_NS = float(GATE["rel"]), float(GATE["abs_ns"])
EDGES = ("rise", "fall")               # of the output
CELLS = seqcmp.cells()

# bench times, ns
T_CLK1 = 0.2          # first rising clock ramp starts (the DC point is at t = 0)
CLK_HIGH = 0.6        # from the start of the rise to the start of the fall
T_CLK2 = 1.6          # second rising clock ramp starts
D_LEAD = 0.5          # D's ramp starts this long before the second clock ramp
SETTLED_BY = 0.85     # the first capture has settled this long after T_CLK1 (before D moves)
STOP = T_CLK2 + 1.0   # the slow corner's clk->out is ~0.37 ns
SETTLED_FRAC = 0.05   # of VDD: how near its rail the output must be before and after


# ---------------------------------------------------------------- the kit's Liberty
@functools.lru_cache(maxsize=None)
def kit_liberty(corner):
    return L.read(kit_path(KIT_LIB.format(corner=corner)))


def kit_conv(corner):
    """Thresholds (fractions) and derate from the kit Liberty's header; its time unit is ns."""
    lib = kit_liberty(corner)
    assert lib.attr("time_unit", "").strip('"') == "1ns", lib.attr("time_unit")
    out = {k: float(v) / 100.0 for k, v in lib.attrs if k.endswith("_pct_rise") or k.endswith("_pct_fall")}
    out["derate"] = float(lib.attr("slew_derate_from_library"))
    return out


def kit_clk_out_table(corner, kit, clock, output):
    g = kit_liberty(corner).one("cell", kit).one("pin", output)
    ts = [t for t in g.sub("timing") if t.attr("related_pin", "").strip('"') == clock
          and t.attr("timing_type", "").strip('"') == "rising_edge"]
    assert len(ts) == 1, f"{kit}/{output}: {len(ts)} rising_edge timing groups related to {clock}"
    return ts[0].one("cell_rise")


def input_slew(corner, kit, clock, output):
    """The input transition (20-80 %, ns): index_1[0] of the kit flip-flop's CLK->output
    cell_rise table at typ; the corner's own table must start at the same value (seqcmp's bench
    takes the corner's), else the figures would not be comparable."""
    s = L.table(kit_clk_out_table(TYP, kit, clock, output))[0][0]
    s_c = L.table(kit_clk_out_table(corner, kit, clock, output))[0][0]
    assert abs(s - s_c) < 1e-9, f"{kit}: first input transition {s_c} ns at {corner}, {s} at {TYP}"
    return s


def kit_inverted(kit, output, data):
    """True when the kit cell's `output` is the ff's complemented variable (next_state D)."""
    g = kit_liberty(TYP).one("cell", kit)
    ff = g.one("ff")
    assert ff.attr("next_state", "").strip('"') == data, f"{kit}: ff next_state {ff.attr('next_state')}"
    fn = g.one("pin", output).attr("function", "").strip('"').strip()
    assert fn in ff.args, f"{kit}/{output}: function {fn!r} is neither of the ff's {ff.args}"
    return fn == ff.args[1]


def kit_other_outputs(kit, output):
    g = kit_liberty(TYP).one("cell", kit)
    return frozenset(p.args[0] for p in g.sub("pin")
                     if p.attr("direction", "").strip('"') == "output" and p.args[0] != output)


@functools.lru_cache(maxsize=None)
def kit_netlist(kit):
    """The kit cell extracted alone (once per session): (path, subckt, pins of the kit CDL)."""
    kit_pins = subckt_pins(kit_path(KIT_CDL), kit)
    path = extract_top(kit_path(KIT_GDS), kit, kit_pins, name=f"indep_seqcmp_{kit}")
    return str(path), f"{kit}_rc", tuple(kit_pins)


# ---------------------------------------------------------------- the bench
def pwl(pts):
    return "PWL(" + " ".join(f"{t:.6f}n {v:.6g}" for t, v in pts) + ")"


def nodes(pin_order, k, clock, data, output, ties, open_outputs):
    """{pin: node} of instance k; a pin not placed is an error."""
    out = {}
    for p in pin_order:
        if p == clock:
            out[p] = f"clk{k}"
        elif p == data:
            out[p] = f"d{k}"
        elif p == output:
            out[p] = f"q{k}"
        elif p in ties:
            assert ties[p] in ("VDD", "VSS"), f"tie {p} to {ties[p]}"
            out[p] = f"vdd{k}" if ties[p] == "VDD" else "0"
        elif p in ("VDD", "VPWR"):
            out[p] = f"vdd{k}"
        elif p in ("VSS", "VGND"):
            out[p] = "0"
        elif p in open_outputs:
            out[p] = f"open{k}_{p}"
        else:
            raise AssertionError(f"pin {p} has no place on the bench (pins {pin_order})")
    return out


@functools.lru_cache(maxsize=None)
def clk_to_out(subckt, netlist, pin_order, clock, data, output, ties, open_outputs, inverted,
               slew, corner):
    """{'rise': ns, 'fall': ns} of the output's edges (see the module docstring), and
    {'D rise'|'D fall': (output edge, ns)} for the printout."""
    vdd = CORNERS[corner]["vdd"]
    c = kit_conv(corner)
    ties = dict(ties)
    load = float(TARGETS["load_ff"]) * 1e-15
    body, vecs, want = [f".include {netlist}"], [], {}
    # linear ramps, 0-100 %: the lower-upper threshold time is slew x derate
    ramp = {e: slew * c["derate"] / (c[f"slew_upper_threshold_pct_{e}"] - c[f"slew_lower_threshold_pct_{e}"])
            for e in EDGES}
    rr, rf = ramp["rise"], ramp["fall"]
    for k, v in enumerate((1, 0)):                 # instance 0 takes a 1, instance 1 a 0
        clk = [(0.0, 0.0), (T_CLK1, 0.0), (T_CLK1 + rr, vdd), (T_CLK1 + CLK_HIGH, vdd),
               (T_CLK1 + CLK_HIGH + rf, 0.0), (T_CLK2, 0.0), (T_CLK2 + rr, vdd)]
        td, rd = T_CLK2 - D_LEAD, ramp["rise" if v else "fall"]
        d = [(0.0, (1 - v) * vdd), (td, (1 - v) * vdd), (td + rd, v * vdd)]
        n = nodes(pin_order, k, clock, data, output, ties, open_outputs)
        body += [f"Vdd{k} vdd{k} 0 {vdd}", f"Vclk{k} clk{k} 0 {pwl(clk)}", f"Vd{k} d{k} 0 {pwl(d)}",
                 f"X{k} {' '.join(n[p] for p in pin_order)} {subckt}", f"Cl{k} q{k} 0 {load:g}"]
        vecs += [f"v(clk{k})", f"v(q{k})"]
        want[k] = ("rise" if bool(v) != bool(inverted) else "fall", v)
    deck = [f"* independent clk->out {subckt} {corner} slew {slew} ns load {load:g} F",
            header(corner).rstrip(), OPTIONS, *body,
            ".control", "set wr_singlescale", "set wr_vecnames",   # ngspice() adds num_threads=1
            f"tran 1p {STOP + 0.1:.6f}n 0 {TSTEP_MAX}",
            "wrdata w.txt " + " ".join(vecs), ".endc", ".end", ""]
    rdir = run_dir("indep_seqcmp", f"{subckt}_{corner}")
    ngspice("\n".join(deck), rdir, "deck")
    assert "set num_threads=1" in (rdir / "deck.sp").read_text()
    t, w = read_wrdata(rdir / "w.txt", vecs)
    t = [x * 1e9 for x in t]
    out, by_d = {}, {}
    for k, (edge, v) in want.items():
        q, ck = w[f"v(q{k})"], w[f"v(clk{k})"]
        where = f"{subckt} {corner} {rdir}: D {'rising' if v else 'falling'} (output {edge})"
        t_ck = [tc for tc, e in crossings(t, ck, c["input_threshold_pct_rise"] * vdd)
                if e == "rise" and tc > T_CLK2 - 0.1]
        assert len(t_ck) == 1, f"{where}: clock crossings {t_ck}"
        start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        before = value_at(t, q, T_CLK2 - 0.01)
        assert abs(before - start) <= SETTLED_FRAC * vdd, \
            f"{where}: {before:.3f} V before the second clock edge, not the stored value's {start} V"
        xs = [(tc, e) for tc, e in crossings(t, q, c[f"output_threshold_pct_{edge}"] * vdd)
              if T_CLK1 + SETTLED_BY < tc <= STOP]
        assert len(xs) == 1 and xs[0][1] == edge and xs[0][0] > t_ck[0], \
            f"{where}: output crossings {xs}, want one {edge} after the clock at {t_ck[0]:.4f} ns"
        after = value_at(t, q, STOP)
        assert abs(after - end) <= SETTLED_FRAC * vdd, f"{where}: {after:.3f} V at {STOP} ns, not {end} V"
        out[edge] = xs[0][0] - t_ck[0]
        by_d[f"D {'rise' if v else 'fall'}"] = (edge, round(out[edge], 5))
    assert set(out) == set(EDGES), out
    return out, by_d


def independent(cell, netlist, corner):
    """{'corner', 'ours': {edge: ns}, 'kit': {edge: ns}, 'by_d': printout} measured here."""
    d = desc(cell)
    cw = d["compare_with"]
    kit = cw["cell"]
    slew = input_slew(corner, kit, d["clock"], cw["output"])
    ours, o_by_d = clk_to_out(cell, netlist, tuple(pins(cell)), d["clock"], d["data"], d["output"],
                              (), frozenset(), bool(d["inverted"]), slew, corner)
    k_nl, k_sub, k_pins = kit_netlist(kit)
    ties = tuple(sorted((cw.get("ties") or {}).items()))
    theirs, k_by_d = clk_to_out(k_sub, k_nl, k_pins, d["clock"], d["data"], cw["output"], ties,
                                kit_other_outputs(kit, cw["output"]),
                                kit_inverted(kit, cw["output"], d["data"]), slew, corner)
    return {"corner": corner, "ours": dict(ours), "kit": dict(theirs), "slew": slew,
            "by_d": {"ours": o_by_d, "kit": k_by_d}}


# ---------------------------------------------------------------- the comparison
def tol(x):
    return max(REL * abs(x), ABS_NS)


def worst(d):
    return max(EDGES, key=lambda e: d[e])


def ratio_of(ind):
    """SPEC's ratio from the figures measured here: max over edges of ours / max of the kit's."""
    return max(ind["ours"].values()) / max(ind["kit"].values())


def figure_problems(doc, ind):
    c = doc.get("corners", {}).get(ind["corner"])
    if c is None:
        return [f"{doc.get('cell')}: no {ind['corner']}"]
    bad = []
    for who in ("ours", "kit"):
        for e in EDGES:
            v, x = c.get(who, {}).get(e), ind[who][e]
            if not isinstance(v, (int, float)):
                bad.append(f"{who} {e}: {v!r}, independent {x:.5f} ns")
            elif abs(v - x) > tol(x):
                bad.append(f"{who} {e}: committed {v:.5f} ns, independent {x:.5f} ns (tol {tol(x):.5f})")
    return bad


def ratio_problems(r, ind):
    """The ratio r ({ratio, ours_edge, kit_edge}) against ours: within rel, and the edges named
    where a cell's two edges (measured here) differ by more than the tolerance."""
    x = ratio_of(ind)
    bad = []
    if abs(r["ratio"] - x) > REL * abs(x):
        bad.append(f"ratio {r['ratio']:.4f}, independent {x:.4f} (rel {REL})")
    for who in ("ours", "kit"):
        a, b = ind[who]["rise"], ind[who]["fall"]
        if abs(a - b) > tol(max(a, b)) and r[f"{who}_edge"] != worst(ind[who]):
            bad.append(f"{who}_edge {r[f'{who}_edge']}, independent worst edge {worst(ind[who])} "
                       f"(rise {a:.5f}, fall {b:.5f} ns)")
    return bad


def problems(doc, ind):
    """[messages]: the committed document's figures at ind's corner and seqcmp.clk_to_out's
    ratio made from them, against the figures measured here."""
    bad = figure_problems(doc, ind)
    try:
        r = seqcmp.clk_to_out(doc, ind["corner"])
    except ValueError as e:
        return bad + [f"clk_to_out: {e}"]
    return bad + ratio_problems(r, ind)


# ---------------------------------------------------------------- tests
@pytest.fixture(scope="module")
def measured(spice):
    cache = {}

    def get(cell, corner):
        if (cell, corner) not in cache:
            cache[cell, corner] = independent(cell, str(spice[cell]), corner)
        return cache[cell, corner]
    return get


@pytest.mark.parametrize("corner", CMP_CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_clk_to_out_matches_independent_bench(measured, cell, corner):
    """Steps 1 and 2: the committed figures and seqcmp.clk_to_out's ratio against ours."""
    ind = measured(cell, corner)
    doc = seqcmp.read()[cell]
    assert doc["kit"] == desc(cell)["compare_with"]["cell"], doc["kit"]
    assert abs(doc["load_pf"] * 1000 - float(TARGETS["load_ff"])) < 1e-9, doc["load_pf"]
    r = seqcmp.clk_to_out(doc, corner)
    c = doc["corners"][corner]
    print(f"{cell} {corner} (slew {ind['slew']} ns, {TARGETS['load_ff']} fF): "
          f"independent ours {ind['ours']} kit {ind['kit']} by D edge {ind['by_d']}; "
          f"committed ours {c['ours']} kit {c['kit']}; ratio independent {ratio_of(ind):.4f} "
          f"({worst(ind['ours'])}/{worst(ind['kit'])}), seqcmp {r['ratio']:.4f} "
          f"({r['ours_edge']}/{r['kit_edge']})")
    bad = problems(doc, ind)
    assert bad == [], f"{cell} {corner}: lib/sequential.yaml or seqcmp.clk_to_out disagrees " \
                      f"with the independent bench: {bad}"


@pytest.mark.parametrize("corner", CMP_CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_clk_to_out_check_catches_damage(measured, cell, corner):
    """Step 3: damaged copies of the document, and wrong ratios, fail the comparison."""
    ind = measured(cell, corner)
    doc = seqcmp.read()[cell]
    assert problems(doc, ind) == [], "the committed document fails already (see the other test)"
    c = doc["corners"][corner]
    for who in ("ours", "kit"):
        for e in EDGES:
            for f in (2.0, 0.5):
                d = copy.deepcopy(doc)
                d["corners"][corner][who][e] = c[who][e] * f
                bad = problems(d, ind)
                assert bad, f"damage not caught: {who} {e} x{f}"
                print(f"  {who} {e} x{f}: caught: {bad[0]}")
    for who in ("ours", "kit"):
        d = copy.deepcopy(doc)
        d["corners"][corner][who] = {"rise": c[who]["fall"], "fall": c[who]["rise"]}
        bad = problems(d, ind)
        a, b = ind[who]["rise"], ind[who]["fall"]
        if bad:
            print(f"  {who} edges swapped: caught: {bad[0]}")
        else:
            assert abs(a - b) <= tol(a) + tol(b), \
                f"{who} edges swapped not caught though they differ: rise {a:.5f}, fall {b:.5f} ns"
            print(f"  {who} edges swapped: not caught; its edges are alike within twice the "
                  f"tolerance (rise {a:.5f}, fall {b:.5f} ns)")
    x = ratio_of(ind)
    o, k = c["ours"], c["kit"]
    wrong = {"min over edges": min(o.values()) / min(k.values()),
             "edge by edge": max(o[e] / k[e] for e in EDGES)}
    e_pair = max(EDGES, key=lambda e: o[e] / k[e])
    edges = {"min over edges": {"ours_edge": min(EDGES, key=o.get), "kit_edge": min(EDGES, key=k.get)},
             "edge by edge": {"ours_edge": e_pair, "kit_edge": e_pair}}
    blind = []
    ka, kb = ind["kit"]["rise"], ind["kit"]["fall"]
    kit_alike = abs(ka - kb) <= tol(ka) + tol(kb)
    for label, v in wrong.items():
        far = abs(v - x) > REL * abs(x)
        names = ratio_problems({"ratio": v, **edges[label]}, ind)
        print(f"  wrong ratio ({label}) {v:.4f} against independent {x:.4f}: "
              f"{'rejected' if far else 'WITHIN TOLERANCE'} ({abs(v - x) / x:.1%} off, rel {REL:.0%}); "
              f"with the edges it names, step 2 says: {names or 'nothing'}")
        if far:
            continue
        if label == "edge by edge" and kit_alike:
            # edge by edge differs from SPEC's ratio by the kit's worst edge over its other
            # edge: with the kit's edges alike within twice the tolerance no bench comparison
            # can tell them; the kitfree tests on unequal edges hold that pairing
            # (tests/test_seqcmp.py::test_clk_to_out_is_worst_edge_over_worst_edge,
            # ::test_committed_ratios_are_worst_over_worst, tests/test_release.py).
            print(f"  (edge by edge: the kit's edges here, rise {ka:.5f} and fall {kb:.5f} ns, are "
                  f"alike within twice the tolerance; held by the kitfree tests instead)")
            continue
        blind.append(f"{label} {v:.4f} is {abs(v - x) / x:.1%} from the independent ratio "
                     f"{x:.4f}")
    assert not blind, f"{cell} {corner}: the ratio check (rel {REL}) cannot tell a wrong ratio " \
                      f"from the right one: {'; '.join(blind)}"

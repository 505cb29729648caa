"""The sequential cells on their hand CDL (schematic; their extractions are simulated by
tests/test_cells.py, their planted faults declared in cell.yaml are tested there too):

  - the Verilog models compile under Icarus (-g2005, -g2012) and are x until the first edge;
  - onslew.sim.seq: every sequential cell passes at every corner of onslew.pdk.spec.CORNERS; planted
    faults fail: a damaged model (the output not inverted), clock and data swapped, and a
    netlist whose output glitches but ends right (caught by the glitch check, not by sampling);
    the glitch check itself on waveforms just inside and just past 50 %;
  - onslew.sim.clkq.clk_to_q against a deck of its own (no shared code) on the schematic of the kit
    flip-flop the cells are compared with, and against the kit's Liberty; planted: a factor 2,
    swapped edges, 1 % past.
"""
import re
import subprocess

import pytest

from onslew import BUILD
from onslew.library.cells import desc, of_kind
from onslew.sim.clkq import clk_to_q
from onslew.tools.runs import ToolError
from onslew.sim.comb import FuncSimFailure
from onslew.pdk.kit import kit_path, tool
from onslew.library.netlist import cdl_path, cdl_to_spice
from onslew.library.netlist import subckt_pins
from onslew.pdk.kit import KIT_SPICE
from onslew.sim.seq import (LATE_NS, PATTERN, PERIOD_NS, data_events, edges, glitch_check,
                           sample_times, seqsim)
from onslew.sim.spice import meas, ngspice
from onslew.pdk.spec import CORNERS

CELLS = of_kind("sequential")
TYP = next(iter(CORNERS))
ONE = CELLS[0]                          # the cell the single-cell cases use
KIT = desc(ONE)["compare_with"]         # the kit flip-flop it is compared with
KIT_FF = KIT["cell"]


def roles(cell):
    d = desc(cell)
    return d["clock"], d["data"], d["output"]


def work(name):
    d = BUILD / "test_seqsim" / name
    d.mkdir(parents=True, exist_ok=True)
    return d


@pytest.fixture(scope="module")
def schematic():
    """{cell: SPICE of the hand CDL (M lines made X lines)}."""
    return {c: cdl_to_spice(cdl_path(c), work("sch") / f"{c}.spice") for c in CELLS}


# ---------------------------------------------------------------- the Verilog models
def _icarus(model, gen, d, cell):
    c, dp, q = roles(cell)
    tb = d / "tb.v"
    tb.write_text("`timescale 1ns/1ps\nmodule tb; reg CLK, D; wire Q;\n"
                  f"  {model.stem} dut (.{c}(CLK), .{dp}(D), .{q}(Q));\n"
                  "  initial begin CLK = 0; D = 1; #1 $display(\"A %b\", Q);\n"
                  "    #1 CLK = 1; #1 $display(\"B %b\", Q); D = 0; #1 $display(\"C %b\", Q);\n"
                  "    CLK = 0; #1 CLK = 1; #1 $display(\"E %b\", Q); $finish; end\nendmodule\n")
    out = d / f"tb{gen}.vvp"
    p = subprocess.run([tool("iverilog"), f"-g{gen}", "-o", str(out), str(tb), str(model)],
                       capture_output=True, text=True)
    assert p.returncode == 0 and not p.stderr.strip(), p.stderr
    p = subprocess.run([tool("vvp"), "-n", str(out)], capture_output=True, text=True)
    return dict(re.findall(r"^([ABCE]) (\S+)$", p.stdout, re.M))


def model_errors(seen, cell):
    """x before the first edge, D (or !D for an inverted output) after each edge, held between."""
    inv = desc(cell)["inverted"]
    want = {"A": "x", "B": "01"[not inv], "C": "01"[not inv], "E": "01"[inv]}
    return [f"{k}: {seen.get(k)} want {v}" for k, v in want.items() if seen.get(k) != v]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("gen", ["2005", "2012"])
def test_verilog_model(cell, gen):
    model = cdl_path(cell).with_suffix(".v")
    assert re.search(rf"module {cell}\s*\(", model.read_text())
    assert model_errors(_icarus(model, gen, work(f"v_{cell}_{gen}"), cell), cell) == []


def test_model_check_catches_a_known_start():
    d = work("v_init0")
    text = cdl_path(ONE).with_suffix(".v").read_text()
    assert "initial iqn = 1'bx;" in text
    bad = d / f"{ONE}.v"
    bad.write_text(text.replace("initial iqn = 1'bx;", "initial iqn = 1'b0;"))
    assert model_errors(_icarus(bad, "2005", d, ONE), ONE) == ["A: 0 want x"]


# ---------------------------------------------------------------- the bench
def test_pattern():
    """At least 10 edges; 0->1, 1->0, 1 after 1, 0 after 0, a change at the falling edge; no data
    change within LATE_NS after a rising edge or less than a quarter period before one."""
    assert len(PATTERN) >= 10
    vals = [v for v, _ in PATTERN]
    pairs = set(zip(vals, vals[1:]))
    assert pairs == {(0, 1), (1, 0), (1, 1), (0, 0)}
    assert any(w == "fall" for _, w in PATTERN)
    ts = edges()
    for t, _ in data_events()[1:]:
        after = max(e for e in ts if e < t)
        before = min(e for e in ts if e > t)
        assert t - after >= LATE_NS - 1e-9 and before - t >= PERIOD_NS / 4 - 1e-9
    assert all(abs(s - e - PERIOD_NS + 0.05) < 1e-9 for s, e in zip(sample_times(), ts))
    with pytest.raises(ValueError, match="same value"):
        data_events([(0, None), (0, "fall")])


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell", CELLS)
def test_sdff_passes(schematic, cell, corner):
    r = seqsim(cell, schematic[cell], corner, name=f"t_{cell}_{corner}")
    assert r.ok, r.summary()
    assert len(r.vectors) == len(PATTERN) and not r.glitches
    vals = [v for v, _ in PATTERN]
    assert r.crossings == r.expected_crossings >= sum(a != b for a, b in zip(vals, vals[1:]))
    assert r.margin > 0.4, r.margin          # Q_N never strays far from its rail while it holds
    vdd = CORNERS[corner]["vdd"]
    out, inv = roles(cell)[2], desc(cell)["inverted"]
    for v, (d, _) in zip(r.vectors, PATTERN):
        assert abs(v.volts[out] - vdd * (1 - d if inv else d)) < 0.02 * vdd
    r.raise_if_failed()


def test_damaged_model_fails(schematic):
    cell = ONE
    bad = work("model") / f"{cell}.v"
    text = cdl_path(cell).with_suffix(".v").read_text()
    assert "iqn <= ~D_d;" in text
    bad.write_text(text.replace("iqn <= ~D_d;", "iqn <= D_d;"))
    r = seqsim(cell, schematic[cell], TYP, model=bad, name="t_badmodel")
    assert not r.ok
    assert all(not v.ok for v in r.vectors)
    assert len(r.disagree) == len(PATTERN)
    with pytest.raises(FuncSimFailure, match="cycles differ"):
        r.raise_if_failed()


def test_swapped_clock_and_data_fails(schematic):
    cell = ONE
    c, dp, _ = roles(cell)
    text = schematic[cell].read_text()
    lines = []
    for line in text.splitlines():     # inside the cell: every clock net is data and back
        if line.startswith("X"):
            line = " ".join({c: dp, dp: c}.get(t, t) for t in line.split())
        lines.append(line)
    bad = work("swap") / f"{cell}.spice"
    bad.write_text("\n".join(lines) + "\n")
    assert bad.read_text() != text
    r = seqsim(cell, bad, TYP, name="t_swap")
    assert not r.ok and len([v for v in r.vectors if not v.ok]) >= 3, r.summary()


GLITCH_CAP = "30f"   # clock-to-output coupling; the cell still rides out 20 fF at typ (margin 0.06 VDD)


@pytest.mark.parametrize("cell", CELLS)
def test_glitch_caught_by_glitch_check_not_by_sampling(cell):
    """A capacitor from CLK to Q_N (the clock wire run over the output): every clock edge kicks
    Q_N across 50 % and the output inverter restores it before the sample. Every sampled cycle
    is right; only the crossing count fails, naming the glitch and its time. (Damaged devices
    did not do this: a much weaker MPY, 0.3-0.5 um, either still switched cleanly or no longer
    captured a 1; the Y dip at the edge of a 1 after a 1 lasts until X falls, ~50 ps, and 10 fF
    on Q_N rides it out.)"""
    d = work(f"glitch_{cell}")
    text = cdl_path(cell).read_text()
    assert text.count(".ENDS") == 1
    cdl = d / f"{cell}.cdl"
    c, _, q = roles(cell)
    cdl.write_text(text.replace(".ENDS", f"CGLITCH {c} {q} {GLITCH_CAP}\n.ENDS"))
    r = seqsim(cell, cdl_to_spice(cdl, d / f"{cell}.spice"), TYP, name=f"t_glitch_{cell}")
    assert all(v.ok for v in r.vectors), r.summary()          # sampling sees nothing
    assert not r.ok and r.glitches and r.crossings > r.expected_crossings
    assert "glitch after edge" in r.summary() and " ns" in str(r.glitches[0])
    with pytest.raises(FuncSimFailure, match="glitch"):
        r.raise_if_failed()


def _wave(points, step=0.002):
    """Piecewise-linear (t ns, V) points sampled every `step` ns."""
    t, v = [], []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        n = max(1, int(round((t1 - t0) / step)))
        for i in range(n):
            t.append(t0 + (t1 - t0) * i / n)
            v.append(v0 + (v1 - v0) * i / n)
    t.append(points[-1][0])
    v.append(points[-1][1])
    return t, v


@pytest.mark.parametrize("dip,glitch", [(0.501, False), (0.499, True)])
def test_glitch_check_limit(dip, glitch):
    """Q_N low, a bump to just under / just over VDD/2 in a cycle where the model holds it: the
    check counts a glitch only past 50 %, and the margin says how near it came."""
    pat = [(1, None), (1, None), (1, None)]
    vdd = CORNERS[TYP]["vdd"]
    e = edges(pat)
    top = vdd * (1 - dip)
    t, q = _wave([(0, 0.0), (e[1] + 0.05, 0.0), (e[1] + 0.10, top), (e[1] + 0.15, 0.0),
                  (e[-1] + PERIOD_NS, 0.0)])
    n, want, gl, margin = glitch_check(t, q, vdd, "0", ["0", "0", "0"], pat)
    assert want == 0
    assert (n, len(gl)) == ((2, 1) if glitch else (0, 0))
    if glitch:
        assert gl[0].edge == 1 and len(gl[0].times) == 2
    assert abs(margin - abs(0.5 - (1 - dip))) < 0.002


# ---------------------------------------------------------------- clk_to_q, checked on its own
def own_deck(corner, edge_out):
    """sg13g2_dfrbp_1 (kit schematic) clk->Q on a deck written here: clock ramp from the kit's
    first table transition (20-80 %) stretched to 0-100 %, D set 0.5 ns or more before the edge, .meas
    from the clock's 50 % to Q's 50 %. edge_out: 'rise' (a 1 after a 0) or 'fall' (a 0 after a 1)."""
    from onslew.pdk.conventions import conventions
    conv = conventions(corner)
    vdd = CORNERS[corner]["vdd"]
    ramp = conv["index_1"][0] / ((conv["slew_upper_threshold_pct_rise"] - conv["slew_lower_threshold_pct_rise"]) / 100)
    # clock edges at 1, 3, 5 ns capture D = 0, 1, 0: D rises at 2.5 ns and falls at 4 ns
    clk = f"PWL(0 0 1n 0 {1 + ramp}n {vdd} 2n {vdd} {2 + ramp}n 0 3n 0 {3 + ramp}n {vdd} 4n {vdd} " \
          f"{4 + ramp}n 0 5n 0 {5 + ramp}n {vdd})"
    dat = f"PWL(0 0 2.5n 0 {2.5 + ramp}n {vdd} 4n {vdd} {4 + ramp}n 0)"
    pins = subckt_pins(kit_path(KIT_SPICE), KIT_FF)
    c, dp, _ = roles(ONE)
    net = {c: "c", dp: "d", KIT["output"]: "q", "VDD": "vdd", "VSS": "0"}
    net.update({p: {"VDD": "vdd", "VSS": "0"}[v] for p, v in KIT.get("ties", {}).items()})
    net.update({p: f"open_{p}" for p in pins if p not in net})
    which = "targ v(q) val={h} rise=1 td=2.9n" if edge_out == "rise" else "targ v(q) val={h} fall=1 td=4.9n"
    trig = "trig v(c) val={h} rise=2" if edge_out == "rise" else "trig v(c) val={h} rise=3"
    h = vdd / 2
    deck = "\n".join([
        "* own clk->Q deck", f".lib cornerMOSlv.lib {CORNERS[corner]['lib']}", f".temp {CORNERS[corner]['temp']}",
        f".include {kit_path(KIT_SPICE)}", f"V1 vdd 0 {vdd}", f"Vc c 0 {clk}", f"Vd d 0 {dat}",
        f"X1 {' '.join(net[p] for p in pins)} {KIT_FF}", "C1 q 0 10f", ".option chgtol=1e-16",
        ".control", "tran 1p 5.8n 0 2p",
        f"meas tran dly {trig.format(h=h)} {which.format(h=h)}", ".endc", ".end", ""])
    return meas(ngspice(deck, work(f"own_{corner}_{edge_out}"), "own"), "dly") * 1e9


def agree(a, b, rel):
    """Both edges within `rel` of each other."""
    return all(abs(a[k] - b[k]) <= rel * abs(b[k]) for k in ("rise", "fall"))


OWN_REL = 0.01      # same waveform, same thresholds: only the time steps differ
LIB_REL = 0.06      # against the kit's Liberty (its own characterisation waveform)


@pytest.fixture(scope="module")
def kit_clkq():
    pins = subckt_pins(kit_path(KIT_SPICE), KIT_FF)
    c, dp, _ = roles(ONE)
    return {k: clk_to_q(kit_path(KIT_SPICE), KIT_FF, pins, k, c, dp, KIT["output"],
                        ties=KIT.get("ties"), name=f"t_kit_{k}") for k in CORNERS}


@pytest.mark.parametrize("corner", list(CORNERS))
def test_clk_to_q_against_own_deck(kit_clkq, corner):
    got = kit_clkq[corner]
    own = {e: own_deck(corner, e) for e in ("rise", "fall")}
    assert agree(got, own, OWN_REL), (got, own)
    # the check fails a factor 2, swapped edges, and a value 1 % past its limit
    assert not agree({"rise": 2 * got["rise"], "fall": got["fall"]}, own, OWN_REL)
    assert not agree({"rise": got["fall"], "fall": got["rise"]}, own, OWN_REL)
    assert not agree({"rise": own["rise"] * (1 + OWN_REL * 1.01), "fall": own["fall"]}, own, OWN_REL)


def test_clk_to_q_against_kit_liberty(kit_clkq):
    """The kit's own tables at the first input transition, 10 fF (linear between loads)."""
    from onslew.pdk import liberty as L
    from onslew.pdk.conventions import kit_lib
    for corner, got in kit_clkq.items():
        timing = [t for t in kit_lib(corner).one("cell", KIT_FF).one("pin", KIT["output"]).sub("timing")
                  if t.attr("related_pin").strip('"') == roles(ONE)[0]][0]
        lib = {}
        for e in ("rise", "fall"):
            i1, i2, v = L.table(timing.one(f"cell_{e}"))
            j = next(k for k in range(len(i2) - 1) if i2[k] <= 0.010 <= i2[k + 1])
            f = (0.010 - i2[j]) / (i2[j + 1] - i2[j])
            lib[e] = v[0][j] + f * (v[0][j + 1] - v[0][j])
        assert agree(got, lib, LIB_REL), (corner, dict(got), lib)
        assert not agree({"rise": got["fall"], "fall": got["rise"]}, lib, LIB_REL)
        assert not agree({"rise": lib["rise"] * (1 + LIB_REL * 1.01), "fall": lib["fall"]}, lib, LIB_REL)


def grows(a, b, factor=1.05):
    """Both edges of b at least `factor` times those of a."""
    return all(b[e] >= factor * a[e] for e in ("rise", "fall"))


def test_clk_to_q_grows_with_load(schematic):
    """Twice the load: both edges slower by more than 5 % (measured at typ: fall 11 %, rise 26 %;
    the fall runs through two inner stages before the output inverter)."""
    cell = ONE
    pins = subckt_pins(schematic[cell], cell)
    a = clk_to_q(schematic[cell], cell, pins, TYP, *roles(cell), name="t_load10")
    b = clk_to_q(schematic[cell], cell, pins, TYP, *roles(cell), load_f=20e-15, name="t_load20")
    assert grows(a, b), (a, b)
    assert not grows(a, {"rise": b["rise"], "fall": a["fall"] * 1.049})


def test_clk_to_q_refuses_a_register_that_does_not_toggle(schematic):
    cell = ONE
    pins = subckt_pins(schematic[cell], cell)
    c, dp, q = roles(cell)
    # the data pin driven as the clock and the clock as the data: nothing is captured
    with pytest.raises(ToolError, match="did not toggle|not at a rail"):
        clk_to_q(schematic[cell], cell, pins, TYP, dp, c, q, name="t_notoggle")

"""The SDFF cells on their hand CDL (schematic; the extraction comes with the layout):

  - the CDL has the fixed topology and the row's device limits (planted CDLs just past each);
  - the Verilog models compile under Icarus (-g2005, -g2012) and are x until the first edge;
  - onslew.seqsim: both cells pass at every corner of onslew.spice.CORNERS; planted faults fail:
    a damaged model (Q_N = D), the keeper MNK4 with the W and L of MPPRE, D and CLK swapped, and
    a netlist whose Q_N glitches but ends right (caught by the glitch check, not by sampling);
    the glitch check itself on waveforms just inside and just past 50 %;
  - onslew.clkq.clk_to_q against a deck of its own (no shared code) on the kit's sg13g2_dfrbp_1
    schematic, and against the kit's Liberty; planted: a factor 2, swapped edges, 1 % past.
"""
import re
import subprocess

import pytest

from onslew import BUILD
from onslew.cells import desc
from onslew.clkq import clk_to_q
from onslew.damage import cdl_like
from onslew.drc import ToolError
from onslew.funcsim import FuncSimFailure
from onslew.kit import kit_path, tool
from onslew.netlist import cdl_path, cdl_to_spice, pininfo
from onslew.report import KIT_SPICE, subckt_pins
from onslew.seqsim import (LATE_NS, PATTERN, PERIOD_NS, data_events, edges, glitch_check,
                           sample_times, seqsim)
from onslew.spice import CORNERS, meas, ngspice

CELLS = ["ons_sdff_1", "ons_sdff_u_1"]
TYP = "typ_1p20V_25C"
KIT_FF = "sg13g2_dfrbp_1"


def work(name):
    d = BUILD / "test_seqsim" / name
    d.mkdir(parents=True, exist_ok=True)
    return d


@pytest.fixture(scope="module")
def schematic():
    """{cell: SPICE of the hand CDL (M lines made X lines)}."""
    return {c: cdl_to_spice(cdl_path(c), work("sch") / f"{c}.spice") for c in CELLS}


# ---------------------------------------------------------------- the hand CDL
NETS = {"CLK", "D", "Q_N", "VDD", "VSS", "CKB", "CKD", "S", "X", "XB", "Y", "n1", "n2", "n3", "ns"}
COMMON = {  # device: (drain, gate, source, type), both cells
    "MN1": ("CKB", "CLK", "VSS", "n"), "MP1": ("CKB", "CLK", "VDD", "p"),
    "MN2": ("CKD", "CKB", "VSS", "n"), "MP2": ("CKD", "CKB", "VDD", "p"),
    "MPPRE": ("X", "CLK", "VDD", "p"),
    "MNEVD": ("X", "D", "n1", "n"), "MNEVC": ("n1", "CLK", "n2", "n"), "MNEVS": ("n2", "S", "VSS", "n"),
    "MNK3": ("XB", "X", "VSS", "n"), "MPK3": ("XB", "X", "VDD", "p"),
    "MNK4": ("X", "XB", "VSS", "n"), "MPK4": ("X", "XB", "VDD", "p"),
    "MPY": ("Y", "X", "VDD", "p"), "MNYX": ("Y", "X", "n3", "n"), "MNYC": ("n3", "CLK", "VSS", "n"),
    "MNO": ("Q_N", "Y", "VSS", "n"), "MPO": ("Q_N", "Y", "VDD", "p"),
    "MNFB": ("Y", "Q_N", "VSS", "n"), "MPFB": ("Y", "Q_N", "VDD", "p"),
}
SHUTOFF = {
    "ons_sdff_1": {"MN3A": ("S", "CKD", "ns", "n"), "MN3B": ("ns", "X", "VSS", "n"),
                   "MP3A": ("S", "CKD", "VDD", "p"), "MP3B": ("S", "X", "VDD", "p")},
    "ons_sdff_u_1": {"MN3": ("S", "CKD", "VSS", "n"), "MP3": ("S", "CKD", "VDD", "p")},
}
WEAK = {"MNK4", "MPK4", "MNFB", "MPFB"}      # the only devices that may have a longer L
W_RANGE = {"n": (0.30, 1.20), "p": (0.30, 1.50)}
L_MIN, L_WEAK_MAX = 0.13, 0.50


def _um(v):
    m = re.fullmatch(r"([0-9.]+)([nu]?)", v)
    if not m:
        raise ValueError(f"not a length: {v}")
    return float(m.group(1)) * {"n": 1e-3, "u": 1.0, "": 1e6}[m.group(2)]


def cdl_errors(text, cell):
    """What in a CDL text breaks the fixed topology of `cell` or the row's device limits."""
    err = []
    if f".SUBCKT {cell} CLK D Q_N VDD VSS" not in text:
        err.append("pins: want .SUBCKT <cell> CLK D Q_N VDD VSS")
    if "*.PININFO CLK:I D:I Q_N:O VDD:B VSS:B" not in text:
        err.append("*.PININFO")
    want = dict(COMMON, **SHUTOFF[cell])
    seen = {}
    for line in text.splitlines():
        t = line.split()
        if not t or not t[0].startswith("M"):
            continue
        name, (dr, g, s, b), model = t[0], t[1:5], t[5]
        kv = dict(x.split("=", 1) for x in t[6:])
        seen[name] = (dr, g, s)
        if name not in want:
            err.append(f"{name}: not a device of {cell}")
            continue
        wd, wg, ws, typ = want[name]
        if (dr, g, s) != (wd, wg, ws):
            err.append(f"{name}: connects {dr} {g} {s}, want {wd} {wg} {ws}")
        if model != f"sg13_lv_{typ}mos" or b != ("VSS" if typ == "n" else "VDD"):
            err.append(f"{name}: model {model} bulk {b}")
        if kv.get("m") != "1" or kv.get("ng") != "1":
            err.append(f"{name}: m={kv.get('m')} ng={kv.get('ng')} (one finger)")
        w, l = _um(kv["w"]), _um(kv["l"])
        lo, hi = W_RANGE[typ]
        if not lo - 1e-9 <= w <= hi + 1e-9:
            err.append(f"{name}: W {w} um outside {lo}-{hi}")
        lmax = L_WEAK_MAX if name in WEAK else L_MIN
        if not L_MIN - 1e-9 <= l <= lmax + 1e-9:
            err.append(f"{name}: L {l} um outside {L_MIN}-{lmax}")
    for n in want:
        if n not in seen:
            err.append(f"{n}: missing")
    nets = {x for v in seen.values() for x in v}
    if nets - NETS:
        err.append(f"nets not in the fixed list: {sorted(nets - NETS)}")
    return err


@pytest.mark.parametrize("cell", CELLS)
def test_cdl_topology_and_limits(cell):
    text = cdl_path(cell).read_text()
    assert cdl_errors(text, cell) == []
    assert len([l for l in text.splitlines() if l.startswith("M")]) == {"ons_sdff_1": 23, "ons_sdff_u_1": 21}[cell]
    assert pininfo(cell) == {"CLK": "I", "D": "I", "Q_N": "O", "VDD": "B", "VSS": "B"}
    d = desc(cell)
    assert (d["clock"], d["data"], d["output"], d["inverted"]) == ("CLK", "D", "Q_N", True)


PLANTED_CDL = [  # (old, new, what the check must say): each just past a limit
    ("MNEVD X D n1 VSS sg13_lv_nmos m=1 w=1.20u", "MNEVD X D n1 VSS sg13_lv_nmos m=1 w=1.21u", "MNEVD: W"),
    ("MPY Y X VDD VDD sg13_lv_pmos m=1 w=1.50u", "MPY Y X VDD VDD sg13_lv_pmos m=1 w=1.51u", "MPY: W"),
    ("MNK3 XB X VSS VSS sg13_lv_nmos m=1 w=300.00n", "MNK3 XB X VSS VSS sg13_lv_nmos m=1 w=290.00n", "MNK3: W"),
    ("MNK4 X XB VSS VSS sg13_lv_nmos m=1 w=300.00n l=500.00n", "MNK4 X XB VSS VSS sg13_lv_nmos m=1 w=300.00n l=510.00n", "MNK4: L"),
    ("MPPRE X CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n", "MPPRE X CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=140.00n", "MPPRE: L"),
    ("MNO Q_N Y VSS VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=1", "MNO Q_N Y VSS VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=2", "MNO: m=1 ng=2"),
    ("MNYX Y X n3 VSS", "MNYX Y CLK n3 VSS", "MNYX: connects"),
    ("MNYC n3 CLK VSS VSS", "MNYC n4 CLK VSS VSS", "MNYC: connects"),
]


@pytest.mark.parametrize("old,new,what", PLANTED_CDL)
def test_cdl_check_catches_planted(old, new, what):
    text = cdl_path("ons_sdff_1").read_text()
    assert old in text
    err = cdl_errors(text.replace(old, new), "ons_sdff_1")
    assert any(e.startswith(what) for e in err), err


def test_cdl_check_catches_a_missing_device():
    text = cdl_path("ons_sdff_u_1").read_text()
    line = next(l for l in text.splitlines() if l.startswith("MP3 "))
    assert "MP3: missing" in cdl_errors(text.replace(line + "\n", ""), "ons_sdff_u_1")


# ---------------------------------------------------------------- the Verilog models
def _icarus(model, gen, d):
    tb = d / "tb.v"
    tb.write_text("`timescale 1ns/1ps\nmodule tb; reg CLK, D; wire Q_N;\n"
                  f"  {model.stem} dut (.CLK(CLK), .D(D), .Q_N(Q_N));\n"
                  "  initial begin CLK = 0; D = 1; #1 $display(\"A %b\", Q_N);\n"
                  "    #1 CLK = 1; #1 $display(\"B %b\", Q_N); D = 0; #1 $display(\"C %b\", Q_N);\n"
                  "    CLK = 0; #1 CLK = 1; #1 $display(\"E %b\", Q_N); $finish; end\nendmodule\n")
    out = d / f"tb{gen}.vvp"
    p = subprocess.run([tool("iverilog"), f"-g{gen}", "-o", str(out), str(tb), str(model)],
                       capture_output=True, text=True)
    assert p.returncode == 0 and not p.stderr.strip(), p.stderr
    p = subprocess.run([tool("vvp"), "-n", str(out)], capture_output=True, text=True)
    return dict(re.findall(r"^([ABCE]) (\S+)$", p.stdout, re.M))


def model_errors(seen):
    """x before the first edge, !D after each edge, held between edges."""
    want = {"A": "x", "B": "0", "C": "0", "E": "1"}
    return [f"{k}: {seen.get(k)} want {v}" for k, v in want.items() if seen.get(k) != v]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("gen", ["2005", "2012"])
def test_verilog_model(cell, gen):
    model = cdl_path(cell).with_suffix(".v")
    assert f"module {cell} (CLK, D, Q_N);" in model.read_text()
    assert model_errors(_icarus(model, gen, work(f"v_{cell}_{gen}"))) == []


def test_model_check_catches_a_known_start():
    d = work("v_init0")
    text = cdl_path("ons_sdff_1").with_suffix(".v").read_text()
    bad = d / "ons_sdff_1.v"
    bad.write_text(text.replace("initial iqn = 1'bx;", "initial iqn = 1'b0;"))
    assert model_errors(_icarus(bad, "2005", d)) == ["A: 0 want x"]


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
    for v, (d, _) in zip(r.vectors, PATTERN):
        assert abs(v.volts["Q_N"] - vdd * (1 - d)) < 0.02 * vdd
    r.raise_if_failed()


def test_damaged_model_fails(schematic):
    cell = "ons_sdff_1"
    bad = work("model") / f"{cell}.v"
    text = cdl_path(cell).with_suffix(".v").read_text()
    assert "iqn <= ~D;" in text
    bad.write_text(text.replace("iqn <= ~D;", "iqn <= D;"))
    r = seqsim(cell, schematic[cell], TYP, model=bad, name="t_badmodel")
    assert not r.ok
    assert all(not v.ok for v in r.vectors)
    assert len(r.disagree) == len(PATTERN)
    with pytest.raises(FuncSimFailure, match="cycles differ"):
        r.raise_if_failed()


@pytest.mark.parametrize("cell", CELLS)
def test_keeper_like_precharge_fails(cell):
    """MNK4 with MPPRE's W and L: the keeper holds X low against the precharge, so every 0 is
    read as a 1 after the first 1 (Q_N stuck low)."""
    d = work(f"keeper_{cell}")
    bad = cdl_to_spice(cdl_like(cdl_path(cell), d / f"{cell}.cdl", cell, "MNK4", "MPPRE"),
                       d / f"{cell}.spice")
    r = seqsim(cell, bad, TYP, name=f"t_keeper_{cell}")
    assert not r.ok
    bad_edges = {v.index for v in r.failures() if hasattr(v, "index")}
    zeros_after_one = {k for k, (v, _) in enumerate(PATTERN) if v == 0 and 1 in [p for p, _ in PATTERN[:k]]}
    assert bad_edges == zeros_after_one, r.summary()


def test_swapped_clock_and_data_fails(schematic):
    cell = "ons_sdff_1"
    text = schematic[cell].read_text()
    lines = []
    for line in text.splitlines():     # inside the cell: every CLK net is D and every D net CLK
        if line.startswith("X"):
            line = " ".join({"CLK": "D", "D": "CLK"}.get(t, t) for t in line.split())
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
    cdl.write_text(text.replace(".ENDS", f"CGLITCH CLK Q_N {GLITCH_CAP}\n.ENDS"))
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
    from onslew.charlib import conventions
    conv = conventions(corner)
    vdd = CORNERS[corner]["vdd"]
    ramp = conv["index_1"][0] / ((conv["slew_upper_threshold_pct_rise"] - conv["slew_lower_threshold_pct_rise"]) / 100)
    # clock edges at 1, 3, 5 ns capture D = 0, 1, 0: D rises at 2.5 ns and falls at 4 ns
    clk = f"PWL(0 0 1n 0 {1 + ramp}n {vdd} 2n {vdd} {2 + ramp}n 0 3n 0 {3 + ramp}n {vdd} 4n {vdd} " \
          f"{4 + ramp}n 0 5n 0 {5 + ramp}n {vdd})"
    dat = f"PWL(0 0 2.5n 0 {2.5 + ramp}n {vdd} 4n {vdd} {4 + ramp}n 0)"
    pins = subckt_pins(kit_path(KIT_SPICE), KIT_FF)
    net = {"CLK": "c", "D": "d", "Q": "q", "RESET_B": "vdd", "VDD": "vdd", "VSS": "0", "Q_N": "qn"}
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
    return {c: clk_to_q(kit_path(KIT_SPICE), KIT_FF, pins, c, "CLK", "D", "Q",
                        ties={"RESET_B": "VDD"}, name=f"t_kit_{c}") for c in CORNERS}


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
    from onslew import liberty as L
    from onslew.charlib import kit_lib
    for corner, got in kit_clkq.items():
        timing = [t for t in kit_lib(corner).one("cell", KIT_FF).one("pin", "Q").sub("timing")
                  if t.attr("related_pin").strip('"') == "CLK"][0]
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
    cell = "ons_sdff_1"
    pins = subckt_pins(schematic[cell], cell)
    a = clk_to_q(schematic[cell], cell, pins, TYP, "CLK", "D", "Q_N", name="t_load10")
    b = clk_to_q(schematic[cell], cell, pins, TYP, "CLK", "D", "Q_N", load_f=20e-15, name="t_load20")
    assert grows(a, b), (a, b)
    assert not grows(a, {"rise": b["rise"], "fall": a["fall"] * 1.049})


def test_clk_to_q_refuses_a_register_that_does_not_toggle(schematic):
    cell = "ons_sdff_1"
    pins = subckt_pins(schematic[cell], cell)
    # D tied to the clock's place and the clock to D's: nothing is captured at the edges
    with pytest.raises(ToolError, match="did not toggle|not at a rail"):
        clk_to_q(schematic[cell], cell, pins, TYP, "D", "CLK", "Q_N", name="t_notoggle")

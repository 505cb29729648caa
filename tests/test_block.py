"""The routed block (python3 -m onslew.pipeline.block): a time-to-digital converter using every
cell of the library, placed and routed with a clock tree, signed off at every corner; and a
planted fault for each check.

One run of the whole block (the `signed_off` fixture: PnR, DRC, LVS, OpenRCX and OpenSTA at three
corners, the gate-level and the transistor-level simulation, the picture), then the damage:
  - a CTS buffer's input cut (its Via1s removed from the merged GDS): LVS
  - the SDC's clock uncertainty changed: the spec test (OpenSTA's readback against SPEC.yaml);
    likewise every other value 1 % off and a corner with another corner's RC rules
  - a tap cell removed where the latch-up rule needs it (replaced by a filler of its width, so
    that the wells stay whole): DRC, LU.a
  - a register's clock pin wired to START (in the routed netlist): LVS (the CDL) and the
    gate-level simulation
  - the SDF's cell delays 1.5 x: the gate-level code leaves the timing's prediction (the
    annotation is in effect)
  - swapped port labels: LVS; a LEF with a pin off its site: the router reports violations
  - timing that decides nothing (the case c-sta-undecided: its OpenSTA log, and its SDC without
    the clock through OpenSTA at every corner): FAIL at each corner; a leaf clock buffer
    disabled, START's input delay or T3's output delay taken out, at one corner: that corner
    fails, the others pass; a false path and a disabled arc: the spec test names the command;
    kitfree, planted logs of one corner (INF, a garbled or missing slack or section, each kind
    of check_setup finding, a supply port that is not one, a warning of OpenSTA's) fail that
    corner alone
  - a negative slack at one corner: a copy of that corner's Liberty with the registers' setup
    (or hold) constraint tables raised past the sign-off's worst slack, at each corner SPEC.yaml
    checks setup (or hold) at: that corner fails on that slack, the others pass
    (test_sta_raised_constraint_fails_its_corner); kitfree, a planted log of one corner with a
    worst slack 1 fs under 0: that corner alone fails where SPEC.yaml checks that slack there,
    every corner passes where it does not, and at 0 (test_sta_negative_slack_fails_its_corner_alone)
Cost: one block run (about 90 s of CPU: PnR 12 s, DRC, LVS, 5 ngspice runs of the slice), one
more DRC, four more LVS, three more PnR runs (determinism, bad LEF), 18 more OpenSTA runs (about
0.2 s each)."""
import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from onslew.library.cells import names
from onslew.library.netlist import pininfo
from onslew.pdk import liberty as L
from onslew.pdk.spec import case_dir, CORNERS, spec
from onslew.pipeline import block as B
from onslew.pipeline import blocksim, blocksta, tdc
from onslew.pipeline.blockpic import def_placement
from onslew.pdk.template import T
from onslew.tools.lvs import lvs
from onslew.tools.runs import run_dir
from onslew.views.libwriter import lib_path
from libedit import target

TYP = next(iter(CORNERS))
# the cases that read the one block run share a worker (one run, not one per worker)
SIGNED = pytest.mark.xdist_group("block_signed_off")


@pytest.fixture(scope="module")
def signed_off(cells):
    lines = []
    ok, res = B.block("test_block_main", say=lines.append)
    return ok, res, lines


def _verdicts(lines):
    return [(ln.split()[0], ln.split()[1]) for ln in lines]


@SIGNED
def test_block_signoff(signed_off):
    ok, res, lines = signed_off
    print("\n".join(lines))
    assert _verdicts(lines) == [("LEF", "PASS"), ("PNR", "PASS"), ("DRC", "PASS"), ("LVS", "PASS")] \
        + [("STA", "PASS")] * len(CORNERS) + [("SDC", "PASS"), ("SIM", "PASS"), ("SIM", "PASS"),
                                               ("PNG", "PASS")], lines
    assert ok
    p = res["pnr"]
    assert p["violations"] == 0 and p["report_violations"] == 0
    assert set(res["placed"]) == set(names()), "the block places every cell of the library"
    assert p["cts_buffers"] >= 1 and all(res["placed"][c] >= 1 for c in tdc.roles()["clock"])
    assert res["drc"] == {} and res["lvs"] is True
    for c, s in res["sta"].items():
        if c in blocksta.setup_corners():
            assert s["setup_slack"] >= 0, (c, s)
        if c in blocksta.hold_corners():
            assert s["hold_slack"] >= 0, (c, s)
    assert {c for c in blocksta.setup_corners() + blocksta.hold_corners()} <= set(res["sta"])
    assert res["gate"]["ok"] and res["slice"]["ok"] and res["slice"]["runs"] >= blocksim.SLICE
    assert res["png"].read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    # small enough to be committed (make copies it to lib/block.png)
    assert res["png"].stat().st_size < 300_000, res["png"].stat().st_size


@pytest.mark.kitfree
def test_committed_picture():
    from onslew.pipeline.make import BLOCK_PNG
    data = BLOCK_PNG.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 300_000


@SIGNED
def test_every_corner_has_its_own_parasitics(signed_off):
    """Each corner read the SPEF extracted with the rules SPEC.yaml pairs with it, and the
    parasitics differ between corners (max > nom > min wire capacitance)."""
    _, res, _ = signed_off
    caps = {c: sum(blocksim.spef_caps(r["spef"]).values()) for c, r in res["rcx"].items()}
    rc = {c: spec()["corners"][c]["rc"] for c in caps}
    by = {rc[c]: caps[c] for c in caps}
    assert by["max"] > by["nom"] > by["min"] > 0, by


# ---------------------------------------------------------------- the spec test
def _period_outputs():
    p = tdc.params()
    return p["clock_period_ns"], tdc.output_ports(p["taps"])


@SIGNED
def test_sdc_and_corner_rc_pairs_are_the_spec(signed_off):
    _, res, _ = signed_off
    print("\n".join(res["sta"][TYP]["readback"]["lines"]))
    assert blocksta.problems(res["used"], res["sta"][TYP]["readback"], *_period_outputs()) == []


READBACK_KEYS = ["period", "clock_uncertainty", "clock_transition", "derate_early", "derate_late",
                 "max_transition", "max_capacitance"]


@pytest.mark.parametrize("key", READBACK_KEYS + ["input_delay", "input_transition", "output_delay", "load"])
@pytest.mark.parametrize("factor", [1.01, 0.99])
@SIGNED
def test_spec_test_fails_on_a_changed_value(signed_off, key, factor):
    import copy
    _, res, _ = signed_off
    rb = copy.deepcopy(res["sta"][TYP]["readback"])
    if key in READBACK_KEYS:
        rb[key] = [v * factor for v in rb[key]]
    else:
        port = tdc.START if key.startswith("input") else "T3"
        rb["per_port"][port][key] = [v * factor for v in rb["per_port"][port][key]]
    bad = blocksta.problems(res["used"], rb, *_period_outputs())
    assert bad, f"{key} x {factor} passed"


@SIGNED
def test_spec_test_fails_on_a_wrong_rc_corner(signed_off):
    _, res, _ = signed_off
    used = {c: dict(u) for c, u in res["used"].items()}
    a, b = list(used)[:2]
    used[a]["rcx_rules"], used[b]["rcx_rules"] = used[b]["rcx_rules"], used[a]["rcx_rules"]
    bad = blocksta.problems(used, res["sta"][TYP]["readback"], *_period_outputs())
    assert any(a in x and "pairs" in x for x in bad) and any(b in x for x in bad), bad


@SIGNED
def test_spec_test_fails_on_a_changed_sdc_uncertainty(signed_off):
    """The damage of the brief: an SDC copy with the clock uncertainty changed, run through
    OpenSTA; what OpenSTA then holds fails the spec test, naming the uncertainty."""
    _, res, _ = signed_off
    d = res["dir"]
    sdc = res["pnr"]["sdc"].read_text()
    new, k = re.subn(r"^(set_clock_uncertainty )(\S+)", lambda m: m.group(1) + repr(float(m.group(2)) * 1.2),
                     sdc, flags=re.M)
    assert k == 1
    bad_sdc = d / "damaged_uncertainty.sdc"
    bad_sdc.write_text(new)
    s = blocksta.sta(d, TYP, res["pnr"]["v"], res["rcx"][TYP]["spef"], bad_sdc, tag="sta_bad_unc")
    bad = blocksta.problems(res["used"], s["readback"], *_period_outputs())
    assert len(bad) == 1 and "uncertainty" in bad[0], bad


# ---------------------------------------------------------------- LVS damage
def _lvs(gds, cdl, name):
    ok, _ = lvs(gds, cdl, B.TOP, name)
    return ok


def _boundary(ly, cell):
    from onslew.pdk.rules import layer
    return ly.cell(cell).dbbox_per_layer(ly.find_layer(*layer("prBoundary.boundary")))


def _placed(ly, top, cell, x, y):
    """The instances of `cell` in `top` whose cell boundary (prBoundary) has its lower left
    corner at (x, y) um: the instance a DEF component placed there."""
    c = ly.cell(cell)
    bnd = _boundary(ly, cell)
    return [i for i in top.each_inst() if i.cell_index == c.cell_index()
            and abs(bnd.transformed(i.dcplx_trans).left - x) < 1e-3
            and abs(bnd.transformed(i.dcplx_trans).bottom - y) < 1e-3]


def _pin_box(ly, cell, pin):
    """The DBox of `pin`'s Metal1 pin shape in `cell` (the shape under its label)."""
    from onslew.pdk.rules import layer
    c = ly.cell(cell)
    li_pin, li_txt = ly.find_layer(*layer("Metal1.pin")), ly.find_layer(*layer("Metal1.text"))
    labels = [s.dtext for s in c.shapes(li_txt).each() if s.is_text() and s.text.string == pin]
    boxes = [s.dbbox() for s in c.shapes(li_pin).each() if any(s.dbbox().contains(t.trans.disp) for t in labels)]
    assert boxes, f"{cell} has no Metal1 pin shape under a label {pin}"
    return boxes[0]


@SIGNED
def test_lvs_catches_a_cut_cts_buffer_input(signed_off):
    """The Via1s on a clock-tree buffer's input pin removed: its input floats."""
    _, res, _ = signed_off
    inst, _, _ = def_placement(res["pnr"]["def"])
    buf = tdc.roles()["clock"][0]
    in_pin = [p for p, k in pininfo(buf).items() if k == "I"][0]
    ins = sorted(i for i, (c, _, _) in inst.items() if c == buf and i.startswith("clkbuf"))
    assert ins, "CTS placed no buffer"
    target = ins[0]
    full = db.Layout()
    full.read(str(res["gds"]))                   # the cells' labels: the LVS copy has none
    ly = db.Layout()
    ly.read(str(res["lvs_gds"]))
    top = ly.cell(B.TOP)
    placed = _placed(ly, top, buf, inst[target][1], inst[target][2])
    assert len(placed) == 1, placed
    pbox = _pin_box(full, buf, in_pin).transformed(placed[0].dcplx_trans)
    cut = [i for i in top.each_inst() if ly.cell(i.cell_index).name.startswith("VIA_Via1")
           and i.dbbox().overlaps(pbox)]
    assert cut, f"no Via1 on {target}'s {in_pin}"
    for i in cut:
        i.delete()
    d = run_dir("gds", "test_block_cts_cut")
    bad = d / "tdc_cts_cut.gds"
    ly.write(str(bad))
    assert not _lvs(bad, res["cdl"], "test_block_cts_cut")


def _clock_on_start(text, k=5):
    """A routed netlist (Verilog or CDL text) with u_reg k's clock pin on START."""
    ck = tdc.roles()["registers"][0][1]
    new, n = re.subn(rf"(u_reg{k} \(.*?\.{ck}\()([^)]+)(\))", r"\1START\3", text, flags=re.S)
    assert n == 1
    return new


@SIGNED
def test_lvs_catches_a_clock_pin_on_start(signed_off):
    _, res, _ = signed_off
    d = run_dir("gds", "test_block_clk_start")
    v = d / "tdc_clk_start.v"
    v.write_text(_clock_on_start(res["pnr"]["v"].read_text()))
    bad = B.cdl(v, d / "tdc_clk_start.cdl")
    assert not _lvs(res["lvs_gds"], bad, "test_block_clk_start")


@SIGNED
def test_lvs_catches_swapped_ports(signed_off):
    _, res, _ = signed_off
    ly = db.Layout()
    ly.read(str(res["lvs_gds"]))
    top = ly.cell(B.TOP)
    swap = {"T0": "T1", "T1": "T0"}
    n = 0
    for li in ly.layer_indexes():
        for s in top.shapes(li).each():
            if s.is_text() and s.text.string in swap:
                t = s.text
                t.string = swap[t.string]
                s.text = t
                n += 1
    assert n >= 2
    d = run_dir("gds", "test_block_swapped")
    bad = d / "tdc_swapped.gds"
    ly.write(str(bad))
    assert not _lvs(bad, res["cdl"], "test_block_swapped")


# ---------------------------------------------------------------- simulation damage
@SIGNED
def test_gate_level_catches_a_clock_pin_on_start(signed_off):
    _, res, _ = signed_off
    d = run_dir("block", "test_block_sim_clk_start")
    v = d / "tdc_clk_start.sim.v"
    v.write_text(_clock_on_start(res["pnr"]["sim_v"].read_text()))
    g = blocksim.gate_level(d, v, res["timing"], tdc.params()["taps"])
    assert not g["ok"], g["text"]


@SIGNED
def test_gate_level_uses_the_sdf(signed_off):
    """The SDF's cell delays (IOPATH) 1.5 x: the codes leave the prediction (the annotation is
    what sets the delays, not the models' own)."""
    _, res, _ = signed_off
    d = run_dir("block", "test_block_slow_sdf")
    sdf = res["timing"]["sdf"].read_text()

    def scale(m):
        return "(" + ":".join(f"{float(x) * 1.5:.6f}" for x in m.group(1).split(":")) + ")"
    slow = "\n".join(re.sub(r"\(([\d.]+:[\d.]+:[\d.]+)\)", scale, ln) if "(IOPATH" in ln else ln
                     for ln in sdf.splitlines())
    assert slow != sdf
    (d / "slow.sdf").write_text(slow)
    g = blocksim.gate_level(d, res["pnr"]["sim_v"], {**res["timing"], "sdf": d / "slow.sdf"},
                            tdc.params()["taps"])
    assert not g["ok"], g["text"]


@pytest.mark.kitfree
@pytest.mark.parametrize("off, ok", [(-2, False), (-1, True), (0, True), (1, True), (2, False)])
def test_gate_judge_within_one_tap(off, ok):
    """The gate-level check passes a code one tap off the prediction, either way, and fails
    two taps off either way (the codes are whole taps: 'just past' is the next tap)."""
    n = 8
    t = {"data": [float(k + 1) for k in range(n)], "clock": [0.0] * n}
    ds = [3.5, 5.5]
    got = {-1: ("0" * n, "1", "0")}
    for i, dl in enumerate(ds):
        c = blocksta.predicted_code(t, dl) + off
        got[i] = ("1" * c + "0" * (n - c), "1", "0")
    assert blocksim.judge_gate(got, t, ds, n)[0] == ok
    bad = {**got, 0: ("1" * 3 + "0" + "1" + "0" * (n - 5), "1", "0")}      # no thermometer code
    assert not blocksim.judge_gate(bad, t, ds, n)[0]
    assert not blocksim.judge_gate({**got, -1: ("0" * n, "0", "0")}, t, ds, n)[0]


@pytest.mark.kitfree
@pytest.mark.parametrize("check", ["setup", "hold"])
def test_sta_verdict_at_zero_slack(check):
    """A corner's STA verdict: slack 0 passes, 1 fs under fails, on each corner SPEC.yaml checks
    for it; a design-limit violator fails."""
    for c in (blocksta.setup_corners() if check == "setup" else blocksta.hold_corners()):
        s = {"corner": c, "setup_slack": 1.0, "hold_slack": 1.0, "violators": "", "undecided": []}
        assert blocksta.verdict({**s, f"{check}_slack": 0.0})[0]
        assert not blocksta.verdict({**s, f"{check}_slack": -1e-6})[0]
        assert not blocksta.verdict({**s, "violators": "max slew 1 violation"})[0]


# ---------------------------------------------------------------- timing that decides nothing
SUPPLIES = ["VDD", "VSS"]
GOOD_PORTS = ["CLK input 1", "START input 1", "T3 output 1", "VSS bidirect 0", "VDD bidirect 0"]
GOOD_CHECKS = {"input ports missing set_input_delay": ["VDD", "VSS"],
               "output ports missing set_output_delay": ["VDD", "VSS"],
               "unconstrained endpoints": ["VDD", "VSS"]}


def _sta_log(smax="4.757648", smin="8.026971", ports=None, checks=None, extra="",
             drop=(), check_lines=()):
    """A log of blocksta.STA_TCL's form (as OpenSTA 3.1.0 prints it for the routed block, its
    supply ports VDD and VSS named by check_setup), with what a test changes."""
    ports = GOOD_PORTS if ports is None else ports
    checks = GOOD_CHECKS if checks is None else checks
    sec = {"SLACK": ([f"worst slack max {smax}"] if smax is not None else [])
                    + ([f"worst slack min {smin}"] if smin is not None else []),
           "VIOLATORS": [], "PORTS": list(ports),
           "CHECK_SETUP": [ln for k, v in checks.items()
                           for ln in [f"Warning: There are {len(v)} {k}."] + [f"  {x}" for x in v]]
                          + list(check_lines)}
    out = ["OpenSTA 3.1.0 GITDIR-NOT Copyright (c) 2026, Parallax Software, Inc.", extra]
    for k, lines in sec.items():
        if k in drop:
            continue
        out += [f"ONS_{k}", *lines] + ([] if k == "SLACK" else [f"ONS_END_{k}"])
    return "\n".join(out) + "\n"


def _one(ports=None, checks=None, **kw):
    return _sta_log(ports=ports, checks=checks, **kw)


# each way a corner's log can leave timing undecided: (name, log)
UNDECIDED = {
    "setup slack INF": _one(smax="INF"),
    "hold slack INF": _one(smin="INF"),
    "setup slack -INF": _one(smax="-INF"),
    "setup slack garbled": _one(smax="4.75x"),
    "hold slack missing": _one(smin=None),
    "setup slack twice": _one(extra="worst slack max 1.0"),
    "no port section": _one(drop=("PORTS",)),
    "no check_setup section": _one(drop=("CHECK_SETUP",)),
    "no violators section": _one(drop=("VIOLATORS",)),
    "unread check_setup line": _one(check_lines=["There are 2 paths."]),
    "unread port line": _one(ports=GOOD_PORTS + ["T4 output"]),
    "unclocked register": _one(checks={**GOOD_CHECKS, "unclocked register/latch pins": ["u_reg3/CLK"]}),
    "unconstrained register endpoint": _one(checks={**GOOD_CHECKS, "unconstrained endpoints": ["VDD", "VSS", "u_reg3/D"]}),
    "output without delay": _one(checks={**GOOD_CHECKS, "output ports missing set_output_delay": ["T3", "VDD", "VSS"]}),
    "input without delay": _one(checks={**GOOD_CHECKS, "input ports missing set_input_delay": ["START", "VDD", "VSS"]}),
    "a loop": _one(checks={**GOOD_CHECKS, "combinational loops in the design": ["u1/A -> u1/Y"]}),
    "a warning without items": _one(checks={**GOOD_CHECKS, "generated clocks that are not connected to a clock source": []}),
    "VDD an output": _one(ports=[p.replace("VDD bidirect", "VDD output") for p in GOOD_PORTS]),
    "VSS with a timing pin": _one(ports=[p.replace("VSS bidirect 0", "VSS bidirect 1") for p in GOOD_PORTS]),
    "VDD not a port": _one(ports=[p for p in GOOD_PORTS if not p.startswith("VDD")]),
    "a warning outside": _one(extra="Warning 450: sta.tcl line 1, virtual clock CLK can not be propagated."),
    "an error outside": _one(extra="Error 100: sta.tcl line 1, unsupported object type Port."),
    "no paths found": _one(extra="No paths found."),
}


@pytest.mark.kitfree
def test_sta_log_of_the_block_passes_every_corner():
    """The planted logs' base (the form of the routed block's log): PASS at every corner."""
    for c in CORNERS:
        s = blocksta.parse(_sta_log(), c, SUPPLIES)
        assert s["undecided"] == [] and blocksta.verdict(s)[0], (c, s)


@pytest.mark.kitfree
@pytest.mark.parametrize("bad_corner", list(CORNERS))
@pytest.mark.parametrize("fault", list(UNDECIDED))
def test_sta_undecided_fails_its_corner_alone(fault, bad_corner):
    """One corner's log leaves the timing undecided (INF, a missing or garbled slack or section, an
    unclocked register, an unconstrained endpoint, a port without its delay, a supply port that
    is not one, a warning of OpenSTA's, "No paths found"), the others are the good log: that
    corner alone FAILs, whether it checks setup, hold or both."""
    got = {}
    for c in CORNERS:
        s = blocksta.parse(UNDECIDED[fault] if c == bad_corner else _sta_log(), c, SUPPLIES)
        got[c] = blocksta.verdict(s)[0]
        if c == bad_corner:
            assert s["undecided"], (fault, s)
    assert got == {c: c != bad_corner for c in CORNERS}, (fault, got)


# each (corner, check) of the verdict: whether SPEC.yaml checks that slack at that corner
SLACK_TERMS = [(c, k, c in (blocksta.setup_corners() if k == "setup" else blocksta.hold_corners()))
               for c in CORNERS for k in ("setup", "hold")]


@pytest.mark.kitfree
@pytest.mark.parametrize("bad_corner, check, checked", SLACK_TERMS)
def test_sta_negative_slack_fails_its_corner_alone(bad_corner, check, checked):
    """One corner's log with its worst `check` slack 1 fs under 0 (-0.000001 ns), the good log
    at the others: where SPEC.yaml checks `check` at that corner, that corner alone FAILs;
    where it does not (setup at a hold-only corner, hold at a setup-only corner), every corner
    passes. The same log with that slack exactly 0 passes at every corner. Each log is read
    whole (nothing undecided), so a FAIL is the slack's."""
    arg = {"setup": "smax", "hold": "smin"}[check]
    for slack, fails in (("-0.000001", checked), ("0.000000", False)):
        got = {}
        for c in CORNERS:
            s = blocksta.parse(_sta_log(**{arg: slack}) if c == bad_corner else _sta_log(), c, SUPPLIES)
            assert s["undecided"] == [] and s["violators"] == "", (c, s)
            ok, checks = blocksta.verdict(s)
            got[c] = ok
            if c == bad_corner:
                assert s[f"{check}_slack"] == float(slack) and (check in checks) == checked, (c, s, checks)
        assert got == {c: not (fails and c == bad_corner) for c in CORNERS}, (slack, got)


@pytest.mark.kitfree
def test_case_sta_undecided_log():
    """The case c-sta-undecided: OpenSTA's log of the block with the clock taken out of the SDC
    (worst slack INF both ways), read as the log of each corner: FAIL at every corner."""
    text = (case_dir("c-sta-undecided") / "sta_noclock_slow.log").read_text()
    assert "worst slack max INF" in text
    for c in CORNERS:
        s = blocksta.parse(text, c, SUPPLIES)
        ok, checks = blocksta.verdict(s)
        assert not ok and checks, (c, s)
        assert any("INF" in u for u in s["undecided"]), s["undecided"]


def _sdc_variant(sdc, kind, verilog):
    """The block's SDC text damaged one way, leaving part of the block untimed: one leaf buffer of
    the clock tree disabled (the first of the routed netlist's `clkbuf_*__f_*`: its registers
    unclocked), START's input delay or T3's output delay taken out."""
    if kind == "leaf clock buffer disabled":
        leaves = sorted(re.findall(r"^\s*\S+ (clkbuf_\S+__f_\S+) \(", Path(verilog).read_text(), re.M))
        assert leaves, "no leaf buffer of the clock tree in the routed netlist"
        return (sdc + f"set_disable_timing -from A -to X [get_cells {leaves[0]}]\n",
                "unclocked register")
    if kind == "START without input delay":
        new, k = re.subn(r"^set_input_delay .*\n", "", sdc, flags=re.M)
        assert k == 1
        return new, "input ports missing set_input_delay: START"
    if kind == "T3 without output delay":
        new, k = re.subn(r"^set_output_delay .*get_ports T3\]\n", "", sdc, flags=re.M)
        assert k == 1
        return new, "unconstrained endpoints: T3"
    raise ValueError(kind)


@SIGNED
def test_case_sta_undecided_sdc(signed_off):
    """The case c-sta-undecided: its SDC (the block's without the clock and the constraints that
    name it) through OpenSTA on the routed block at every corner: FAIL at each (undecided, INF);
    the block's own SDC passes each (the sign-off's run)."""
    _, res, _ = signed_off
    d = res["dir"]
    sdc = case_dir("c-sta-undecided") / "noclock.sdc"
    for c in CORNERS:
        assert blocksta.verdict(res["sta"][c])[0], (c, res["sta"][c])
        s = blocksta.sta(d, c, res["pnr"]["v"], res["rcx"][c]["spef"], sdc, tag=f"sta_noclock_{c}")
        assert not blocksta.verdict(s)[0], (c, s)
        assert any("INF" in u for u in s["undecided"]), s["undecided"]
        assert any("unclocked" in u for u in s["undecided"]), s["undecided"]


@SIGNED
@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("kind", ["leaf clock buffer disabled", "START without input delay",
                                  "T3 without output delay"])
def test_sta_untimed_part_fails_its_corner(signed_off, kind, corner):
    """A part of the block left untimed at one corner (4 registers unclocked; START's paths
    unconstrained; one output unconstrained), where the worst slacks stay numbers: that corner
    FAILs naming what check_setup found; the other corners (the sign-off's) pass. The SDC's
    extra command is named by the spec test too."""
    _, res, _ = signed_off
    d = res["dir"]
    text, says = _sdc_variant(res["pnr"]["sdc"].read_text(), kind, res["pnr"]["v"])
    tag = f"sta_untimed_{re.sub(r'[^A-Za-z0-9]+', '_', kind)}_{corner}"
    sdc = d / f"{tag}_in.sdc"
    sdc.write_text(text)
    s = blocksta.sta(d, corner, res["pnr"]["v"], res["rcx"][corner]["spef"], sdc, tag=tag)
    assert all(math.isfinite(s[k]) for k in ("setup_slack", "hold_slack")) or "START" in kind, s
    assert not blocksta.verdict(s)[0] and any(says in u for u in s["undecided"]), s["undecided"]
    assert all(blocksta.verdict(res["sta"][c])[0] for c in CORNERS if c != corner)
    if kind == "leaf clock buffer disabled":
        bad = blocksta.problems(res["used"], s["readback"], *_period_outputs())
        assert any("set_disable_timing" in b for b in bad), bad


def _constraint_raised(text, by, ttype):
    """The Liberty text with every number of the `ttype` (setup_rising, hold_rising) constraint
    tables (rise and fall) of each register cell's data pin raised by `by` ns (each timing group
    found with tests/libedit.py's target); the rest byte for byte."""
    for cell, clock, data, _ in tdc.roles()["registers"]:
        _, lo, hi = target(text, {"cell": cell, "pin": data, "timing_related_pin": clock,
                                  "timing_type": ttype})
        body, n = re.subn(r"values\s*\((.*?)\)\s*;",
                          lambda m: re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?",
                                           lambda v: f"{float(v.group()) + by:.9g}", m.group(0)),
                          text[lo:hi], flags=re.S)
        assert n == 2, f"{cell}/{data} {ttype}: {n} tables, rise and fall expected"
        text = text[:lo] + body + text[hi:]
    return text


RAISE_MARGIN_NS = 0.05
SLACK_CASES = [(c, "setup") for c in blocksta.setup_corners()] + [(c, "hold") for c in blocksta.hold_corners()]


@SIGNED
@pytest.mark.parametrize("corner, check", SLACK_CASES)
def test_sta_raised_constraint_fails_its_corner(signed_off, corner, check):
    """At each corner SPEC.yaml checks `check` at: OpenSTA on the routed block with a copy of
    that corner's committed Liberty whose registers' `check` constraint tables (setup_rising or
    hold_rising, rise and fall, every register cell of the block) are raised by the sign-off's
    worst `check` slack at that corner plus 0.05 ns. The worst `check` slack must land at
    -0.05 ns (within 10 fs: OpenSTA holds times in single precision, a few fs at the clock
    period), moved by the raise alone, as it is only when a register's D ends the worst path (an
    output port ending it would leave it elsewhere). That corner FAILs on that slack: negative
    and finite, nothing undecided, no violator; its other slack is the sign-off's (within 1 fs)
    and, where checked, not negative; every other corner's sign-off verdict passes."""
    _, res, _ = signed_off
    d = res["dir"]
    good = res["sta"][corner]
    other = {"setup": "hold", "hold": "setup"}[check]
    by = good[f"{check}_slack"] + RAISE_MARGIN_NS
    lib = lib_path(corner)
    assert L.read(lib).attr("time_unit") == "1ns"
    tag = f"sta_raised_{check}_{corner}"
    bad_lib = d / f"{tag}.lib"
    bad_lib.write_text(_constraint_raised(lib.read_text(), by, f"{check}_rising"))
    s = blocksta.sta(d, corner, res["pnr"]["v"], res["rcx"][corner]["spef"], res["pnr"]["sdc"],
                     lib=bad_lib, tag=tag)
    print(f"{corner} {check}: sign-off setup {good['setup_slack']} hold {good['hold_slack']}; "
          f"raised by {by:.6f}: setup {s['setup_slack']} hold {s['hold_slack']}")
    ok, checks = blocksta.verdict(s)
    assert not ok and check in checks, (ok, checks, s)
    assert s["undecided"] == [] and s["violators"] == "", s
    assert math.isfinite(s[f"{check}_slack"]) and s[f"{check}_slack"] < 0, s
    assert s[f"{check}_slack"] == pytest.approx(good[f"{check}_slack"] - by, abs=1e-5), (s, good, by)
    assert s[f"{other}_slack"] == pytest.approx(good[f"{other}_slack"], abs=1e-6), (s, good)
    assert other not in checks or s[f"{other}_slack"] >= 0, s
    assert all(blocksta.verdict(res["sta"][c])[0] for c in CORNERS if c != corner), \
        {c: blocksta.verdict(res["sta"][c]) for c in CORNERS}


@SIGNED
def test_spec_test_fails_on_a_false_path(signed_off):
    """A false path to one register's D (OpenSTA counts the endpoint as constrained): the spec
    test names the command SPEC.yaml's block_sdc does not give."""
    _, res, _ = signed_off
    d = res["dir"]
    sdc = d / "false_path.sdc"
    sdc.write_text(res["pnr"]["sdc"].read_text() + "set_false_path -to [get_pins u_reg3/D]\n")
    s = blocksta.sta(d, TYP, res["pnr"]["v"], res["rcx"][TYP]["spef"], sdc, tag="sta_false_path")
    bad = blocksta.problems(res["used"], s["readback"], *_period_outputs())
    assert len(bad) == 1 and "set_false_path" in bad[0], bad


@pytest.mark.kitfree
def test_codes_and_prediction():
    t = {"data": [1.0, 2.0, 3.0, 4.0], "clock": [0.1, 0.1, 0.2, 0.1]}
    assert [blocksta.predicted_code(t, dl) for dl in (0.5, 0.95, 1.5, 2.85, 3.95, 9)] == [0, 1, 1, 3, 4, 4]
    assert blocksim.code_of("1110000") == (3, None)
    assert blocksim.code_of("111x000") == (3.5, None)
    assert blocksim.code_of("1101000")[1] and blocksim.code_of("11xx000")[1]
    assert blocksim.deltas(t, 4, k_max=2) == sorted(blocksim.deltas(t, 4, k_max=2))


@SIGNED
def test_slice_judge_fails_on_another_code(signed_off):
    """The transistor-level slice against gate-level codes one tap off: it must disagree."""
    _, res, _ = signed_off
    s = res["slice"]
    for step in (1, -1):
        fake = {**res["gate"], "codes": [max(0, c + step) for c in res["gate"]["codes"]]}
        assert not blocksim.judge_slice(s["measured"], fake)["ok"], step
    assert blocksim.judge_slice(s["measured"], res["gate"])["ok"]


# ---------------------------------------------------------------- DRC damage
def needed_tap(def_path, lu=20.0):
    """(tap instance, how far the farthest cell with devices in its NWell strip then lies from
    the nearest remaining tap): the tap whose removal leaves a cell farthest from every other tap
    of the NWell it shares (rows 2k and 2k+1 share one), or None when no removal leaves any cell
    more than `lu` um away."""
    inst, _, _ = def_placement(def_path)
    r = tdc.roles()
    tapc, fill = r["tap"][0], set(r["fillers"])
    row = {i: round((y - min(v[2] for v in inst.values())) / T.H) for i, (_, _, y) in inst.items()}
    taps = [i for i, v in inst.items() if v[0] == tapc]
    cells = [i for i, v in inst.items() if v[0] != tapc and v[0] not in fill]
    best = None
    for t in taps:
        strip = row[t] // 2
        others = [inst[o][1] for o in taps if o != t and row[o] // 2 == strip]
        far = max((min(abs(inst[c][1] - x) for x in others) if others else 1e9)
                  for c in cells if row[c] // 2 == strip) if any(row[c] // 2 == strip for c in cells) else 0
        if far > lu and (best is None or far > best[1]):
            best = (t, far)
    return best


@SIGNED
def test_drc_catches_a_needed_tap_removed(signed_off):
    _, res, _ = signed_off
    found = needed_tap(res["pnr"]["def"])
    assert found, "no tap of this block is needed alone by the latch-up rule"
    t, far = found
    inst, _, _ = def_placement(res["pnr"]["def"])
    ly = db.Layout()
    ly.read(str(res["gds"]))
    top = ly.cell(B.TOP)
    width = _boundary(ly, inst[t][0]).width()
    filler = [c for c in tdc.roles()["fillers"] if ly.cell(c) and abs(_boundary(ly, c).width() - width) < 1e-6]
    assert filler, "no filler as wide as the tap"
    hit = _placed(ly, top, inst[t][0], inst[t][1], inst[t][2])
    assert len(hit) == 1, hit
    hit[0].cell_index = ly.cell(filler[0]).cell_index()
    d = run_dir("gds", "test_block_notap")
    bad = d / "tdc_notap.gds"
    ly.write(str(bad))
    counts, _ = B.drc(bad, B.TOP, "test_block_notap")
    assert any(k.startswith("LU.") for k in counts), counts
    assert far > 20


# ---------------------------------------------------------------- the router
def _def_body(p):
    return [ln for ln in p.read_text().splitlines() if not ln.startswith(("#", "DATE"))]


def test_pnr_is_deterministic(cells):
    a = B.pnr(run_dir("block", "test_block_det_a"))
    b = B.pnr(run_dir("block", "test_block_det_b"))
    assert a["ok_run"] and b["ok_run"]
    assert _def_body(a["def"]) == _def_body(b["def"])


def test_route_violations_are_reported(cells):
    """A LEF with the output inverter's input bar 0.10 um off its site centre leaves Metal1
    spacing faults (KIT-FACTS); both the router's count and its report must show them."""
    cell, inp, _ = tdc.roles()["outputs"][0]
    text = B.LEF.read_text()
    start = text.index(f"MACRO {cell}\n")
    m = re.compile(rf"(PIN {inp}\n(?:.*\n)*?\s+RECT )(\S+) (\S+) (\S+) (\S+) ;").search(text, start)
    x0, y0, x1, y1 = (float(v) for v in m.groups()[1:])
    bad = text[:m.start(2)] + f"{x0 + 0.1:.3f} {y0:.3f} {x1 + 0.1:.3f} {y1:.3f} ;" + text[m.end():]
    d = run_dir("block", "test_block_badlef")
    lef = d / "bad.lef"
    lef.write_text(bad)
    p = B.pnr(d, lef=lef, extra_env={"ONS_DRT_END_ITER": "3"})
    assert p["ok_run"]
    assert p["violations"] > 0
    assert p["report_violations"] == p["violations"]


@SIGNED
def test_block_gds_pins(signed_off):
    """Top-level pins of the merged GDS: every port a pin and a label; VDD/VSS on TopMetal2."""
    _, res, _ = signed_off
    ly = db.Layout()
    ly.read(str(res["gds"]))
    top = ly.cell(B.TOP)
    texts = set()
    for li in ly.layer_indexes():
        texts |= {s.text.string for s in top.shapes(li).each() if s.is_text()}
    ports = {"START", "CLK", "VDD", "VSS"} | set(tdc.output_ports(tdc.params()["taps"]))
    assert ports <= texts, ports - texts
    lib = L.read(B.lib_path(TYP))
    assert lib.one("cell", tdc.roles()["clock"][0])

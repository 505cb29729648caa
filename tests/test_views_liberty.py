"""Liberty, Verilog and report views against fresh simulations.

(a) every corner's Liberty file regenerated here agrees with the committed one, entry by entry
    (SPEC.yaml gates.committed_liberty_vs_regenerated, onslew.pdk.liberty.compare: text equal,
    numbers within 1 %, times within 1 % or 0.5 ps), all corners judged by one function,
    gate_over_corners; for each corner in turn, through that same function, that corner's
    committed file with one delay entry halved, or set 1.01 x the tolerance off the regenerated
    value either way, and the other corners' committed files unchanged, fails at that corner
    alone, naming that entry alone, and the entry 0.99 x the tolerance off either way passes
    at every corner; the case ../shared/cases/c-libgate/ runs
    on the regenerated typ file (each of its edits of the committed file fails, naming cell, pin
    and attribute; the unedited copy passes). The gate's limits on every kind of entry, on
    small libraries: tests/test_libgate.py;
(b) one arc per logic cell, re-simulated with a bench written here (not charlib's; its input
    built here from lib/driver_waveform.yaml, the library's stated input waveform) at a point
    off the table grid, agrees with the bilinear interpolation of the committed tables
    (SPEC.yaml gates.arc_resim_vs_table), through arc_gate_over_corners; for each corner in
    turn, through that same function and against the same benches of the first logic cell at
    every corner, that corner's committed file with one entry of the table cell holding the
    point halved, or doubled, and the other corners' committed files unchanged, fails at that
    corner alone, on that table alone;
(c) lib/onslew.v's specify delays equal the committed typ Liberty at the stated point, it
    matches a regeneration, Icarus compiles it and its simulated delays are those figures;
(d) OpenSTA reads every Liberty file without a warning or an error (and reports a damaged one);
(e) lib/REPORT.md's figures are those of the committed Liberty files and the kit's.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from onslew import BUILD, ROOT
from onslew.pdk import liberty as L
import libedit
from onslew.library.functions import characterised, logic
from onslew.views.libwriter import generate, lib_path
from onslew.pdk.kit import env, tool
from onslew.tools.runs import run_dir
from onslew.pdk.spec import case_dir, gate
from onslew.sim.spice import TSTEP_MAX, header, meas, ngspice
from onslew.pdk.spec import CORNERS

CORNER_NAMES = list(CORNERS)
LOGIC = logic()
FIRST = sorted(LOGIC)[0]        # the cell the planted faults hit
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def committed(corner):
    return lib_path(corner)


REGENERATED = pytest.mark.xdist_group("liberty_regenerated")   # the tests reading the one regeneration


@pytest.fixture(scope="module")
def regenerated():
    """{corner: path} of every corner's Liberty file characterised here, once (the tests that
    read it are one xdist group)."""
    out = BUILD / "test_views_liberty" / "lib"
    if out.exists():
        shutil.rmtree(out)
    paths, seconds = generate(out=out)
    print(f"characterisation of {len(paths)} corners: {seconds:.1f} s")
    return paths


# ---------------------------------------------------------------- (a)
REGEN = gate("committed_liberty_vs_regenerated")


def liberty_mismatches(committed_path, regenerated_path):
    """The figures of the committed file that the regenerated one does not reproduce, within
    SPEC.yaml gates.committed_liberty_vs_regenerated."""
    return L.compare(committed_path, regenerated_path, REGEN["rel"], REGEN["abs_ns"])


def gate_over_corners(committed_files, regenerated_files):
    """{corner: liberty_mismatches} of each corner's committed file against its regenerated one;
    a corner in one map only is an error, not a pass."""
    if set(committed_files) != set(regenerated_files):
        raise ValueError(f"corners committed {sorted(committed_files)} "
                         f"!= regenerated {sorted(regenerated_files)}")
    return {c: liberty_mismatches(committed_files[c], regenerated_files[c]) for c in committed_files}


def _edit_entry(text, cell=FIRST, table="cell_rise", row=3, col=2, to=None):
    """The Liberty text with one entry of one delay table of a cell halved (or set to to(old));
    returns (text, old value, the value as written)."""
    c0 = text.index(f"cell ({cell})")
    t0 = text.index(f"{table} (", c0)
    v0 = text.index("values (", t0)
    rows = list(re.finditer(r'"([^"]*)"', text[v0:]))
    m = rows[row]
    nums = [x.strip() for x in m.group(1).split(",")]
    old = float(nums[col])
    nums[col] = f"{(to or (lambda x: x / 2))(old):.6g}"
    a, b = v0 + m.start(1), v0 + m.end(1)
    return text[:a] + ", ".join(nums) + text[b:], old, float(nums[col])


def _planted(d, corner, name, text):
    """{corner: path}: the committed files, but `corner`'s replaced by `text` (written to d)."""
    f = d / f"{corner}_{name}.lib"
    f.write_text(text)
    return {c: (f if c == corner else committed(c)) for c in CORNER_NAMES}


@REGENERATED
def test_committed_liberty_reproduced(regenerated):
    """Every corner regenerated (once, on one pytest worker) and compared with the committed
    files through gate_over_corners. Then, for each corner in turn, that corner's committed file
    with one entry of FIRST's cell_rise table (values[3][2]) halved, set 1.01 x the gate's
    tolerance above and below the regenerated value, and 0.99 x above and below, the other
    corners' committed files unchanged, through the same gate_over_corners: each of the first
    three fails at that corner alone, naming that entry alone, the 0.99 x twins pass at every
    corner. OpenSTA reads the regenerated files quietly."""
    assert sorted(regenerated) == sorted(CORNER_NAMES), regenerated
    for corner in CORNER_NAMES:
        figs = L.entries(L.read(committed(corner)))
        tables = [k for k in figs if "/values[" in k]
        assert len(tables) >= 6 * 49 * len(LOGIC), f"committed {corner} Liberty lacks its tables"
    verdict = gate_over_corners({c: committed(c) for c in CORNER_NAMES}, regenerated)
    assert list(verdict) == CORNER_NAMES
    for corner, bad in verdict.items():
        assert bad == [], f"{corner}: {len(bad)} figures differ, first: {bad[:5]}"

    # planted: one corner's committed file with one entry off, the other corners' unchanged
    d = run_dir("test_views_liberty", "damaged_lib")
    info = LOGIC[FIRST]
    path = (f"{FIRST}/{info['output']}/timing(related_pin={info['inputs'][0]},"
            f"timing_type=combinational)/cell_rise/values[3][2]")
    for corner in CORNER_NAMES:
        base = committed(corner).read_text()
        only = {c: ([path] if c == corner else []) for c in CORNER_NAMES}
        text, old, _ = _edit_entry(base)
        verdict = gate_over_corners(_planted(d, corner, "halved", text), regenerated)
        assert {c: [m[0] for m in v] for c, v in verdict.items()} == only, (corner, "halved", verdict)
        _, got, ref = verdict[corner][0]
        assert got == pytest.approx(old / 2, rel=1e-5) and ref == pytest.approx(old, rel=1e-2)
        # the entry f x the gate's tolerance off the regenerated value, either way
        reg = L.read(regenerated[corner])
        _, _, rows = L.table(reg.one("cell", FIRST).one("pin", info["output"])
                             .one("timing").one("cell_rise"))
        new = rows[3][2]
        tol = max(REGEN["rel"] * abs(new), REGEN["abs_ns"] / L.time_unit_ns(reg))
        for f in (1.01, 0.99):
            for sign in (1, -1):
                text, _, written = _edit_entry(base, to=lambda x: new + sign * f * tol)
                assert (abs(written - new) > tol) == (f > 1), (corner, f, sign, written, new, tol)
                verdict = gate_over_corners(_planted(d, corner, f"{f}_{sign}", text), regenerated)
                want = only if f > 1 else {c: [] for c in CORNER_NAMES}
                assert {c: [m[0] for m in v] for c, v in verdict.items()} == want, \
                    (corner, f, sign, verdict)

    msgs, text = sta_messages(*regenerated.values(), name="sta_regen")
    assert msgs == [], text


@REGENERATED
def test_libgate_case(regenerated):
    """The case ../shared/cases/c-libgate/: each of its edits of a fresh copy of the committed
    typ Liberty, and the unedited copy, against the typ file regenerated above, through the
    gate; every verdict the case's, every failure naming the edited cell, pin and attribute."""
    base = Path(yaml.safe_load((case_dir("c-libgate") / "edits.yaml").read_text())["base"]).name
    ref = [p for p in regenerated.values() if Path(p).name == base]
    assert len(ref) == 1, f"the case's base {base} is not one of the regenerated files {regenerated}"
    results = libedit.run_case(ref[0], REGEN["rel"], REGEN["abs_ns"])
    for eid, want, got, wrong in results:
        print(f"c-libgate {eid}: {got} (expected {want}){'; ' + '; '.join(wrong) if wrong else ''}")
    assert [(r[0], r[2], r[3]) for r in results] == [(r[0], r[1], []) for r in results]


# ---------------------------------------------------------------- (b)
from arcbench import OFF_GRID, TOL_ABS, TOL_REL, bench  # noqa: E402 (the independent arc bench)


def arc_mismatches(lib_file, cell, measured, point=OFF_GRID):
    """[(table, table value, simulated)] where the committed table, interpolated at point,
    is off the simulation by more than 5 % or 2 ps."""
    lib = L.read(lib_file)
    t = lib.one("cell", cell).one("pin", LOGIC[cell]["output"]).one("timing")
    bad = []
    for name in DELAYS:
        i1, i2, rows = L.table(t.one(name))
        x = L.interp(i1, i2, rows, *point)
        y = measured[name]
        if abs(x - y) > max(TOL_REL * abs(y), TOL_ABS):
            bad.append((name, x, y))
    return bad


def arc_gate_over_corners(lib_files, cell, measured):
    """{corner: arc_mismatches} of each corner's Liberty file against the bench of the cell at
    that corner; a corner in one map only is an error, not a pass."""
    if set(lib_files) != set(measured):
        raise ValueError(f"corners of the files {sorted(lib_files)} != of the benches {sorted(measured)}")
    return {c: arc_mismatches(lib_files[c], cell, measured[c]) for c in lib_files}


@pytest.fixture(scope="module")
def simulated(spice):
    """{(cell, corner): the bench at OFF_GRID}, each simulated when first asked for (pytest
    workers each run a few of the cases: none simulates every cell)."""
    class Sims(dict):
        def __missing__(self, key):
            cell, corner = key
            self[key] = bench(cell, spice[cell], corner, *OFF_GRID, L.read(committed(corner)))
            return self[key]
    return Sims()


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", sorted(LOGIC) or [None])    # never empty: pytest would skip
def test_arc_resimulated_off_grid(simulated, cell, corner):
    assert cell, "no combinational cell in the library"
    sim = simulated[cell, corner]
    assert all(v > 0 for v in sim.values()), sim
    bad = arc_gate_over_corners({corner: committed(corner)}, cell, {corner: sim})[corner]
    assert bad == [], f"{cell} {corner} at {OFF_GRID}: (table, interpolated, simulated) {bad}"


def _segment(idx, x):
    """(k, fraction) with idx[k] <= x <= idx[k + 1]: where x lies on a table index."""
    k = next(k for k in range(len(idx) - 1) if idx[k] <= x <= idx[k + 1])
    return k, (x - idx[k]) / (idx[k + 1] - idx[k])


def test_arc_check_catches_halved_delay(simulated):
    """For each corner in turn, that corner's committed file with one cell_fall entry of FIRST
    halved, then doubled (the corner of the table cell holding OFF_GRID with the largest
    interpolation weight, read from that file's indices), the other corners' committed files
    unchanged, through arc_gate_over_corners against the `simulated` fixture's bench of FIRST at
    each corner (the benches test_arc_resimulated_off_grid judges; a bench not yet run on this
    pytest worker is run once there): cell_fall fails at that corner alone."""
    cell = FIRST
    d = run_dir("test_views_liberty", "damaged_arc")
    sims = {c: simulated[cell, c] for c in CORNER_NAMES}
    for corner in CORNER_NAMES:
        base = committed(corner).read_text()
        t = L.parse(base).one("cell", cell).one("pin", LOGIC[cell]["output"]).one("timing")
        i1, i2, _ = L.table(t.one("cell_fall"))
        (a, fa), (b, fb) = _segment(i1, OFF_GRID[0]), _segment(i2, OFF_GRID[1])
        weight = {(a + i, b + j): (fa if i else 1 - fa) * (fb if j else 1 - fb)
                  for i in (0, 1) for j in (0, 1)}
        row, col = max(weight, key=weight.get)
        for name, edit in (("halved", lambda x: x / 2), ("doubled", lambda x: 2 * x)):
            text, old, written = _edit_entry(base, cell, "cell_fall", row, col, to=edit)
            assert written == pytest.approx(edit(old), rel=1e-5)
            verdict = arc_gate_over_corners(_planted(d, corner, name, text), cell, sims)
            assert {c: [m[0] for m in v] for c, v in verdict.items()} == \
                {c: (["cell_fall"] if c == corner else []) for c in CORNER_NAMES}, \
                (corner, name, (row, col), verdict)


# ---------------------------------------------------------------- (c)
def specify_mismatches(verilog_file, lib_file):
    """[(module, in, out, verilog (rise, fall), liberty (rise, fall))] that differ, plus arcs
    present in one file only, for the cells the Liberty holds (sequential cells are not
    characterised yet: their models keep their own specify blocks)."""
    from onslew.views.verilog import arcs, read_specify
    lib = L.read(lib_file)
    held = {c.args[0] for c in lib.sub("cell")}
    v = {k: x for k, x in read_specify(verilog_file).items() if k[0] in held}
    want = {}
    for c in lib.sub("cell"):
        for a, y, r, f in arcs(lib, c.args[0]):
            want[(c.args[0], a, y)] = (r, f)
    bad = []
    for k in sorted(set(v) | set(want)):
        if v.get(k) != want.get(k):
            bad.append((*k, v.get(k), want.get(k)))
    return bad


def test_specify_equals_typ_liberty():
    vf, lf = ROOT / "lib" / "onslew.v", committed("typ_1p20V_25C")
    from onslew.views.verilog import read_specify
    assert len([k for k in read_specify(vf) if k[0] in LOGIC]) == len(LOGIC)
    assert specify_mismatches(vf, lf) == []


def test_specify_check_catches_damage():
    d = run_dir("test_views_liberty", "damaged_v")
    text = (ROOT / "lib" / "onslew.v").read_text()
    a, y = LOGIC[FIRST]["inputs"][0], LOGIC[FIRST]["output"]
    start = text.index(f"module {FIRST} ")
    m = re.compile(rf"\({a} => {y}\) = \(([0-9.]+),").search(text, start)
    bad_v = d / "onslew.v"
    bad_v.write_text(text[:m.start(1)] + f"{float(m.group(1)) / 2:.6g}" + text[m.end(1):])
    bad = specify_mismatches(bad_v, committed("typ_1p20V_25C"))
    assert [b[:3] for b in bad] == [(FIRST, a, y)], bad


def test_verilog_regenerates_identically():
    from onslew.views.verilog import write
    d = run_dir("test_views_liberty", "verilog")
    out = write(committed("typ_1p20V_25C"), d / "onslew.v")
    assert out.read_text() == (ROOT / "lib" / "onslew.v").read_text()


TB = """`timescale 1ns/1ps
module tb;
  reg A; wire Y; real t0;
  {cell} dut (.{a}(A), .{y}(Y));
  initial begin
    A = 0; #5;
    A = 1; t0 = $realtime; @(negedge Y); $display("FALL %0.4f", $realtime - t0); #5;
    A = 0; t0 = $realtime; @(posedge Y); $display("RISE %0.4f", $realtime - t0);
    $finish;
  end
endmodule
"""


def test_icarus_compiles_and_uses_specify():
    """The whole lib/onslew.v (sequential models too) compiles; the chain cell ("!A") shows
    its specify delays."""
    from onslew.library.cells import chain_cell
    from onslew.views.verilog import read_specify
    cell = chain_cell()
    a, y = LOGIC[cell]["inputs"][0], LOGIC[cell]["output"]
    d = run_dir("test_views_liberty", "icarus")
    (d / "tb.v").write_text(TB.format(cell=cell, a=a, y=y))
    vf = ROOT / "lib" / "onslew.v"
    p = subprocess.run([tool("iverilog"), "-gspecify", "-o", "sim", str(vf), "tb.v"], cwd=d,
                       env=env(), capture_output=True, text=True)
    assert p.returncode == 0 and not p.stderr.strip(), p.stderr
    p = subprocess.run([tool("vvp"), "-n", "sim"], cwd=d, env=env(), capture_output=True, text=True)
    got = dict(re.findall(r"^(RISE|FALL) ([0-9.]+)", p.stdout, re.M))
    rise, fall = read_specify(vf)[(cell, a, y)]
    assert float(got["RISE"]) == pytest.approx(rise, abs=0.0005)
    assert float(got["FALL"]) == pytest.approx(fall, abs=0.0005)


# ---------------------------------------------------------------- (d)
def sta_messages(*libs, name="sta"):
    """Warnings and errors OpenSTA prints while reading the Liberty files (plus a failed exit)."""
    d = run_dir("test_views_liberty", name)
    tcl = "".join(f"read_liberty {p}\n" for p in libs)
    tcl += 'puts "cells [llength [get_lib_cells */*]]"\nexit\n'
    (d / "read.tcl").write_text(tcl)
    p = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=d,
                       env=env(), capture_output=True, text=True)
    text = p.stdout + p.stderr
    msgs = [ln for ln in text.splitlines() if re.search(r"warning|error", ln, re.I)]
    if p.returncode != 0:
        msgs.append(f"exit {p.returncode}")
    return msgs, text


def test_sta_reads_liberty_quietly():
    msgs, text = sta_messages(*[committed(c) for c in CORNER_NAMES])
    assert msgs == [], text
    assert f"cells {len(CORNER_NAMES) * len(characterised())}" in text, text   # every cell x every library


def test_sta_check_catches_damage():
    d = run_dir("test_views_liberty", "damaged_sta")
    bad = d / "bad.lib"
    text, k = re.subn(r"timing_sense : (\w+);", r"timing_sense : \1_unite;",
                      committed("typ_1p20V_25C").read_text(), count=1)
    assert k == 1
    bad.write_text(text)
    msgs, _ = sta_messages(bad, name="sta_damaged")
    assert any("_unite" in m for m in msgs), msgs


# ---------------------------------------------------------------- (e)
def report_mismatches(report_file):
    from onslew.reports.report import read_report
    from onslew.reports.pairs import compare, compared, rows
    rep = read_report(report_file)
    bad = []
    for pair in compared():
        for corner, (o, k) in compare(pair=pair).items():
            for label, _, key in rows(pair.inp):
                got = rep.get((pair.ours, corner, label))
                if got is None or not (L.close(got[0], o[key], 1e-5, 0) and L.close(got[1], k[key], 1e-5, 0)):
                    bad.append((corner, label, got, (o[key], k[key])))
    return bad


def test_report_matches_liberty():
    assert report_mismatches(ROOT / "lib" / "REPORT.md") == []


def test_report_check_catches_damage():
    d = run_dir("test_views_liberty", "damaged_report")
    text = (ROOT / "lib" / "REPORT.md").read_text()
    text = re.sub(r"\| cell_rise \| ns \| ([0-9.]+)",
                  lambda m: f"| cell_rise | ns | {float(m.group(1)) * 1.1:.6g}", text, count=1)
    (d / "REPORT.md").write_text(text)
    bad = report_mismatches(d / "REPORT.md")
    assert [(b[0], b[1]) for b in bad] == [("typ_1p20V_25C", "cell_rise")], bad

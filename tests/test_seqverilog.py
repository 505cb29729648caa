"""lib/onslew.v for the sequential cells: path delay, timing checks and their Icarus stand-in.

(a) the figures of each register's module in lib/onslew.v (the path delay, the specparams the
    $setuphold / $width checks name) equal the committed typ Liberty at the stated points: the
    path delay at onslew.views.verilog.SEQ_POINT, each constraint at the entry nearest the path delay's
    CLK transition (read here, with code of its own), and the module's comment names those
    entries; a copy with one number changed is caught, one test per number, and so is a comment
    naming another entry;
(b) Icarus Verilog ignores $setuphold and $width (it says "Timing checks are not supported":
    shown here with the checks compiled in) and runs the behavioural stand-in: a D edge 1 ps
    inside the setup window or the hold window of each D edge makes the output x, 1 ps outside
    it does not (the output takes the value the register must take: the new D before the
    window, the old D after it), a CLK high / low pulse 1 ps shorter than mpw_high / mpw_low
    makes it x, 1 ps longer does not, and the output changes at the CLK edge + the path delay.
    Times are on Icarus's 1 ps grid: "1 ps" is 0.5-1.5 ps from the window edge. Each case fails
    on a damaged copy: the window edge moved 2 ps (each of the six limits, each way), the
    notifier doing nothing, a path delay 10 ps late;
(c) `python3 -m onslew.views.verilog --lib <typ Liberty> --out <file>` gives lib/onslew.v again;
(d) the generator on a hand-written Liberty (tests/cases/seqverilog_register.lib.tmpl with
    tests/cases/seqverilog_windows.yaml: negative setup, both positive, negative hold) states
    the entries it must state, and its models pass (b); sampling D at the CLK edge instead of
    in the window (the stand-in's delays set to 0) fails the cases outside a window that lies
    off the edge; no common sampling point is an error.

(a)-(c) read the committed lib/onslew_typ_1p20V_25C.lib and lib/onslew.v: they fail until the
Liberty holds the sequential cells and lib/onslew.v is regenerated from it.
"""
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import pytest
import yaml

from onslew import ROOT
from onslew.pdk import liberty as L
from onslew.views import verilog as V
from onslew.library.cells import desc, of_kind
from onslew.views.libwriter import lib_path
from onslew.pdk.conventions import conventions, kit_lib
from onslew.pdk.kit import env, tool
from onslew.tools.runs import run_dir

CELLS = of_kind("sequential")
VFILE = ROOT / "lib" / "onslew.v"
CASES = Path(__file__).resolve().parent / "cases"
NUMBERS = ("path_rise", "path_fall") + V.LIMITS
G = 2000            # ps between the preparing events of a case; every figure must be < G / 2
M = 1               # ps: a D edge or a pulse end this far inside / outside a window edge


def typ_lib():
    return lib_path(V.CORNER)


# ---------------------------------------------------------------- reading both files
def liberty_figures(lib_file, cell, points=None):
    """{NUMBERS name: ns} of a register in a Liberty file, at the stated points, read here
    (`points`, a dict, receives {name: table position} of the constraints)."""
    lib = L.read(lib_file)
    d = desc(cell)
    assert lib.sub("cell", cell), f"{lib_file} holds no cell {cell} (not characterised yet?)"
    c = lib.one("cell", cell)
    points = {} if points is None else points

    def timing(pin, **want):
        ts = [t for t in c.one("pin", pin).sub("timing")
              if all(t.attr(k, "").strip() == v for k, v in want.items())]
        assert len(ts) == 1, (pin, want, len(ts))
        return ts[0]

    def tab(g):
        i1, i2, rows = L.table(g)
        t = lib.sub("lu_table_template", g.args[0])
        if t and (not i1 or not i2):
            ti1, ti2, _ = L.table(t[0])
            i1, i2 = i1 or ti1, i2 or ti2
        return i1, i2, rows

    def near(index, x):
        return min(range(len(index)), key=lambda k: (abs(index[k] - x), k))

    arc = timing(d["output"], related_pin=d["clock"], timing_type="rising_edge")
    i, j = V.SEQ_POINT
    i1, _, rise = tab(arc.one("cell_rise"))
    x = i1[i]
    out = {"path_rise": rise[i][j], "path_fall": tab(arc.one("cell_fall"))[2][i][j]}
    for ttype, kind in (("setup_rising", "setup"), ("hold_rising", "hold")):
        t = timing(d["data"], related_pin=d["clock"], timing_type=ttype)
        for edge in ("rise", "fall"):
            a1, a2, rows = tab(t.one(f"{edge}_constraint"))
            points[f"{kind}_{edge}"] = (near(a1, x), near(a2, x))
            out[f"{kind}_{edge}"] = rows[near(a1, x)][near(a2, x)]
    t = timing(d["clock"], timing_type="min_pulse_width")
    for edge, name in (("rise", "mpw_high"), ("fall", "mpw_low")):
        a1, _, rows = tab(t.one(f"{edge}_constraint"))
        points[name] = (near(a1, x),)
        out[name] = rows[0][near(a1, x)]
    return out


def module_text(vfile, cell):
    text = Path(vfile).read_text()
    m = re.search(rf"^module\s+{cell}\b.*?^endmodule\b", text, re.S | re.M)
    assert m, f"{vfile}: no module {cell}"
    return m.group(0)


NUM = r"-?[0-9.]+(?:[eE][-+]?[0-9]+)?"


def verilog_figures(vfile, cell):
    """{NUMBERS name: ns} that the module states (specparams resolved), and its problems."""
    d = desc(cell)
    ck, dt, q = d["clock"], d["data"], d["output"]
    mt = module_text(vfile, cell)
    n = notifier_of(mt)
    sp = {}
    for decl in re.findall(r"\bspecparam\b(.*?);", mt, re.S):
        for k, v in re.findall(rf"(\w+)\s*=\s*({NUM})", decl):
            sp[k] = float(v)
    val = lambda s: sp[s] if s in sp else float(s)  # noqa: E731
    out, bad = {}, []
    sense = "-" if d["inverted"] else r"\+"
    m = re.findall(rf"\(\s*posedge\s+{ck}\s*=>\s*\(\s*{q}\s*{sense}:\s*{dt}\s*\)\s*\)\s*=\s*"
                   rf"\(\s*({NUM})\s*,\s*({NUM})\s*\)\s*;", mt)
    if len(m) == 1:
        out["path_rise"], out["path_fall"] = float(m[0][0]), float(m[0][1])
    else:
        bad.append(f"{len(m)} paths (posedge {ck} => ({q} {sense}: {dt}))")
    for edge, e in (("posedge", "rise"), ("negedge", "fall")):
        m = re.findall(rf"\$setuphold\s*\(\s*posedge\s+{ck}\s*,\s*{edge}\s+{dt}\s*,\s*(\w+|{NUM})\s*,"
                       rf"\s*(\w+|{NUM})\s*,\s*{n}\b", mt)
        if len(m) == 1:
            out[f"setup_{e}"], out[f"hold_{e}"] = val(m[0][0]), val(m[0][1])
        else:
            bad.append(f"{len(m)} $setuphold({edge} {dt})")
    for edge, name in (("posedge", "mpw_high"), ("negedge", "mpw_low")):
        m = re.findall(rf"\$width\s*\(\s*{edge}\s+{ck}\s*,\s*(\w+|{NUM})\s*,\s*0\s*,\s*{n}\s*\)", mt)
        if len(m) == 1:
            out[name] = val(m[0])
        else:
            bad.append(f"{len(m)} $width({edge} {ck})")
    return out, bad


def figure_mismatches(vfile, lib_file, cell):
    """[(name, Verilog, Liberty)] that differ, or a problem reading the module."""
    want = liberty_figures(lib_file, cell)
    got, bad = verilog_figures(vfile, cell)
    return bad + [(k, got.get(k), want[k]) for k in NUMBERS if got.get(k) != want[k]]


def damage_number(vfile, cell, name, out, delta=0.001):
    """A copy of vfile whose figure `name` in the module of cell is moved by delta ns."""
    text = Path(vfile).read_text()
    a = text.index(f"module {cell} ")
    b = text.index("endmodule", a)
    mt = text[a:b]
    if name.startswith("path_"):
        m = re.search(rf"\(\s*posedge[^;]*=>[^;]*\)\s*=\s*\(\s*({NUM})\s*,\s*({NUM})\s*\)", mt)
        g = 1 if name == "path_rise" else 2
    else:
        m = re.search(rf"\bspecparam\b[^;]*?\b{name}\s*=\s*({NUM})", mt)
        g = 1
    assert m, (cell, name)
    new = f"{float(m.group(g)) + delta:.6g}"
    mt = mt[:m.start(g)] + new + mt[m.end(g):]
    Path(out).write_text(text[:a] + mt + text[b:])
    return out


# ---------------------------------------------------------------- (a)
@pytest.mark.parametrize("cell", CELLS)
def points_stated(vfile, lib_file, cell):
    """Whether the module's comment names the table entries the constraints come from."""
    pts = {}
    liberty_figures(lib_file, cell, pts)
    (a, b), (k,) = pts["setup_rise"], pts["mpw_high"]
    assert len(set(pts[n] for n in V.LIMITS[:4])) == 1 and pts["mpw_low"] == (k,), pts
    mt = module_text(vfile, cell)
    said = " ".join(ln.strip().lstrip("/") for ln in mt.splitlines() if ln.strip().startswith("//"))
    return f"setup/hold at [{a}][{b}]" in said and f"mpw at [{k}]" in said


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.kitfree
def test_figures_equal_typ_liberty(cell):
    assert figure_mismatches(VFILE, typ_lib(), cell) == []
    assert points_stated(VFILE, typ_lib(), cell)
    mt = module_text(VFILE, cell)
    assert f"`ifdef {V.MACRO}" in mt and f"`ifndef {V.MACRO}" in mt, "the checks are not guarded"


@pytest.mark.parametrize("name", NUMBERS)
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.kitfree
def test_figure_check_catches_damage(cell, name):
    d = run_dir("test_seqverilog", f"damaged_{cell}_{name}")
    bad = damage_number(VFILE, cell, name, d / "onslew.v")
    got = figure_mismatches(bad, typ_lib(), cell)
    assert [g[0] for g in got] == [name], got


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.kitfree
def test_points_check_catches_damage(cell):
    d = run_dir("test_seqverilog", f"damaged_points_{cell}")
    text = VFILE.read_text()
    a = text.index(f"module {cell} ")
    b = text.index("endmodule", a)
    mt, k = re.subn(r"setup/hold at \[(\d+)\]", lambda m: f"setup/hold at [{int(m.group(1)) + 1}]",
                    text[a:b])
    assert k == 1
    (d / "onslew.v").write_text(text[:a] + mt + text[b:])
    assert not points_stated(d / "onslew.v", typ_lib(), cell)


# ---------------------------------------------------------------- (b) Icarus
def cases(limits, path, inverted):
    """The timeline: [(t ps, pin role, value)] events, {case: (sample t ps, expected output)},
    {case: (t ps of the CLK edge, expected output delay ps)} for the clk->Q check."""
    f = (lambda v: "01"[1 - v]) if inverted else (lambda v: "01"[v])
    ps = {k: v * 1000 for k, v in limits.items()}
    ev, want, delay = [], {}, {}
    slot = 6 * G
    k = 0

    def t0():
        return G + k * slot

    for edge, v1 in (("rise", 1), ("fall", 0)):
        v0 = 1 - v1
        for side in ("in", "out"):
            # setup: v0 stored, D -> v1 just inside / outside (t_CLK - setup), then CLK rises
            T, tc = t0(), t0() + 4 * G
            td = round(tc - ps[f"setup_{edge}"] + (M if side == "in" else -M))
            ev += [(T, "d", v0), (T + G, "c", 1), (T + 2 * G, "c", 0),
                   (td, "d", v1), (tc, "c", 1), (tc + G, "c", 0)]
            want[f"setup_{edge}_{side}"] = (T + 5.5 * G, "x" if side == "in" else f(v1))
            k += 1
            # hold: v1 stored, D -> v0, CLK rises (stores v0), D -> v1 just inside / outside
            T, tc = t0(), t0() + 4 * G
            td = round(tc + ps[f"hold_{edge}"] + (-M if side == "in" else M))
            ev += [(T, "d", v1), (T + G, "c", 1), (T + 2 * G, "c", 0), (T + 3 * G, "d", v0),
                   (tc, "c", 1), (td, "d", v1), (tc + G, "c", 0)]
            want[f"hold_{edge}_{side}"] = (T + 5.5 * G, "x" if side == "in" else f(v0))
            k += 1
    for side in ("in", "out"):
        # high pulse: 0 stored, D -> 1, CLK high for mpw_high -/+ 1 ps
        T, tc = t0(), t0() + 4 * G
        ev += [(T, "d", 0), (T + G, "c", 1), (T + 2 * G, "c", 0), (T + 3 * G, "d", 1),
               (tc, "c", 1), (round(tc + ps["mpw_high"] + (-M if side == "in" else M)), "c", 0)]
        want[f"mpw_high_{side}"] = (T + 5.5 * G, "x" if side == "in" else f(1))
        k += 1
        # low pulse: 0 stored, D -> 1, CLK low for mpw_low -/+ 1 ps before the rise that stores 1
        T, tf = t0(), t0() + 3 * G
        ev += [(T, "d", 0), (T + G, "c", 1), (T + 2 * G, "d", 1), (tf, "c", 0),
               (round(tf + ps["mpw_low"] + (-M if side == "in" else M)), "c", 1), (T + 5 * G, "c", 0)]
        want[f"mpw_low_{side}"] = (T + 5.5 * G, "x" if side == "in" else f(1))
        k += 1
    for v1 in (1, 0):
        # clk->output: v0 stored, D -> v1 long before, CLK rises: the output's edge to f(v1)
        T, tc = t0(), t0() + 4 * G
        ev += [(T, "d", 1 - v1), (T + G, "c", 1), (T + 2 * G, "c", 0), (T + 3 * G, "d", v1),
               (tc, "c", 1), (T + 5 * G, "c", 0)]
        out = "rise" if f(v1) == "1" else "fall"
        delay[f"clkq_{out}"] = (tc, path[f"path_{out}"] * 1000)
        k += 1
    return sorted(ev), want, delay


def icarus(vfile, cell, limits, path, name, defines=()):
    """Run the cases on the module of cell in vfile. Returns ({case: output}, {case: output
    delay ps}, stdout + stderr of the compiler, stdout of the run)."""
    d = desc(cell)
    worst = max(abs(x) for x in list(limits.values()) + list(path.values()))
    assert worst * 1000 < G / 2, f"a figure of {worst} ns does not fit the cases' {G} ps spacing"
    ev, want, delay = cases(limits, path, d["inverted"])
    lines = ["`timescale 1ps/1ps", "module onslew_seqverilog_tb;", "  reg c, d;", "  wire q;",
             f"  {cell} dut (.{d['clock']}(c), .{d['data']}(d), .{d['output']}(q));",
             '  always @(q) $display("Q %0t %b", $time, q);',
             "  initial begin", "    c = 1'b0; d = 1'b0;"]
    sample = sorted((t, f'$display("S {n} %b", q);') for n, (t, _) in want.items())
    now = 0
    for t, stmt in sorted([(t, f"{p} = 1'b{v};") for t, p, v in ev] + sample):
        if t > now:
            lines.append(f"    #{int(round(t - now))};")
            now = t
        lines.append(f"    {stmt}")
    lines += ["    $finish;", "  end", "endmodule", ""]
    run = run_dir("test_seqverilog", name)
    (run / "tb.v").write_text("\n".join(lines))
    p = subprocess.run([tool("iverilog"), "-gspecify", *[f"-D{x}" for x in defines], "-o", "sim",
                        str(Path(vfile).resolve()), "tb.v"], cwd=run, env=env(),
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    compiled = p.stdout + p.stderr
    r = subprocess.run([tool("vvp"), "-n", "sim"], cwd=run, env=env(), capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    got = dict(re.findall(r"^S (\w+) (\S+)$", r.stdout, re.M))
    changes = [(int(t), v) for t, v in re.findall(r"^Q (\d+) (\S+)$", r.stdout, re.M)]
    seen = {}
    for n, (tc, _) in delay.items():
        after = [t for t, _ in changes if tc <= t < tc + G]
        seen[n] = after[0] - tc if after else None
    return got, seen, compiled, r.stdout


def failures(cell, limits, path, got, seen):
    """The cases of an icarus() run whose output is not the expected one (sorted)."""
    _, want, delay = cases(limits, path, desc(cell)["inverted"])
    bad = [n for n, (_, w) in want.items() if got.get(n) != w]
    bad += [n for n, (_, dl) in delay.items() if seen[n] is None or abs(seen[n] - dl) > 1]
    return sorted(bad)


def window_failures(vfile, cell, limits, path, name, defines=()):
    got, seen, _, _ = icarus(vfile, cell, limits, path, name, defines)
    return failures(cell, limits, path, got, seen)


def split(fig):
    return ({k: fig[k] for k in V.LIMITS}, {k: fig[k] for k in ("path_rise", "path_fall")})


INSIDE = sorted(f"{k}_in" for k in V.LIMITS)


@pytest.mark.parametrize("cell", CELLS)
def test_icarus_windows(cell):
    lim, path = split(liberty_figures(typ_lib(), cell))
    got, seen, compiled, out = icarus(VFILE, cell, lim, path, f"windows_{cell}")
    assert not compiled.strip(), compiled           # no "Timing checks are not supported"
    assert failures(cell, lim, path, got, seen) == []
    assert out.count("violated (behavioural stand-in)") >= len(INSIDE), out


@pytest.mark.parametrize("cell", CELLS)
def test_icarus_ignores_specify_checks(cell):
    """With the macro the $setuphold / $width lines are compiled: Icarus says it does not run
    them, and nothing catches a violation (the stand-in is off)."""
    lim, path = split(liberty_figures(typ_lib(), cell))
    got, seen, compiled, out = icarus(VFILE, cell, lim, path, f"macro_{cell}", defines=(V.MACRO,))
    assert "Timing checks are not supported" in compiled, compiled
    assert "violated" not in out
    bad = failures(cell, lim, path, got, seen)
    assert set(INSIDE) <= set(bad), bad


DAMAGES = ([("notifier_dead", None, INSIDE), ("path_rise_late", ("path_rise", 0.010), ["clkq_rise"])]
           + [(f"{k}_{way}", (k, sign * 0.002), [f"{k}_{'in' if sign < 0 else 'out'}"])
              for k in V.LIMITS for way, sign in (("narrower", -1), ("wider", 1))])


def notifier_of(mt):
    """The notifier the module's $setuphold checks name (their fifth argument)."""
    names = set(re.findall(r"^\s*\$setuphold\s*\((?:[^,]*,){4}\s*(\w+)", mt, re.M))
    assert len(names) == 1, names
    return names.pop()


def kill_notifier(vfile, cell, out):
    """A copy whose register ignores its notifier (the statement under `always @(<notifier>)`
    never runs)."""
    text = Path(vfile).read_text()
    a = text.index(f"module {cell} ")
    b = text.index("endmodule", a)
    n = notifier_of(text[a:b])
    mt, k = re.subn(rf"(always\s*@\(\s*{n}\s*\))", r"\1 if (1'b0)", text[a:b])
    assert k == 1, k
    Path(out).write_text(text[:a] + mt + text[b:])
    return out


@pytest.mark.parametrize("damage", [x[0] for x in DAMAGES])
@pytest.mark.parametrize("cell", CELLS)
def test_icarus_windows_catch_damage(cell, damage):
    _, what, expect = next(x for x in DAMAGES if x[0] == damage)
    lim, path = split(liberty_figures(typ_lib(), cell))
    d = run_dir("test_seqverilog", f"damaged_v_{cell}_{damage}")
    bad = (kill_notifier(VFILE, cell, d / "onslew.v") if what is None
           else damage_number(VFILE, cell, what[0], d / "onslew.v", what[1]))
    assert window_failures(bad, cell, lim, path, f"damaged_run_{cell}_{damage}") == sorted(expect)


# ---------------------------------------------------------------- (c)
def test_cli_regenerates_committed():
    d = run_dir("test_seqverilog", "cli")
    p = subprocess.run([sys.executable, "-m", "onslew.views.verilog", "--lib", str(typ_lib()),
                        "--out", str(d / "onslew.v")], cwd=ROOT, env=env(),
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert (d / "onslew.v").read_text() == VFILE.read_text()


# ---------------------------------------------------------------- (d) the generator on a case
WINDOWS = yaml.safe_load((CASES / "seqverilog_windows.yaml").read_text())
VARIANTS = list(WINDOWS["variants"])


def case_tables(shift):
    t = {}
    for k in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        sign = 1 if k.startswith("setup") else -1
        t[k] = [[round(x + sign * shift, 6) for x in row] for row in WINDOWS[k]]
    t["mpw_high"], t["mpw_low"] = [WINDOWS["mpw_high"]], [WINDOWS["mpw_low"]]
    return t


def kit_indices():
    """(delay index_1, delay index_2, constraint index_1, constraint index_2) of the kit."""
    conv = conventions(V.CORNER)
    cons = [t for t in kit_lib(V.CORNER).sub("lu_table_template")
            if (t.attr("variable_1"), t.attr("variable_2"))
            == ("constrained_pin_transition", "related_pin_transition")]
    assert len(cons) == 1, cons
    return [conv["index_1"], conv["index_2"]] + [L.numbers(cons[0].cplx(f"index_{n}")[0])
                                                 for n in (1, 2)]


def case_liberty(cell, variant, out):
    d = desc(cell)
    di1, di2, ci1, ci2 = kit_indices()
    j = lambda xs: ", ".join(f"{x:g}" for x in xs)  # noqa: E731
    tabs = case_tables(WINDOWS["variants"][variant])
    vals = {k: ", \\\n".join(f'"{j(r)}"' for r in rows) for k, rows in tabs.items()
            if not k.startswith("mpw")}
    vals.update({k: j(rows[0]) for k, rows in tabs.items() if k.startswith("mpw")})
    text = Template((CASES / "seqverilog_register.lib.tmpl").read_text()).substitute(
        cell=cell, clock=d["clock"], data=d["data"], output=d["output"],
        function="IQN" if d["inverted"] else "IQ", footprint=d["liberty"]["footprint"],
        didx1=j(di1), didx2=j(di2), cidx1=j(ci1), cidx2=j(ci2), **vals)
    Path(out).write_text(text)
    return Path(out), tabs


def case_model(cell, variant, name):
    d = run_dir("test_seqverilog", name)
    lib_file, tabs = case_liberty(cell, variant, d / "case.lib")
    text = V.sequential_model(cell, L.read(lib_file), lib_file.name)
    vfile = d / "model.v"
    vfile.write_text(f"`celldefine\n{text}`endcelldefine\n")
    return vfile, lib_file, tabs


@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("cell", CELLS)
def test_generator_on_case(cell, variant):
    vfile, lib_file, tabs = case_model(cell, variant, f"case_{cell}_{variant}")
    di1, _, ci1, ci2 = kit_indices()
    x = di1[V.SEQ_POINT[0]]
    a = min(range(len(ci1)), key=lambda k: abs(ci1[k] - x))
    b = min(range(len(ci2)), key=lambda k: abs(ci2[k] - x))
    fig = liberty_figures(lib_file, cell)
    for k in V.LIMITS:
        assert fig[k] == (tabs[k][0][a] if k.startswith("mpw") else tabs[k][a][b]), k
    assert figure_mismatches(vfile, lib_file, cell) == [] and points_stated(vfile, lib_file, cell)
    lim, path = split(fig)
    assert window_failures(vfile, cell, lim, path, f"case_run_{cell}_{variant}") == []


def sample_at_edge(vfile, out):
    text = Path(vfile).read_text()
    text, k = re.subn(rf"(specparam chk_clk_delay = ){NUM}(, chk_data_delay = ){NUM}", r"\g<1>0\g<2>0", text)
    assert k == 1
    Path(out).write_text(text)
    return out


@pytest.mark.parametrize("variant,delayed,expect", [
    ("negative_setup", "chk_clk_delay", ["setup_fall_out", "setup_rise_out"]),
    ("negative_hold", "chk_data_delay", ["hold_fall_out", "hold_rise_out"])])
@pytest.mark.parametrize("cell", CELLS)
def test_generator_sampling_point_matters(cell, variant, delayed, expect):
    vfile, lib_file, _ = case_model(cell, variant, f"case_s_{cell}_{variant}")
    assert float(re.search(rf"{delayed} = ({NUM})", vfile.read_text()).group(1)) > 0
    lim, path = split(liberty_figures(lib_file, cell))
    bad = sample_at_edge(vfile, vfile.with_name("at_edge.v"))
    assert window_failures(bad, cell, lim, path, f"case_edge_{cell}_{variant}") == expect


@pytest.mark.kitfree
def test_no_common_sampling_point():
    lim = {"setup_rise": -0.05, "hold_rise": 0.1, "setup_fall": 0.1, "hold_fall": 0.04}
    with pytest.raises(ValueError, match="no sampling point"):
        V.sample_offset(lim, 0.001)
    lim["hold_fall"] = 0.06
    s = V.sample_offset(lim, 0.001)
    assert 0.05 < s < 0.06 and abs(s * 1000 - round(s * 1000)) < 1e-9


def test_generator_wants_the_skeleton():
    cell = CELLS[0]
    d = run_dir("test_seqverilog", "skeleton")
    lib_file, _ = case_liberty(cell, VARIANTS[0], d / "case.lib")
    from onslew.views.verilog import model_path
    text = model_path(cell).read_text()
    damaged = re.sub(r"\$width\s*\(\s*negedge[^;]*;\n", "", text)
    assert damaged != text
    with pytest.raises(ValueError, match="not the zero-figure skeleton"):
        V.sequential_model(cell, L.read(lib_file), lib_file.name, text=damaged)

"""lib/onslew.v: the hand-written functional models cells/<cell>/<cell>.v, each with a specify
block whose figures come from the typ Liberty file.

Table point (stated once, used by the specify blocks, the report and the tests): the centre of
the 7x7 tables, index_1[3] (input transition 0.3294 ns in the kit's indices) and index_2[3]
(load 0.0648 pF). For each arc `(IN => OUT) = (rise, fall);` rise = cell_rise and
fall = cell_fall of that arc at that point, in ns (`timescale 1ns/1ps), written exactly as
the Liberty file writes them. Cells without arcs (physical cells) get an empty specify block.
Cells in onslew.library.cells.view_order().

Sequential cells (onslew.library.cells.of_kind('sequential'); pins from cell.yaml clock, data, output,
inverted). The hand model carries the kit's form of the timing with zero figures:

    (posedge CLK => (Q_N -: D)) = (0, 0);                       ('+:' when not inverted)
    $setuphold(posedge CLK, posedge D, 0, 0, notifier,,, CLK_d, D_d);
    $setuphold(posedge CLK, negedge D, 0, 0, notifier,,, CLK_d, D_d);
    $width(posedge CLK, 0, 0, notifier);
    $width(negedge CLK, 0, 0, notifier);

and registers the delayed copies (here CLK_d, D_d; the names are the model's). lib/onslew.v
replaces that block by (see `timing_block`):
  - specparams setup_rise, hold_rise, setup_fall, hold_fall (D's setup_rising / hold_rising
    rise_constraint = D rising, fall_constraint = D falling), mpw_high, mpw_low (CLK's
    min_pulse_width rise_constraint = high pulse, fall_constraint = low pulse), each the Liberty
    number at CONSTRAINT POINT (below), written as the Liberty holds it (negative ones too);
  - the path delay (cell_rise, cell_fall of the rising_edge arc at SEQ_POINT);
  - the four system checks on those specparams, compiled only when the macro
    ONSLEW_SPECIFY_CHECKS (MACRO) is defined: a flow whose simulator runs timing checks
    defines it (+define+ONSLEW_SPECIFY_CHECKS) and gets them, delayed signals included;
  - otherwise a behavioural stand-in (Icarus Verilog 13 ignores $setuphold and $width: "Timing
    checks are not supported"; it makes the delayed signals plain copies). Same windows, same
    specparams: a D edge inside (t_CLK - setup, t_CLK + hold) of a rising CLK edge, or a CLK
    high / low pulse shorter than mpw_high / mpw_low, toggles the notifier (the model makes its
    state x). The register samples D at t_CLK + s, s the middle of the window common to both D
    edges, rounded to the model's time precision: CLK_d = CLK delayed by max(s, 0),
    D_d = D delayed by max(-s, 0) (transport), and the checks run on those copies, where every
    limit is positive, so that a violation reaches the state after the sample it spoils.

CONSTRAINT POINT: in each constraint table, the entry nearest the clk->Q point (SEQ_POINT: the
sharpest clock transition, the centre load): the index nearest the CLK transition of the path
delay (index_1[SEQ_POINT[0]] of the rising_edge arc) on
both axes (constrained pin = D transition, related pin = CLK transition; min_pulse_width has
the CLK transition only). The model has no transition times; the path delay describes that
operating point, and the constraints of the same point keep one consistent description. The
largest entry of each table (the widest window the library states) comes from its slowest
transitions; a model with those would flag, at every edge, windows that the cell meets at the
transitions of its path delay. A CLK transition above the clock pin's max_transition is noted
in the module (the Liberty repeats its last characterised entry there).

CLI: python3 -m onslew.views.verilog [--lib LIB] [--out FILE]
"""
import argparse
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from onslew import ROOT
from onslew.library.cells import desc, kind, of_kind, view_order
from onslew.library.netlist import cell_file
from onslew.pdk import liberty as L
from onslew.pdk.liberty import fmt
from onslew.views.libwriter import lib_path as default_lib

CORNER = "typ_1p20V_25C"
POINT = (3, 3)        # (index_1 row, index_2 column): the table centre
# Registers: the sharpest clock transition (index_1[0]) and the centre load. A register's
# clock is the sharpest net of a block (SPEC.yaml's block clock transition, 0.15 ns, lies
# between the first two indices); the pulsed SDFFs stop working above 0.4-1.1 ns, and at the
# next constraint index (0.516 ns) their D-rising and D-falling windows no longer overlap, so
# no single sampling instant describes them there.
SEQ_POINT = (0, POINT[1])


def point_of(cell):
    """The table point of a cell's specify figures: POINT, or SEQ_POINT for a register."""
    return SEQ_POINT if kind(cell) == "sequential" else POINT
MACRO = "ONSLEW_SPECIFY_CHECKS"
LIMITS = ("setup_rise", "hold_rise", "setup_fall", "hold_fall", "mpw_high", "mpw_low")
PREFIX = "chk_"       # names of the behavioural stand-in (a hand model must not use them)


def model_path(cell):
    return cell_file(cell, "v", "Verilog model")


def fmt_exact(x):
    """x as a Verilog real that reads back as the same float."""
    s = fmt(x)
    return s if float(s) == x else repr(float(x))


def _delay_groups(pin):
    return [t for t in pin.sub("timing") if t.sub("cell_rise")]


def arcs(lib, cell, point=None):
    """[(input, output, rise, fall)] of a cell in a parsed Liberty library at the table point
    (default point_of(cell); delay arcs only: timing groups with cell_rise)."""
    out = []
    c = lib.one("cell", cell)
    i, j = point or point_of(cell)
    for pin in c.sub("pin"):
        for t in _delay_groups(pin):
            rel = t.attr("related_pin").strip()
            rise = L.table(t.one("cell_rise"))[2][i][j]
            fall = L.table(t.one("cell_fall"))[2][i][j]
            out.append((rel, pin.args[0], rise, fall))
    return out


def specify(arc_list):
    lines = ["  specify"]
    for a, y, r, f in arc_list:
        lines.append(f"    ({a} => {y}) = ({fmt(r)}, {fmt(f)});")
    lines.append("  endspecify")
    return "\n".join(lines)


# ------------------------------------------------------------------ sequential cells
def nearest(index, x):
    """Position of the entry of `index` nearest x (the first one on a tie)."""
    return min(range(len(index)), key=lambda k: (abs(index[k] - x), k))


@dataclass
class SeqTiming:
    """What lib/onslew.v states for one register, read from a Liberty library."""
    cell: str
    clock: str
    data: str
    output: str
    inverted: bool
    transition: float                 # ns: the CLK transition of the path delay (POINT[0])
    load: float                       # pF: the load of the path delay (POINT[1])
    path: tuple                       # (cell_rise, cell_fall) at POINT
    limits: dict = field(default_factory=dict)    # LIMITS name -> ns
    where: dict = field(default_factory=dict)     # LIMITS name -> (positions, index values)
    clock_max_transition: float = None            # ns, the clock pin's max_transition if stated


def _table(g, lib):
    """(index_1, index_2, rows) of a table group; indices from its template when it has none."""
    i1, i2, rows = L.table(g)
    if (not i1 or (len(rows) > 1 and not i2)) and g.args:
        t = lib.sub("lu_table_template", g.args[0])
        if t:
            ti1, ti2, _ = L.table(t[0])
            i1, i2 = i1 or ti1, i2 or ti2
    return i1, i2, rows


def seq_timing(lib, cell, point=SEQ_POINT):
    """SeqTiming of a sequential cell in a parsed Liberty library (pins from cell.yaml)."""
    d = desc(cell)
    ck, dt, q = d["clock"], d["data"], d["output"]
    try:
        c = lib.one("cell", cell)
    except L.LibertyError:
        raise ValueError(f"the Liberty library holds no cell {cell}: lib/onslew.v takes a "
                         f"register's timing from the typ Liberty, which must hold it") from None

    def one(groups, what):
        if len(groups) != 1:
            raise ValueError(f"{cell}: want one {what} in the Liberty, found {len(groups)}")
        return groups[0]

    arc = one([t for t in c.one("pin", q).sub("timing")
               if t.attr("related_pin", "").strip() == ck
               and t.attr("timing_type", "").strip() == "rising_edge"],
              f"rising_edge arc {ck} -> {q}")
    i, j = point
    r1, r2, rise = _table(arc.one("cell_rise"), lib)
    fall = _table(arc.one("cell_fall"), lib)[2]
    tr = r1[i]
    st = SeqTiming(cell, ck, dt, q, bool(d["inverted"]), tr, r2[j], (rise[i][j], fall[i][j]))

    def pick(g, name, two_d):
        i1, i2, rows = _table(g, lib)
        a = nearest(i1, tr)
        if two_d:
            b = nearest(i2, tr)
            st.limits[name], st.where[name] = rows[a][b], ((a, b), (i1[a], i2[b]))
        else:
            st.limits[name], st.where[name] = rows[0][a], ((a,), (i1[a],))

    dpin = c.one("pin", dt)
    for ttype, kind in (("setup_rising", "setup"), ("hold_rising", "hold")):
        t = one([t for t in dpin.sub("timing") if t.attr("related_pin", "").strip() == ck
                 and t.attr("timing_type", "").strip() == ttype], f"{ttype} of {dt}")
        pick(t.one("rise_constraint"), f"{kind}_rise", True)
        pick(t.one("fall_constraint"), f"{kind}_fall", True)
    mt = c.one("pin", ck).attr("max_transition")
    st.clock_max_transition = float(mt) if mt is not None else None
    t = one([t for t in c.one("pin", ck).sub("timing")
             if t.attr("timing_type", "").strip() == "min_pulse_width"], f"min_pulse_width of {ck}")
    pick(t.one("rise_constraint"), "mpw_high", False)
    pick(t.one("fall_constraint"), "mpw_low", False)
    return st


def sample_offset(limits, precision):
    """s (ns, a multiple of `precision`): where the stand-in samples D, t_CLK + s, the middle of
    the window common to D rising and D falling, rounded. Every delayed limit (setup + s,
    hold - s) must stay positive."""
    lo = max(-limits["setup_rise"], -limits["setup_fall"])
    hi = min(limits["hold_rise"], limits["hold_fall"])
    steps = round((lo + hi) / 2 / precision)
    s = steps * precision
    if not (lo < s < hi):
        raise ValueError(f"no sampling point inside both setup/hold windows: D rising "
                         f"({-limits['setup_rise']}, {limits['hold_rise']}), D falling "
                         f"({-limits['setup_fall']}, {limits['hold_fall']}) ns around the CLK edge "
                         f"(common part ({lo}, {hi}) holds no multiple of {precision} ns off "
                         f"its ends)")
    return s


_SKELETON = re.compile(r"^[ \t]*specify\b.*?^[ \t]*endspecify[ \t]*\n", re.S | re.M)


def skeleton(text, st, path="the model"):
    """(start, end, notifier, clock_delayed, data_delayed) of the hand model's specify block,
    which must be the kit's form with zero figures (module docstring)."""
    blocks = list(_SKELETON.finditer(text))
    if len(blocks) != 1:
        raise ValueError(f"{path}: expected one specify block, found {len(blocks)}")
    b = blocks[0]
    body = [ln.strip() for ln in b.group(0).splitlines()[1:-1] if ln.strip()]
    c, d, q = (re.escape(x) for x in (st.clock, st.data, st.output))
    sense = "-:" if st.inverted else r"\+:"
    w = r"\s*"
    sh = rf"\$setuphold{w}\({w}posedge\s+{c}{w},{w}%s\s+{d}{w},{w}0{w},{w}0{w},{w}(\w+){w},{w},{w},"
    sh += rf"{w}(\w+){w},{w}(\w+){w}\){w};"
    wd = rf"\$width{w}\({w}%s\s+{c}{w},{w}0{w},{w}0{w},{w}(\w+){w}\){w};"
    want = [rf"\({w}posedge\s+{c}{w}=>{w}\({w}{q}{w}{sense}{w}{d}{w}\){w}\){w}={w}"
            rf"\({w}0{w},{w}0{w}\){w};",
            sh % "posedge", sh % "negedge", wd % "posedge", wd % "negedge"]
    ms = [re.fullmatch(p, s) for p, s in zip(want, body)] if len(body) == len(want) else []
    if len(ms) != len(want) or not all(ms):
        raise ValueError(f"{path}: the specify block is not the zero-figure skeleton "
                         f"(path {st.clock} -> {st.output}, two $setuphold with delayed "
                         f"{st.clock}/{st.data}, two $width), see onslew/views/verilog.py:\n{b.group(0)}")
    names = {ms[1].group(1), ms[2].group(1), ms[3].group(1), ms[4].group(1)}
    delayed = {ms[1].group(2, 3), ms[2].group(2, 3)}
    if len(names) != 1 or len(delayed) != 1:
        raise ValueError(f"{path}: the checks must share one notifier and one pair of "
                         f"delayed signals")
    (n,), ((cd, dd),) = names, delayed
    return b.start(), b.end(), n, cd, dd


def timescale_precision(text, path="the model"):
    m = re.search(r"`timescale\s+1\s*ns\s*/\s*(\d+)\s*(ns|ps|fs)\b", text)
    if not m:
        raise ValueError(f"{path}: want `timescale 1ns/<precision> (the Liberty is in ns)")
    return int(m.group(1)) * {"ns": 1.0, "ps": 1e-3, "fs": 1e-6}[m.group(2)]


def comment(text, indent="  ", width=96):
    """text as // comment lines."""
    return "".join(f"{indent}// {ln}\n" for ln in textwrap.wrap(text, width - len(indent) - 3,
                                                               break_on_hyphens=False))


def timing_block(st, notifier, cd, dd, precision, lib_name):
    """The text that replaces a hand model's specify skeleton (module docstring)."""
    c, d, q, n = st.clock, st.data, st.output, notifier
    lim = {k: fmt_exact(v) for k, v in st.limits.items()}
    s = sample_offset(st.limits, precision)
    dly_c, dly_d = max(s, 0.0), max(-s, 0.0)
    if dly_c >= min(st.path):
        raise ValueError(f"{st.cell}: the stand-in would delay {c} by {dly_c:g} ns, not less "
                         f"than the path delay {min(st.path):g} ns (Icarus would then show the "
                         f"output late)")
    (a, b), (xd, xc) = st.where["setup_rise"]
    positions = {st.where[k][0] for k in LIMITS[:4]}
    mpw_pos = {st.where[k][0] for k in LIMITS[4:]}
    if len(positions) == 1 and len(mpw_pos) == 1:
        (k,), (xm,) = st.where["mpw_high"]
        where = (f"setup/hold at [{a}][{b}] ({d} transition {fmt(xd)} ns, {c} transition "
                 f"{fmt(xc)} ns), mpw at [{k}] ({c} transition {fmt(xm)} ns)")
    else:
        where = ", ".join(f"{k} at {list(st.where[k][0])}" for k in LIMITS)
    mx = st.clock_max_transition
    if mx is not None and max(x[1][-1] for x in st.where.values()) > mx:
        where += (f" (a {c} transition above its max_transition {fmt(mx)} ns: the Liberty "
                  f"repeats its last characterised entry there)")
    sense = "-:" if st.inverted else "+:"
    rnd = f"{precision * 1000:g} ps" if precision < 1 else f"{precision:g} ns"
    t = "$realtime"
    stand_in = comment(
        f"Behavioural stand-in for the four timing checks above, which Icarus Verilog ignores "
        f"(\"Timing checks are not supported\"); the same windows from the same specparams. A {d} "
        f"edge inside (t_{c} - setup, t_{c} + hold) of a rising {c} edge, or a {c} high / low pulse "
        f"shorter than mpw_high / mpw_low (and longer than 0), toggles {n}. The register samples "
        f"{d} at t_{c} + ({fmt(s)}) ns, the middle of the window common to both {d} edges rounded "
        f"to {rnd}: {cd} is {c} delayed by chk_clk_delay, {dd} is {d} delayed by chk_data_delay "
        f"(transport), and the checks run on these copies, where every limit is positive: a "
        f"violation reaches the state after the sample it spoils. Off when `{MACRO} is defined "
        f"(the specify checks run instead).")
    lines = comment(
        f"Timing of the typ Liberty ({lib_name}), ns, each figure defined once here and read by "
        f"the specify block and by the behavioural check below. setup/hold: {d}'s setup_rising / "
        f"hold_rising rise_constraint ({d} rising) and fall_constraint ({d} falling); mpw: {c}'s "
        f"min_pulse_width rise_constraint (high pulse) and fall_constraint (low pulse); the "
        f"entries nearest the clk->{q} point: {where}.")
    lines += f"""\
  specparam setup_rise = {lim['setup_rise']}, hold_rise = {lim['hold_rise']},
            setup_fall = {lim['setup_fall']}, hold_fall = {lim['hold_fall']},
            mpw_high = {lim['mpw_high']}, mpw_low = {lim['mpw_low']};
  specify
    (posedge {c} => ({q} {sense} {d})) = ({fmt_exact(st.path[0])}, {fmt_exact(st.path[1])});
`ifdef {MACRO}
    $setuphold(posedge {c}, posedge {d}, setup_rise, hold_rise, {n},,, {cd}, {dd});
    $setuphold(posedge {c}, negedge {d}, setup_fall, hold_fall, {n},,, {cd}, {dd});
    $width(posedge {c}, mpw_high, 0, {n});
    $width(negedge {c}, mpw_low, 0, {n});
`endif
  endspecify
`ifndef {MACRO}
{stand_in}  specparam chk_clk_delay = {fmt(dly_c)}, chk_data_delay = {fmt(dly_d)};
  reg chk_clk, chk_data;
  real chk_clk_rise, chk_clk_fall, chk_data_rise, chk_data_fall;
  initial begin
    chk_clk_rise = -1.0e9; chk_clk_fall = -1.0e9; chk_data_rise = -1.0e9; chk_data_fall = -1.0e9;
    #0 chk_clk = {c}; chk_data = {d};
  end
  always @({c}) chk_clk <= #(chk_clk_delay) {c};
  always @({d}) chk_data <= #(chk_data_delay) {d};
  assign {cd} = chk_clk;
  assign {dd} = chk_data;
  task chk_violation(input [8*48:1] what);
    begin
      $display("%0.3f ns %m: %0s violated (behavioural stand-in)", {t}, what);
      {n} <= ({n} === 1'b0);
    end
  endtask
  always @(posedge chk_clk) begin
    if ({t} - chk_data_rise < setup_rise + chk_clk_delay - chk_data_delay)
      chk_violation("$setuphold(posedge {c}, posedge {d}) setup");
    if ({t} - chk_data_fall < setup_fall + chk_clk_delay - chk_data_delay)
      chk_violation("$setuphold(posedge {c}, negedge {d}) setup");
    if ({t} - chk_clk_fall > 0 && {t} - chk_clk_fall < mpw_low)
      chk_violation("$width(negedge {c})");
    chk_clk_rise = {t};
  end
  always @(negedge chk_clk) begin
    if ({t} - chk_clk_rise > 0 && {t} - chk_clk_rise < mpw_high)
      chk_violation("$width(posedge {c})");
    chk_clk_fall = {t};
  end
  always @(posedge chk_data) begin
    if ({t} - chk_clk_rise < hold_rise - chk_clk_delay + chk_data_delay)
      chk_violation("$setuphold(posedge {c}, posedge {d}) hold");
    chk_data_rise = {t};
  end
  always @(negedge chk_data) begin
    if ({t} - chk_clk_rise < hold_fall - chk_clk_delay + chk_data_delay)
      chk_violation("$setuphold(posedge {c}, negedge {d}) hold");
    chk_data_fall = {t};
  end
`endif
"""
    return lines


def sequential_model(cell, lib, lib_name, text=None, path=None):
    """The module of a sequential cell for lib/onslew.v: its hand model (or `text`) with the
    specify skeleton replaced by timing_block from the parsed Liberty `lib`."""
    path = path or (model_path(cell) if text is None else "the model")
    text = Path(path).read_text() if text is None else text
    st = seq_timing(lib, cell)
    start, end, n, cd, dd = skeleton(text, st, path)
    used = sorted(set(re.findall(rf"\b({PREFIX}\w*|{'|'.join(LIMITS)})\b", text)))
    if used:
        raise ValueError(f"{path}: names {used} are the generated timing's")
    if not re.search(rf"\breg\s+(\w+\s*,\s*)*{re.escape(n)}\b", text):
        raise ValueError(f"{path}: the notifier {n} must be a reg of the model")
    block = timing_block(st, n, cd, dd, timescale_precision(text, path), lib_name)
    return text[:start] + block + text[end:]


def header(lib_path, lib, seq):
    i, j = POINT
    tmpl = lib.one("lu_table_template", "delay_7x7")
    s, ld = L.numbers(tmpl.cplx("index_1")[0])[i], L.numbers(tmpl.cplx("index_2")[0])[j]
    h = (f"// onslew.v: functional models of the Onslew cells with path delays.\n"
         f"// Generated by `python3 -m onslew.views.verilog` from cells/<cell>/<cell>.v and\n"
         f"// {lib_path.name}: specify (rise, fall) = cell_rise, cell_fall at input\n"
         f"// transition {fmt(s)} ns, load {fmt(ld)} pF (table centre), in ns.\n")
    if seq:
        rs = L.numbers(tmpl.cplx("index_1")[0])[SEQ_POINT[0]]
        rl = L.numbers(tmpl.cplx("index_2")[0])[SEQ_POINT[1]]
        h += ("//\n"
              f"// Registers ({', '.join(seq)}): the path delay (posedge clock => ...) = (cell_rise,\n"
              f"// cell_fall) of the rising_edge arc at clock transition {fmt(rs)} ns (the sharpest: a\n"
              f"// register's clock is the sharpest net of a block), load {fmt(rl)} pF. Timing checks: setup and hold (data\n"
              "// rising: rise_constraint, data falling: fall_constraint), min_pulse_width (high:\n"
              "// rise_constraint, low: fall_constraint), each the entry of its table nearest the path\n"
              f"// delay's point: the index nearest the clock transition {fmt(rs)} ns on both axes (data\n"
              "// and clock transition). One operating point for delay and checks; the largest entries come\n"
              "// from the slowest transitions, and a model with those would flag, at every edge,\n"
              "// windows the cell meets at the transitions of its path delay. Written as the Liberty\n"
              "// holds them, negative ones too; each module names its entries.\n"
              "// The $setuphold / $width lines (delayed signals for negative limits) are compiled\n"
              f"// only when {MACRO} is defined (+define+{MACRO}): define it\n"
              "// in a flow whose simulator runs timing checks. Without it a behavioural check stands\n"
              "// in for them, because Icarus Verilog ignores $setuphold and $width (\"Timing checks\n"
              "// are not supported\"): the same windows, from the same specparams, toggle the\n"
              "// notifier, which makes the register's state x.\n")
    return h


def write(lib_path=None, out=None):
    lib_path = Path(lib_path or default_lib(CORNER))
    lib = L.read(lib_path)
    out = Path(out or ROOT / "lib" / "onslew.v")
    parts = [header(lib_path, lib, of_kind("sequential"))]
    for cell in view_order():
        if kind(cell) == "sequential":
            text = sequential_model(cell, lib, lib_path.name)
            parts.append(f"`celldefine\n{text.rstrip()}\n`endcelldefine\n")
            continue
        text = model_path(cell).read_text()
        ends = [m.start() for m in re.finditer(r"^\s*endmodule\b", text, re.M)]
        if len(ends) != 1:
            raise ValueError(f"{model_path(cell)}: expected one endmodule, found {len(ends)}")
        if re.search(r"\bspecify\b", text):
            raise ValueError(f"{model_path(cell)} already has a specify block")
        e = ends[0]
        text = text[:e].rstrip("\n") + "\n" + specify(arcs(lib, cell)) + "\n" + text[e:].lstrip("\n")
        parts.append(f"`celldefine\n{text.rstrip()}\n`endcelldefine\n")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts))
    return out


_NUM = r"([-0-9.eE+]+)"


def read_specify(path):
    """{(module, input, output): (rise, fall)} from the specify blocks of a Verilog file: plain
    paths `(A => Y) = (r, f);` and edge paths `(posedge CLK => (Q_N -: D)) = (r, f);`."""
    res = {}
    mod = None
    for line in Path(path).read_text().splitlines():
        m = re.match(r"\s*module\s+(\w+)", line)
        if m:
            mod = m.group(1)
        m = re.match(rf"\s*\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(\s*{_NUM}\s*,\s*{_NUM}\s*\)\s*;", line)
        if m:
            res[(mod, m.group(1), m.group(2))] = (float(m.group(3)), float(m.group(4)))
        m = re.match(rf"\s*\(\s*posedge\s+(\w+)\s*=>\s*\(\s*(\w+)\s*[-+]?:\s*\w+\s*\)\s*\)\s*=\s*"
                     rf"\(\s*{_NUM}\s*,\s*{_NUM}\s*\)\s*;", line)
        if m:
            res[(mod, m.group(1), m.group(2))] = (float(m.group(3)), float(m.group(4)))
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m onslew.views.verilog")
    ap.add_argument("--lib", type=Path, default=None, help="typ Liberty (default lib/)")
    ap.add_argument("--out", type=Path, default=None, help="output (default lib/onslew.v)")
    a = ap.parse_args(argv)
    print(f"verilog: {write(a.lib, a.out)}")


if __name__ == "__main__":
    sys.exit(main())

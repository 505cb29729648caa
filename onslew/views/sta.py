"""OpenSTA on the library's Liberty files: does it read them quietly, and what does it make of a
register's setup and hold tables under the block's constraints (SPEC.yaml `block_sdc`)?

    read_messages(libs, name=None)
        OpenSTA reads the Liberty files (in the order given). Returns (messages, log text):
        every output line matching warning|error (any case), plus "exit <n>" on a failed exit.
        Empty messages: read quietly.

    register_pair(libs, corner, cell, ...)
        A gate-level netlist written here: two instances of the sequential `cell` (r1, r2), the
        library's chain inverter (onslew.library.cells.chain_cell(), u1) from r1's output to r2's data
        pin, the clock port `clk` on both clock pins, the input port `din` on r1's data pin, r2's
        output on the port `dout`. Pin names come from cell.yaml (clock, data, output) and the
        inverter's hand CDL. The SDC is written from SPEC.yaml `block_sdc` (pair_sdc()):

          create_clock -period PERIOD_NS (our choice: SPEC gives no period; long enough that no
                       setup check of the pair fails at any corner)
          set_clock_uncertainty clock_uncertainty_ns     (setup and hold)
          set_clock_transition  clock_transition_ns      (the clock is ideal: this is the slew
                                                          OpenSTA uses at every clock pin)
          set_timing_derate -early 1 - timing_derate_pct/100, -late 1 + timing_derate_pct/100
          set_input_delay / set_output_delay  (input|output)_delay_pct_of_period x period
          set_load output_load_ff on dout (converted to the Liberty's capacitive_load_unit)
          set_load on the net u1 -> r2 data: d_net_load(), the second load point of the
                   Liberty's delay_7x7 index_2; not from SPEC: the pair's own choice, so that
                   the slew at r2's data pin lies inside the constraint tables' index (without
                   it the inverter, loaded by one data pin, gave a slew below the first index,
                   where OpenSTA extrapolates and onslew.pdk.liberty.interp does not).

        OpenSTA reads `libs[corner]` (libs: {corner: path}, or one path), then:
          report_checks -path_delay max|min [-rise_to|-fall_to] [get_pins r2/<data>]
                        -format full_clock_expanded -fields {slew cap} -digits 6
        six reports (-to: the worst D edge; -rise_to, -fall_to: each D edge; max: setup, min:
        hold), and, to read back what it holds:
          report_units                         (the library's units, for the limits below)
          report_check_types -max_slew -max_capacitance -min_capacitance -verbose -digits 6
                             -net <n>          (for the nets din, q1, d2, dout: the limit
                                                applied at the worst pin of each net)
          set_cmd_units -time ns -capacitance fF; write_sdc -digits 6 readback.sdc
          report_units; report_clock_properties (the period, beside write_sdc's)

        Parsed from the reports (columns found from the header line `Cap Slew Delay Time
        Description`):
          - `library setup time` (the Delay column; OpenSTA prints minus the setup time:
            setup = -delay) and `library hold time` (hold = +delay);
          - the slew at r2's data pin (its line in the data arrival part, with its edge ^ / v);
          - the slew at r2's clock pin: the clock is ideal, so OpenSTA prints no slew on the
            pin's line in the capture part; the slew of that part is on its `clock clk (rise
            edge)` line (= the clock transition), which is what the check used;
          - `clock uncertainty` (Delay column), the slack.

        Returns a dict (see register_pair).

The run folders: onslew.tools.runs.run_dir("sta", name), one per call (name unique per job: the
caller's, or one made from the cell, corner and a counter of this process).
"""
import itertools
import os
import re
import subprocess
from pathlib import Path

from onslew.library.cells import chain_cell, desc
from onslew.library.functions import logic
from onslew.pdk import liberty as L
from onslew.pdk.kit import env, tool
from onslew.pdk.spec import liberty_limits, spec
from onslew.tools.runs import run_dir, tally

PERIOD_NS = 5.0
KIND = "sta"
_count = itertools.count()

# Instance, port and net names of the pair (the netlist is written here)
R1, INV, R2 = "r1", "u1", "r2"
CLK, DIN, DOUT = "clk", "din", "dout"
NET_Q1, NET_D2 = "q1", "d2"


class StaError(RuntimeError):
    pass


def _name(prefix):
    return f"{prefix}_{os.getpid()}_{next(_count)}"


def run_sta(tcl, d, script="run.tcl", log="sta.log"):
    """Write tcl to d/script and run `sta -no_init -no_splash -exit script` in d.
    Returns (exit code, stdout + stderr)."""
    d = Path(d)
    (d / script).write_text(tcl)
    tally("sta")
    p = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", script], cwd=d, env=env(),
                       capture_output=True, text=True)
    text = p.stdout + p.stderr
    (d / log).write_text(text)
    return p.returncode, text


def messages(rc, text):
    """Every line of text matching warning|error (any case), plus the exit code if not 0."""
    msgs = [ln for ln in text.splitlines() if re.search(r"warning|error", ln, re.I)]
    if rc != 0:
        msgs.append(f"exit {rc}")
    return msgs


def read_messages(libs, name=None):
    """OpenSTA reads the Liberty files `libs` (paths, in order). Returns (messages, text)."""
    libs = [Path(p).resolve() for p in libs]
    d = run_dir(KIND, name or _name("read"))
    tcl = "".join(f"read_liberty {p}\n" for p in libs)
    tcl += 'puts "ONS_LIB_CELLS [llength [get_lib_cells */*]]"\nexit\n'
    rc, text = run_sta(tcl, d, "read.tcl", "read.log")
    return messages(rc, text), text


# ---------------------------------------------------------------- the pair
def _pins(cell):
    d = desc(cell)
    return d["clock"], d["data"], d["output"]


def _inv_pins(inv):
    """(input, output) of the chain inverter, as onslew.library.functions.logic() reads them."""
    info = logic()[inv]
    return info["inputs"][0], info["output"]


def pair_netlist(cell, inverter):
    """Verilog of the pair (module `pair`)."""
    ck, dd, q = _pins(cell)
    a, y = _inv_pins(inverter)
    return (f"module pair ({CLK}, {DIN}, {DOUT});\n"
            f"  input {CLK};\n  input {DIN};\n  output {DOUT};\n"
            f"  wire {NET_Q1};\n  wire {NET_D2};\n"
            f"  {cell} {R1} (.{ck}({CLK}), .{dd}({DIN}), .{q}({NET_Q1}));\n"
            f"  {inverter} {INV} (.{a}({NET_Q1}), .{y}({NET_D2}));\n"
            f"  {cell} {R2} (.{ck}({CLK}), .{dd}({NET_D2}), .{q}({DOUT}));\n"
            "endmodule\n")


def block_sdc():
    """SPEC.yaml `block_sdc` (a copy)."""
    return dict(spec()["block_sdc"])


CAP_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


def cap_unit_farad(lib):
    """The Liberty's capacitive_load_unit in farad (lib: a parsed library)."""
    cu = lib.cplx("capacitive_load_unit")
    if not cu or len(cu) != 2 or cu[1].lower() not in CAP_UNITS:
        raise StaError(f"capacitive_load_unit {cu}: expected (n, ff|pf|nf)")
    return float(cu[0]) * CAP_UNITS[cu[1].lower()]


def d_net_load(lib):
    """The load put on the net u1 -> r2 data (library units): the second load point of the
    library's delay_7x7 template (its index_2[1]); see the module's doc."""
    t = lib.one("lu_table_template", "delay_7x7")
    return L.numbers(t.cplx("index_2")[0])[1]


def sdc_text(sdc, period, lib, clock, inputs, outputs, loads=(), limits=False):
    """SDC text from a `block_sdc` dict (SPEC.yaml), the period (ns, ours) and the parsed Liberty
    (its units: ns checked, its capacitance unit): the clock on the port `clock` (the clock of
    the same name), its uncertainty and transition, the early and late derates, the input delay
    of each port of `inputs` and the output delay and load of each port of `outputs`; `loads`
    [(net, load in library units)] more; with limits, the inputs' transition (the clock's: a data
    edge as sharp as the clock's) and the design's max_transition and max_capacitance of
    SPEC.yaml `liberty`."""
    if lib.attr("time_unit") != "1ns":
        raise StaError(f"time_unit {lib.attr('time_unit')}: the SDC here is written in ns")
    cap = cap_unit_farad(lib)
    der = float(sdc["timing_derate_pct"]) / 100.0
    g = lambda x: f"{x:.9g}"  # noqa: E731
    tr = float(sdc["clock_transition_ns"])
    lines = [
        f"create_clock -name {clock} -period {g(period)} [get_ports {clock}]",
        f"set_clock_uncertainty {g(float(sdc['clock_uncertainty_ns']))} [get_clocks {clock}]",
        f"set_clock_transition {g(tr)} [get_clocks {clock}]",
        f"set_timing_derate -early {g(1.0 - der)}",
        f"set_timing_derate -late {g(1.0 + der)}"]
    lines += [f"set_input_delay {g(period * float(sdc['input_delay_pct_of_period']) / 100.0)} "
              f"-clock {clock} [get_ports {p}]" for p in inputs]
    lines += [f"set_output_delay {g(period * float(sdc['output_delay_pct_of_period']) / 100.0)} "
              f"-clock {clock} [get_ports {p}]" for p in outputs]
    lines += [f"set_load {g(float(sdc['output_load_ff']) * 1e-15 / cap)} [get_ports {p}]" for p in outputs]
    lines += [f"set_load {g(v)} [get_nets {n}]" for n, v in loads]
    if limits:
        lim = liberty_limits()
        lines += [f"set_input_transition {g(tr)} [get_ports {p}]" for p in inputs]
        lines += [f"set_max_transition {g(float(lim['max_transition_ns']))} [current_design]",
                  f"set_max_capacitance {g(float(lim['max_capacitance_pf']) * 1e-12 / cap)} [current_design]"]
    return "\n".join(lines + [""])


def pair_sdc(sdc, period, lib):
    """The SDC text of the pair from a `block_sdc` dict, the period (ns) and the parsed Liberty
    (for its capacitance unit and the D net load)."""
    return sdc_text(sdc, period, lib, CLK, [DIN], [DOUT], loads=[(NET_D2, d_net_load(lib))])


# (key, path_delay, to-option): the worst edge at r2's data pin, then each edge
REPORTS = [(("setup", "worst"), "max", "-to"), (("setup", "rise"), "max", "-rise_to"),
           (("setup", "fall"), "max", "-fall_to"), (("hold", "worst"), "min", "-to"),
           (("hold", "rise"), "min", "-rise_to"), (("hold", "fall"), "min", "-fall_to")]
LIMIT_NETS = (DIN, NET_Q1, NET_D2, DOUT)


def _tcl(lib_file, sdc_file, data_pin):
    lines = [f"read_liberty {lib_file}", "read_verilog pair.v", "link_design pair",
             f"read_sdc {sdc_file}"]
    for (check, edge), delay, to in REPORTS:
        lines += [f'puts "ONS_REPORT {check} {edge}"',
                  f"report_checks -path_delay {delay} {to} [get_pins {R2}/{data_pin}] "
                  "-format full_clock_expanded -fields {slew cap} -digits 6"]
    lines += ['puts "ONS_END_REPORTS"', 'puts "ONS_LIB_UNITS"', "report_units"]
    for n in LIMIT_NETS:
        lines += [f'puts "ONS_LIMITS {n}"',
                  "report_check_types -max_slew -max_capacitance -min_capacitance -verbose "
                  f"-digits 6 -net [get_nets {n}]"]
    lines += ['puts "ONS_END_LIMITS"',
              "set_cmd_units -time ns -capacitance fF",
              "write_sdc -digits 6 readback.sdc",
              'puts "ONS_UNITS"', "report_units",
              'puts "ONS_CLOCKS"', "report_clock_properties",
              'puts "ONS_END"', "exit", ""]
    return "\n".join(lines)


def register_pair(libs, corner, cell, inverter=None, period=PERIOD_NS, sdc=None, name=None):
    """Run OpenSTA on the pair of `cell` at `corner` (see the module's doc).

    libs: {corner: Liberty path} or one path; sdc: a block_sdc dict (SPEC's by default; a test
    plants a changed one). Returns a dict:
      dir, lib, corner, cell, period, sdc (the dict used), sdc_text,
      checks: {("setup"|"hold", "worst"|"rise"|"fall"): {
                 time   (library setup / hold time, ns: setup = -Delay, hold = +Delay),
                 edge   ('rise'|'fall': the edge at r2's data pin of that path),
                 d_slew, clk_slew (ns), uncertainty (ns, as printed: -u for setup, +u for hold),
                 slack, start, end, lines (the parsed report lines)}},
      readback: {period, clock_uncertainty, clock_transition, derate_early, derate_late,
                 input_delay, output_delay, output_load_ff, sdc_lines, units, clock_properties},
      limits: {"max_slew"|"max_capacitance"|"min_capacitance": {pin: limit}} (ns, pF),
      messages (warnings/errors of the run), log.
    """
    lib_file = Path(libs[corner] if isinstance(libs, dict) else libs).resolve()
    inverter = inverter or chain_cell()
    sdc = dict(sdc if sdc is not None else block_sdc())
    lib = L.read(lib_file)
    ck, dd, q = _pins(cell)
    d = run_dir(KIND, name or _name(f"pair_{cell}_{corner}"))
    (d / "pair.v").write_text(pair_netlist(cell, inverter))
    sdc_text = pair_sdc(sdc, period, lib)
    (d / "pair.sdc").write_text(sdc_text)
    rc, text = run_sta(_tcl(lib_file, "pair.sdc", dd), d)
    msgs = messages(rc, text)
    res = {"dir": d, "lib": lib_file, "corner": corner, "cell": cell, "period": period,
           "sdc": sdc, "sdc_text": sdc_text, "messages": msgs, "log": text}
    if rc != 0 or "ONS_END\n" not in text:
        raise StaError(f"OpenSTA failed on the pair ({d}/sta.log): " + "; ".join(msgs[:5]))
    try:
        res["checks"] = {}
        for (check, edge), _, _ in REPORTS:
            block = _between(text, f"ONS_REPORT {check} {edge}\n", "ONS_REPORT",
                             "ONS_END_REPORTS")
            res["checks"][check, edge] = parse_path(block, check, ck, dd, d)
        res["readback"] = readback(d / "readback.sdc", text)
        res["limits"] = parse_limits(text)
    except StaError as e:
        raise StaError(f"{e}\nOpenSTA's warnings and errors ({d}/sta.log): {msgs}") from None
    return res


def _between(text, start, *ends):
    i = text.find(start)
    if i < 0:
        raise StaError(f"no {start.strip()!r} in the OpenSTA log")
    i += len(start)
    j = min([k for k in (text.find(e, i) for e in ends) if k >= 0] or [len(text)])
    return text[i:j]


_NUM = re.compile(r"-?\d+\.\d+(?:e[-+]?\d+)?")
_EDGE = {"^": "rise", "v": "fall"}


def report_lines(block):
    """The lines of one report_checks path as [{cols: {Cap|Slew|Delay|Time: float}, edge,
    desc, text}]: numbers placed in the column whose header word ends where they end; the
    edge (^ rise, v fall) and the description follow the Time column."""
    lines = block.splitlines()
    hdr = next((k for k, ln in enumerate(lines) if ln.split()[-1:] == ["Description"]), None)
    if hdr is None:
        raise StaError(f"no path report (header `... Description`) in:\n{block}")
    ends = {m.group(): m.end() for m in re.finditer(r"Cap|Slew|Delay|Time", lines[hdr])}
    if "Time" not in ends or "Delay" not in ends:
        raise StaError(f"unexpected report header: {lines[hdr]!r}")
    t_end = ends["Time"]
    out = []
    for ln in lines[hdr + 1:]:
        if not ln.strip() or set(ln.strip()) == {"-"}:
            continue
        cols = {}
        for m in _NUM.finditer(ln[:t_end]):
            col = min(ends, key=lambda c: abs(ends[c] - m.end()))
            if ends[col] != m.end():
                raise StaError(f"cannot place {m.group()} in a column: {ln!r}")
            cols[col] = float(m.group())
        rest = ln[t_end:].strip()
        edge = None
        if rest[:2] in ("^ ", "v "):
            edge, rest = _EDGE[rest[0]], rest[2:].strip()
        out.append({"cols": cols, "edge": edge, "desc": rest, "text": ln})
    return out


def parse_path(block, check, ck, dd, d):
    """One setup (check 'setup') or hold ('hold') path to r2's data pin -> dict (register_pair)."""
    lib_line = f"library {check} time"
    start = re.search(r"^Startpoint: (\S+)", block, re.M)
    end = re.search(r"^Endpoint: (\S+)", block, re.M)
    lines = report_lines(block)
    descs = [x["desc"] for x in lines]
    try:
        k_arr = descs.index("data arrival time")
        k_lib = descs.index(lib_line)
    except ValueError:
        raise StaError(f"{d}: no `data arrival time` / `{lib_line}` line in:\n{block}") from None
    pin_d = [x for x in lines[:k_arr] if x["desc"].split(" ")[0] == f"{R2}/{dd}"]
    if len(pin_d) != 1 or "Slew" not in pin_d[0]["cols"]:
        raise StaError(f"{d}: no slew on the line of {R2}/{dd} in:\n{block}")
    capture = lines[k_arr + 1:k_lib]
    pin_ck = [k for k, x in enumerate(capture) if x["desc"].split(" ")[0] == f"{R2}/{ck}"]
    if len(pin_ck) != 1:
        raise StaError(f"{d}: no line of {R2}/{ck} in the capture part of:\n{block}")
    slews = [x["cols"]["Slew"] for x in capture[:pin_ck[0] + 1] if "Slew" in x["cols"]]
    if not slews:
        raise StaError(f"{d}: no slew in the capture clock part of:\n{block}")
    unc = [x["cols"]["Delay"] for x in capture if x["desc"] == "clock uncertainty"]
    delay = lines[k_lib]["cols"]["Delay"]
    slack = [x["cols"].get("Time") for x in lines if x["desc"].startswith("slack")]
    return {"time": -delay if check == "setup" else delay, "edge": pin_d[0]["edge"],
            "d_slew": pin_d[0]["cols"]["Slew"], "clk_slew": slews[-1],
            "uncertainty": unc[0] if unc else None, "slack": slack[0] if slack else None,
            "start": start and start.group(1), "end": end and end.group(1),
            "lines": [x["text"] for x in lines]}


def readback(sdc_file, text):
    """What OpenSTA holds, from its write_sdc (written in ns and fF) and its reports."""
    s = Path(sdc_file).read_text()
    lines = [ln for ln in s.splitlines() if ln.strip() and not ln.startswith("#")]

    def one(pattern, what):
        found = [re.search(pattern, ln) for ln in lines]
        found = [m for m in found if m]
        if len(found) != 1:
            raise StaError(f"{sdc_file}: {len(found)} lines for {what} (want 1)")
        return float(found[0].group(1))
    num = r"(-?[0-9.eE+-]+)"
    rb = {
        "period": one(rf"^create_clock .*-period {num}", "create_clock"),
        "clock_uncertainty": one(rf"^set_clock_uncertainty {num} ", "set_clock_uncertainty"),
        "clock_transition": one(rf"^set_clock_transition {num} ", "set_clock_transition"),
        "derate_early": one(rf"^set_timing_derate -early {num}$", "set_timing_derate -early"),
        "derate_late": one(rf"^set_timing_derate -late {num}$", "set_timing_derate -late"),
        "input_delay": one(rf"^set_input_delay {num} .*get_ports {{{DIN}}}", "set_input_delay"),
        "output_delay": one(rf"^set_output_delay {num} .*get_ports {{{DOUT}}}",
                            "set_output_delay"),
        "output_load_ff": one(rf"^set_load (?:-pin_load )?\s*{num} \[get_ports {{{DOUT}}}\]",
                              "set_load on the output port"),
        "sdc_lines": lines,
        "units": _between(text, "ONS_UNITS\n", "ONS_CLOCKS").strip(),
        "clock_properties": _between(text, "ONS_CLOCKS\n", "ONS_END").strip(),
    }
    if not re.search(r"^\s*time 1ns$", rb["units"], re.M) or \
            not re.search(r"^\s*capacitance 1fF$", rb["units"], re.M | re.I):
        raise StaError(f"OpenSTA's units are not ns / fF after set_cmd_units:\n{rb['units']}")
    m = re.search(rf"^{CLK}\s+([0-9.]+)\s", rb["clock_properties"], re.M)
    if not m or abs(float(m.group(1)) - rb["period"]) > 0.006:
        raise StaError(f"report_clock_properties disagrees with write_sdc:\n{rb['clock_properties']}")
    return rb


_UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _unit(units_text, what, base):
    """The scale (in SI) of `what` (time|capacitance) in a report_units text, e.g. 1ns, 1pF."""
    m = re.search(rf"^\s*{what}\s+([0-9.]+)\s*([fpnum]?){base}\s*$", units_text, re.M | re.I)
    if not m:
        raise StaError(f"no {what} unit in report_units:\n{units_text}")
    return float(m.group(1)) * _UNIT[m.group(2).lower()]


def parse_limits(text):
    """{check: {pin: limit}} from the report_check_types blocks (one per net of LIMIT_NETS),
    converted from OpenSTA's units at that point (report_units, the library's) to ns and pF."""
    units = _between(text, "ONS_LIB_UNITS\n", "ONS_LIMITS").strip()
    scale = {"max_slew": _unit(units, "time", "s") / 1e-9,
             "max_capacitance": _unit(units, "capacitance", "F") / 1e-12,
             "min_capacitance": _unit(units, "capacitance", "F") / 1e-12}
    out = {k: {} for k in scale}
    body = _between(text, "ONS_LIMITS", "ONS_END_LIMITS")
    cur = pin = None
    for ln in body.splitlines():
        s = ln.strip()
        if s in ("max slew", "max capacitance", "min capacitance"):
            cur, pin = s.replace(" ", "_"), None
            continue
        m = re.match(r"^Pin (\S+)", s)
        if m:
            pin = m.group(1)
            continue
        if cur and pin:
            m = re.match(rf"^{cur.replace('_', ' ')}\s+(-?[0-9.]+)$", s)
            if m:
                out[cur][pin] = float(m.group(1)) * scale[cur]
    return out

"""The routed block's parasitics and timing at every corner (onslew.pipeline.block runs them).

    rcx(d, odb)            OpenRCX (flow/rcx.tcl) on the routed database once per corner of
                           SPEC.yaml, each with the RC rules SPEC.yaml pairs with that corner:
                           {corner: {"spef", "rcx_rules" (as the run's log says), "log"}}
    sta(d, corner, verilog, spef, sdc)
                           OpenSTA with our Liberty of the corner, the routed netlist, that
                           corner's SPEF and the block's SDC (propagated clock): worst setup and
                           hold slack, the design-limit violators, OpenSTA's check_setup (unclocked
                           registers, unconstrained endpoints, ports without input or output
                           delay, loops) and what OpenSTA holds of the SDC (write_sdc, read back:
                           readback()); with the settings it used (Liberty, SPEF, RC rules) for
                           the spec test. A corner where nothing or not everything is timed
                           (INF slack, anything check_setup names but the supply ports, any
                           warning of OpenSTA's) is undecided, and fails (parse(), verdict())
    timing(d, verilog, spef, sdc, corner)
                           the line at that corner, at nominal delays (the SDC's derates set to
                           1 after it is read): START's rising edge to each register's D, the
                           clock to each register's CLK, and the SDF of the same delays (write_sdf,
                           for the gate-level simulation)
    setup_corners(), hold_corners()   SPEC.yaml `sta`
    problems(used, readback)          what differs from SPEC.yaml (the spec test's check): a value,
                                      a corner's Liberty, SPEF or RC rules, or an SDC command
                                      SPEC.yaml does not give (a false path, a disabled arc, ...)
    parse(text, corner, supplies)     one corner's OpenSTA log read; what leaves it undecided
    verdict(s)                        one corner's PASS or FAIL
"""
import math
import re
from pathlib import Path

from onslew import ROOT
from onslew.pdk import liberty
from onslew.pdk.kit import kit_path, tool
from onslew.pdk.spec import CORNERS, spec
from onslew.pipeline.tdc import CLOCK, START, TOP
from onslew.tools.runs import run, ToolError
from onslew.views.libwriter import lib_path


def setup_corners():
    return list(spec()["sta"]["setup_corners"])


def hold_corners():
    return list(spec()["sta"]["hold_corners"])


def rcx(d, odb, corners=tuple(CORNERS)):
    out = {}
    for c in corners:
        rules = kit_path(CORNERS[c]["rcx_rules"])
        spef = Path(d) / f"{TOP}.{c}.spef"
        env = {"ONS_ODB": str(Path(odb).resolve()), "ONS_RCX_RULES": str(rules), "ONS_SPEF": str(spef)}
        rc, text = run([tool("openroad"), "-no_init", "-exit", str(ROOT / "flow" / "rcx.tcl")], d,
                       f"rcx_{c}.log", extra_env=env)
        m = re.search(r"^ONS_RCX_RULES (\S+)", text, re.M)
        if rc != 0 or not spef.exists() or not m:
            raise ToolError(f"OpenRCX failed at {c}; see {Path(d) / f'rcx_{c}.log'}")
        out[c] = {"spef": spef, "rcx_rules": m.group(1), "log": Path(d) / f"rcx_{c}.log"}
    return out


STA_TCL = """read_liberty {lib}
read_verilog {verilog}
link_design {top}
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
puts "ONS_SLACK"
report_worst_slack -max -digits 6
report_worst_slack -min -digits 6
puts "ONS_VIOLATORS"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "ONS_END_VIOLATORS"
puts "ONS_PORTS"
foreach p [get_ports *] {{
  set n [get_full_name $p]
  puts "$n [get_property $p direction] [llength [get_pins -quiet -of_objects [get_nets -quiet $n]]]"
}}
puts "ONS_END_PORTS"
puts "ONS_CHECK_SETUP"
check_setup -verbose
puts "ONS_END_CHECK_SETUP"
set_cmd_units -time ns -capacitance fF
write_sdc -digits 6 {readback}
exit
"""


def sta(d, corner, verilog, spef, sdc, lib=None, tag=None):
    d = Path(d)
    tag = tag or f"sta_{corner}"
    lib = Path(lib or lib_path(corner))
    rb = d / f"{tag}.sdc"
    script = d / f"{tag}.tcl"
    script.write_text(STA_TCL.format(lib=lib.resolve(), verilog=Path(verilog).resolve(), top=TOP,
                                     spef=Path(spef).resolve(), sdc=Path(sdc).resolve(), readback=rb))
    rc, text = run([tool("sta"), "-no_init", "-exit", str(script)], d, f"{tag}.log")
    if rc != 0 or not rb.exists():
        raise ToolError(f"OpenSTA failed at {corner} (exit {rc}); see {d / f'{tag}.log'}")
    return {**parse(text, corner, supplies(lib)), "readback": readback(rb), "log": d / f"{tag}.log",
            "used": {"liberty": str(lib.resolve()), "spef": str(Path(spef).resolve())}}


def supplies(lib):
    """The names of the power and ground pins (pg_pin) of the Liberty's cells: a port of the
    block of such a name is a supply port (parse())."""
    return sorted({g.args[0] for c in liberty.read(lib).sub("cell") for g in c.sub("pg_pin")})


def _section(text, name):
    """The lines between `ONS_<name>` and `ONS_END_<name>` of the log; None when either is missing."""
    m = re.search(rf"^ONS_{name}\n(.*?)^ONS_END_{name}$", text, re.M | re.S)
    return None if m is None else [ln for ln in m.group(1).splitlines() if ln.strip()]


def parse(text, corner, supplies):
    """One corner's STA log (STA_TCL's) read: {corner, setup_slack, hold_slack (ns; inf where
    OpenSTA says INF, nan where unreadable), violators (the design-limit report's text),
    undecided: [why this corner's timing decides nothing]}. Undecided are: a worst slack that
    is missing, INF or not a number (no path timed); a section of the report missing; OpenSTA's
    check_setup naming anything but a supply port (a port named as a pg_pin of `supplies`,
    bidirectional, whose net reaches no timing pin): an unclocked register pin, an unconstrained
    endpoint, a port without its input or output delay, a loop, a clock problem; any other
    line check_setup prints; "No paths found"; and every warning or error line OpenSTA
    printed elsewhere (an SDC command it could not apply)."""
    und = []
    out = {"corner": corner, "undecided": und}
    for k, m in (("setup", "max"), ("hold", "min")):
        found = re.findall(rf"^worst slack {m} (\S+)\s*$", text, re.M)
        try:
            v = float(found[0]) if len(found) == 1 else float("nan")
        except ValueError:
            v = float("nan")
        out[f"{k}_slack"] = v
        if not math.isfinite(v):
            und.append(f"worst {k} slack {found[0] if len(found) == 1 else '(not in the log)'}: "
                       f"no {k} path was timed")
    viol = _section(text, "VIOLATORS")
    out["violators"] = "\n".join(viol or [])
    ports = _section(text, "PORTS")
    checks = _section(text, "CHECK_SETUP")
    for name, got in (("design-limit (report_check_types)", viol), ("port", ports),
                      ("check_setup", checks)):
        if got is None:
            und.append(f"the log has no {name} section")
    supply = set()
    for ln in ports or []:
        f = ln.split()
        if len(f) != 3 or not f[2].isdigit():
            und.append(f"unread line of the port list: {ln.strip()}")
        elif f[0] in supplies and f[1] == "bidirect" and f[2] == "0":
            supply.add(f[0])
    head = None
    for ln in checks or []:
        m = re.match(r"^Warning: There (?:is|are) (\d+) (.+?)\.\s*$", ln)
        if m:
            head = [m.group(2), []]
            und.append(head)
        elif ln.startswith((" ", "\t")) and head is not None:
            head[1].append(ln.strip())
        else:
            und.append(f"unread line of check_setup: {ln.strip()}")
    for k, h in enumerate(und):
        if isinstance(h, list):
            rest = [x for x in h[1] if x not in supply]
            und[k] = (f"check_setup: {h[0]}: " + ", ".join(rest[:8]) + (" ..." if len(rest) > 8 else "")
                      if rest or not h[1] else None)
    und[:] = [x for x in und if x]
    inside = {ln for sec in (viol, ports, checks) for ln in sec or []}
    for ln in text.splitlines():
        if ln not in inside and (re.match(r"^\s*(Warning|Error)\b", ln) or "No paths found" in ln):
            und.append(f"OpenSTA: {ln.strip()}")
    return out


def verdict(s):
    """(ok, checks) of one corner's sta(): setup checked where SPEC.yaml `sta` lists the corner
    for setup, hold where for hold, each worst slack at least 0; both worst slacks numbers (INF:
    no path timed); no design-limit violator; nothing undecided (parse())."""
    checks = [k for k, cs in (("setup", setup_corners()), ("hold", hold_corners())) if s["corner"] in cs]
    ok = (all(s[f"{k}_slack"] >= 0 for k in checks)
          and all(math.isfinite(s[f"{k}_slack"]) for k in ("setup", "hold"))
          and not s["violators"] and not s["undecided"])
    return ok, checks


def readback(path):
    """{what: value} of the SDC OpenSTA holds (its write_sdc, in ns and fF): the clock's period,
    uncertainty and transition, the derates, each port's input or output delay, input transition
    and load, the design limits."""
    lines = [ln for ln in Path(path).read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    num = r"(-?[0-9.eE+-]+)"
    out = {"per_port": {}}
    pats = {"period": rf"^create_clock .*-period {num}",
            "clock_uncertainty": rf"^set_clock_uncertainty {num} ",
            "clock_transition": rf"^set_clock_transition {num} ",
            "derate_early": rf"^set_timing_derate -early {num}$",
            "derate_late": rf"^set_timing_derate -late {num}$",
            "max_transition": rf"^set_max_transition {num} \[current_design\]",
            "max_capacitance": rf"^set_max_capacitance {num} \[current_design\]"}
    for k, pat in pats.items():
        found = [m for m in (re.search(pat, ln) for ln in lines) if m]
        out[k] = [float(m.group(1)) for m in found]
    for kind, pat in (("input_delay", rf"^set_input_delay {num} .*get_ports {{(\S+)}}"),
                      ("output_delay", rf"^set_output_delay {num} .*get_ports {{(\S+)}}"),
                      ("input_transition", rf"^set_input_transition {num} .*get_ports {{(\S+)}}"),
                      ("load", rf"^set_load (?:-pin_load )?\s*{num} \[get_ports {{(\S+)}}\]")):
        for ln in lines:
            m = re.search(pat, ln)
            if m:
                out["per_port"].setdefault(m.group(2), {}).setdefault(kind, []).append(float(m.group(1)))
    out["lines"] = lines
    logical = " ".join(ln.rstrip("\\") if ln.endswith("\\") else ln + "\n" for ln in lines).splitlines()
    out["commands"] = [ln.split()[0] for ln in logical if ln.strip()]
    return out


# The commands of the SDC written from SPEC.yaml's block_sdc (onslew.pipeline.tdc), as OpenSTA's
# write_sdc gives them back; any other (set_false_path, set_disable_timing, set_case_analysis,
# set_max_delay, ...) is an exception SPEC.yaml does not give: problems() names it.
SDC_COMMANDS = {"current_design", "create_clock", "set_clock_uncertainty", "set_clock_transition",
                "set_propagated_clock", "set_timing_derate", "set_input_delay", "set_output_delay",
                "set_input_transition", "set_load", "set_max_transition", "set_max_capacitance"}


def problems(used, rb, period, outputs, s=None):
    """What the flow used that differs from SPEC.yaml: used {corner: {liberty, spef, rcx_rules}}
    (the corner's own Liberty and the RC rules SPEC.yaml pairs with it), rb a readback() of the
    SDC OpenSTA held. Empty when all agree (to 1e-6 relative)."""
    s = s or spec()
    sdc, lim = s["block_sdc"], s["liberty"]
    bad = []

    def same(what, got, want):
        if len(got) != 1 or abs(got[0] - want) > 1e-6 * max(1.0, abs(want)):
            bad.append(f"{what}: OpenSTA holds {got}, SPEC.yaml says {want:g}")
    der = float(sdc["timing_derate_pct"]) / 100.0
    same("clock period", rb["period"], period)
    same("clock uncertainty", rb["clock_uncertainty"], float(sdc["clock_uncertainty_ns"]))
    same("clock transition", rb["clock_transition"], float(sdc["clock_transition_ns"]))
    same("early derate", rb["derate_early"], 1 - der)
    same("late derate", rb["derate_late"], 1 + der)
    same("max_transition", rb["max_transition"], float(lim["max_transition_ns"]))
    same("max_capacitance (fF)", rb["max_capacitance"], float(lim["max_capacitance_pf"]) * 1000)
    for cmd in sorted(set(rb["commands"]) - SDC_COMMANDS):
        bad.append(f"OpenSTA holds {cmd}, which SPEC.yaml's block_sdc does not give")
    pp = rb["per_port"]
    same(f"input delay of {START}", pp.get(START, {}).get("input_delay", []),
         period * float(sdc["input_delay_pct_of_period"]) / 100)
    same(f"input transition of {START}", pp.get(START, {}).get("input_transition", []),
         float(sdc["clock_transition_ns"]))
    for p in outputs:
        same(f"output delay of {p}", pp.get(p, {}).get("output_delay", []),
             period * float(sdc["output_delay_pct_of_period"]) / 100)
        same(f"load of {p} (fF)", pp.get(p, {}).get("load", []), float(sdc["output_load_ff"]))
    for c, u in used.items():
        want = s["corners"][c]
        if Path(u["liberty"]).name != lib_path(c).name:
            bad.append(f"{c}: STA read {u['liberty']}, not the Liberty of {c}")
        if Path(u["rcx_rules"]).name != Path(want["rcx_rules"]).name:
            bad.append(f"{c}: parasitics extracted with {Path(u['rcx_rules']).name}, SPEC.yaml pairs "
                       f"{c} with {Path(want['rcx_rules']).name} (rc {want['rc']})")
        if f".{c}." not in Path(u["spef"]).name:
            bad.append(f"{c}: STA read the SPEF {u['spef']}, not the one extracted for {c}")
    return bad


TIMING_TCL = """read_liberty {lib}
read_verilog {verilog}
link_design {top}
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early 1.0
set_timing_derate -late 1.0
foreach k {{{regs}}} {{
  puts "ONS_TAP $k"
  report_checks -rise_from [get_ports {start}] -to [get_pins u_reg$k/{data}] -path_delay max \\
    -format full_clock_expanded -digits 6
}}
write_sdf -digits 6 -include_typ -no_timestamp {sdf}
exit
"""


def timing(d, verilog, spef, sdc, corner, n, data_pin, lib=None, tag=None):
    """{'data': [ns from START's rising edge to u_reg k's D], 'clock': [ns from CLK's rising edge
    to u_reg k's CLK], 'sdf': path, 'log': path} at nominal delays (the derates set to 1)."""
    d = Path(d)
    tag = tag or f"timing_{corner}"
    lib = Path(lib or lib_path(corner))
    sdf = d / f"{TOP}.{corner}.sdf"
    script = d / f"{tag}.tcl"
    script.write_text(TIMING_TCL.format(lib=lib.resolve(), verilog=Path(verilog).resolve(), top=TOP,
                                        spef=Path(spef).resolve(), sdc=Path(sdc).resolve(),
                                        regs=" ".join(str(k) for k in range(n)), start=START,
                                        data=data_pin, sdf=sdf))
    rc, text = run([tool("sta"), "-no_init", "-exit", str(script)], d, f"{tag}.log")
    data, clock = [], []
    for k, block in enumerate(text.split("ONS_TAP ")[1:]):
        ind = re.search(r"^\s+(\S+)\s+(\S+)\s+\^ input external delay", block, re.M)
        arr = re.search(r"^\s+(\S+)\s+data arrival time", block, re.M)
        ck = re.search(rf"^\s+\S+\s+(\S+)\s+\^ u_reg{k}/{CLOCK} ", block, re.M)
        edge = re.search(r"^\s+\S+\s+(\S+)\s+clock \S+ \(rise edge\)\s*$", block.split("data arrival time")[1], re.M)
        if not (ind and arr and ck and edge):
            raise ToolError(f"cannot read tap {k} from {d / f'{tag}.log'}")
        data.append(float(arr.group(1)) - float(ind.group(2)))
        clock.append(float(ck.group(1)) - float(edge.group(1)))
    if rc != 0 or len(data) != n or not sdf.exists():
        raise ToolError(f"OpenSTA timing failed at {corner}; see {d / f'{tag}.log'}")
    return {"data": data, "clock": clock, "sdf": sdf, "log": d / f"{tag}.log"}


def predicted_code(t, delta):
    """The thermometer code the timing predicts when CLK rises delta ns after START: the
    registers whose D has risen before their own clock edge."""
    return sum(1 for a, c in zip(t["data"], t["clock"]) if a < delta + c)


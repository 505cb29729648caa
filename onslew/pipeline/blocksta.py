"""The routed block's parasitics and timing at every corner (onslew.pipeline.block runs them).

    rcx(d, odb)            OpenRCX (flow/rcx.tcl) on the routed database once per corner of
                           SPEC.yaml, each with the RC rules SPEC.yaml pairs with that corner:
                           {corner: {"spef", "rcx_rules" (as the run's log says), "log"}}
    sta(d, corner, verilog, spef, sdc)
                           OpenSTA with our Liberty of the corner, the routed netlist, that
                           corner's SPEF and the block's SDC (propagated clock): worst setup and
                           hold slack, the design-limit violators, and what OpenSTA holds of the
                           SDC (write_sdc, read back: readback()); with the settings it used
                           (Liberty, SPEF, RC rules) for the spec test
    timing(d, verilog, spef, sdc, corner)
                           the line at that corner, at nominal delays (the SDC's derates set to
                           1 after it is read): START's rising edge to each register's D, the
                           clock to each register's CLK, and the SDF of the same delays (write_sdf,
                           for the gate-level simulation)
    setup_corners(), hold_corners()   SPEC.yaml `sta`
    problems(used, readback)          what differs from SPEC.yaml (the spec test's check)
"""
import re
from pathlib import Path

from onslew import ROOT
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
    mx = re.search(r"^worst slack max (\S+)", text, re.M)
    mn = re.search(r"^worst slack min (\S+)", text, re.M)
    viol = text.split("ONS_VIOLATORS", 1)[-1].split("ONS_END_VIOLATORS", 1)[0].strip()
    if rc != 0 or not mx or not mn or not rb.exists():
        raise ToolError(f"OpenSTA failed at {corner}; see {d / f'{tag}.log'}")
    return {"corner": corner, "setup_slack": float(mx.group(1)), "hold_slack": float(mn.group(1)),
            "violators": viol, "readback": readback(rb), "log": d / f"{tag}.log",
            "used": {"liberty": str(lib.resolve()), "spef": str(Path(spef).resolve())}}


def verdict(s):
    """(ok, checks) of one corner's sta(): setup checked where SPEC.yaml `sta` lists the corner
    for setup, hold where for hold, each worst slack at least 0; no design-limit violator."""
    checks = [k for k, cs in (("setup", setup_corners()), ("hold", hold_corners())) if s["corner"] in cs]
    return all(s[f"{k}_slack"] >= 0 for k in checks) and not s["violators"], checks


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
    return out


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


"""Does the routed block work? Two simulations (onslew.pipeline.block runs them):

    gate_level(d, netlist, timing, n)
        Icarus on the routed netlist (OpenROAD's, without supply pins) with lib/onslew.v's
        models, the delays of OpenSTA's SDF at typ (onslew.pipeline.blocksta.timing: nominal
        delays, from the routed parasitics) annotated by $sdf_annotate. START rises, CLK rises
        delta ns later; the code is the number of T outputs at 1 after the edge. For each delta of
        deltas(timing) (between the taps' arrivals, and before the first and after the last) it
        must equal the code the same timing predicts (blocksta.predicted_code: the registers
        whose D rose before their own clock edge) within one tap, and be a thermometer code
        (ones, then zeros; one unknown bit at the boundary allowed: a register whose D moved
        inside its setup-hold window).
    slice_check(d, netlist, spef, timing, gate)
        ngspice on the first SLICE taps at transistor level: each cell its Magic R+C extraction
        (between taps, as characterised), each net of the slice the routed wire's capacitance
        from the SPEF at typ, lumped at its driver; START driven as the SDC drives it, each
        register's CLK a ramp at the time its own clock edge arrives (timing's clock
        latency); the load of the tap after the slice (the next delay cell's input) its
        Liberty capacitance. For each of the gate-level deltas whose code lies within the
        slice, the registers' outputs (Q_N low = a 1 sampled) must give the gate-level code.
"""
import re
from pathlib import Path

from onslew import ROOT
from onslew.char.pool import run_items
from onslew.library.netlist import pins as cdl_pins
from onslew.pdk import liberty as L
from onslew.pdk.spec import CORNERS, spec
from onslew.pipeline import blocksta, tdc
from onslew.pdk.conventions import conventions, ramp_ns
from onslew.sim.spice import header, meas, ngspice, OPTIONS
from onslew.tools.extract import between_taps_extracted
from onslew.tools.icarus import icarus
from onslew.views.libwriter import lib_path

SLICE = 4            # taps simulated at transistor level
HOLD_NS = 8.0        # after a CLK edge: the outputs settle, then START falls
CLEAR_NS = 40.0      # START low this long before the next measurement: the line clears
CLK_HIGH_NS = 5.0


def deltas(t, n, k_max=SLICE):
    """START-to-CLK delays (ns): before the first tap's arrival, between each pair of
    neighbouring taps' (their mean, each tap's clock latency taken off) for the first k_max + 1
    taps and every third pair after them, between the last two, and after the last."""
    eff = [a - c for a, c in zip(t["data"], t["clock"])]
    mids = [(eff[k] + eff[k + 1]) / 2 for k in range(n - 1)]
    return sorted({round(x, 4) for x in [eff[0] / 2] + mids[:k_max] + mids[k_max::3]
                   + [mids[-1], eff[-1] + 1.0]})


def _tb(n, sdf, ds):
    ports = ["START", "CLK"] + [f"T{k}" for k in range(n)] + ["ID_HI", "ID_LO"]
    tv = ", ".join(f"T{k}" for k in reversed(range(n)))
    L_ = ["`timescale 1ns/1ps", "module tb;", "  reg START, CLK;",
          f"  wire {', '.join(ports[2:])};",
          f"  {tdc.TOP} dut ({', '.join(f'.{p}({p})' for p in ports)});",
          "  initial begin",
          f'    $sdf_annotate("{sdf}", dut);',
          "    START = 0; CLK = 0;",
          f"    #{CLEAR_NS} CLK = 1; #{CLK_HIGH_NS} CLK = 0;",
          f'    #{HOLD_NS} $display("C -1 %b %b %b", {{{tv}}}, ID_HI, ID_LO);']
    for i, dl in enumerate(ds):
        L_ += [f"    #{CLEAR_NS} START = 1;",
               f"    #{dl} CLK = 1;",
               f"    #{CLK_HIGH_NS} CLK = 0;",
               f'    #{HOLD_NS} $display("C {i} %b %b %b", {{{tv}}}, ID_HI, ID_LO);',
               "    START = 0;"]
    L_ += ["    $finish;", "  end", "endmodule", ""]
    return L_


def read_codes(text, n):
    """{measurement: (bits T0..T{n-1} as a string, ID_HI, ID_LO)} from the testbench's output."""
    out = {}
    for m in re.finditer(r"^C (-?\d+) ([01xz]+) ([01xz]) ([01xz])$", text, re.M):
        out[int(m.group(1))] = (m.group(2)[::-1], m.group(3), m.group(4))
    return out


def code_of(bits):
    """(code, problem): the number of ones of a thermometer code T0..; one x at the boundary
    is allowed (counted as a half). problem: None, or what is wrong."""
    s = bits.replace("x", "?").replace("z", "?")
    m = re.fullmatch(r"(1*)(\??)(0*)", s)
    if not m:
        return None, f"not a thermometer code: {bits}"
    return len(m.group(1)) + 0.5 * len(m.group(2)), None


def gate_level(d, netlist, timing, n, model=None, name="gate"):
    d = Path(d) / name
    d.mkdir(parents=True, exist_ok=True)
    ds = deltas(timing, n)
    sdf = Path(timing["sdf"]).resolve()
    model = Path(model or ROOT / "lib" / "onslew.v").resolve()
    rc, text = icarus(d, _tb(n, sdf, ds), [netlist, model], gen=("-gspecify", "-ginterconnect"))
    got = read_codes(text, n)
    rows, ok = [], rc == 0 and len(got) == len(ds) + 1
    # the SDF must reach every delay: no net or instance it names unknown (the header's
    # voltage and temperature, written min::max, are the only values Icarus may not choose)
    errs = [ln for ln in text.splitlines() if ln.startswith(("Error", "SDF ERROR"))
            and "Chosen value not defined" not in ln]
    if not ok or errs:
        return {"ok": False, "text": f"Icarus gave {len(got)} of {len(ds) + 1} codes (exit {rc}), "
                f"{len(errs)} SDF errors ({errs[:1]}); see {d}", "deltas": ds, "codes": got, "dir": d}
    ok, rows, codes = judge_gate(got, timing, ds, n)
    return {"ok": ok, "deltas": ds, "codes": codes, "bits": got, "dir": d,
            "text": f"gate level with the SDF of {Path(timing['sdf']).name}: " + "; ".join(rows)}


def judge_gate(got, timing, ds, n, within=1):
    """(ok, rows, codes) of the codes read (read_codes) for the deltas ds: START low gives all
    zeros and the tie's ID 1/0; each delta's code is a thermometer code within `within` taps
    of the code the timing predicts (blocksta.predicted_code)."""
    rows, ok = [], True
    if got[-1][0] != "0" * n or got[-1][1:] != ("1", "0"):
        ok = False
        rows.append(f"START low: {got[-1]} (want all 0, ID_HI 1, ID_LO 0)")
    codes = []
    for i, dl in enumerate(ds):
        bits, hi, lo = got[i]
        c, why = code_of(bits)
        want = blocksta.predicted_code(timing, dl)
        good = why is None and abs(c - want) <= within and (hi, lo) == ("1", "0")
        ok = ok and good
        codes.append(c)
        shown = bits if c is None else f"{c:g}"           # not a thermometer code: its bits
        rows.append(f"{dl:.3f} ns: {shown} (timing {want})" + ("" if good else f" **{why or 'off'}**"))
    return ok, rows, codes


def spef_caps(spef):
    """{net: total capacitance (pF)} of a SPEF's *D_NET lines (its name map applied)."""
    text = Path(spef).read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    scale = float(unit.group(1)) * {"PF": 1.0, "FF": 1e-3}[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*NAME_MAP", 1)[1].split("*PORTS", 1)[0], re.M))
    return {names.get(k, k).replace("\\", ""): float(c) * scale
            for k, c in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M)}


def _slice_cells(netlist, k_max):
    """[(instance, cell, {pin: net})] of the slice: delay cells, registers and output inverters of
    taps 0..k_max-1; the cell that tap k_max - 1 drives beyond the slice."""
    _, _, insts = tdc.flow_module("v2cdl").parse(Path(netlist).read_text())
    want = {f"u_{w}{k}" for k in range(k_max) for w in ("dly", "reg", "out")}
    return [i for i in insts if i[1] in want], next(i for i in insts if i[1] == f"u_dly{k_max}")


def slice_deck(netlist, spef, timing, delta, corner, nets, k_max=SLICE):
    """The ngspice deck of the slice for one START-to-CLK delay (nets: {cell: its Magic R+C
    netlist between taps}); returns (text, VDD)."""
    cells, beyond = _slice_cells(netlist, k_max)
    caps = spef_caps(spef)
    vdd = CORNERS[corner]["vdd"]
    conv = conventions(corner)
    sdc_tr = float(spec()["block_sdc"]["clock_transition_ns"])
    ramp = ramp_ns(sdc_tr, conv, "rise")
    lines = [f"* {tdc.TOP}: taps 0..{k_max - 1} at transistor level, START to CLK {delta} ns",
             header(corner).rstrip(), OPTIONS]
    for c in sorted({c for c, _, _ in cells}):
        lines.append(f".include {nets[c]}")
    t_init, t_start = 1.0, 3.0
    for c, inst, pm in cells:
        conn = [("vdd" if p == "VDD" else "0" if p == "VSS" else pm[p]) for p in cdl_pins(c)]
        if inst.startswith("u_reg"):
            k = int(inst[5:])
            ck = tdc.roles()["registers"][0][1]
            conn = [f"clk{k}" if p == ck else x for p, x in zip(cdl_pins(c), conn)]
            lat = timing["clock"][k]
            pts = []
            for mid in (t_init + lat, t_start + delta + lat):
                pts += [(mid - ramp / 2, 0.0), (mid + ramp / 2, vdd), (mid + 0.5, vdd), (mid + 0.5 + ramp, 0.0)]
            lines.append(f"Vclk{k} clk{k} 0 PWL(0 0 " + " ".join(f"{a:.6f}n {b:.6g}" for a, b in pts) + ")")
        lines.append(f"X{inst} {' '.join(conn)} {c}")
    for net, c in caps.items():
        if any(net in pm.values() for _, _, pm in cells) and not net.startswith(("CLK", "clk")):
            lines.append(f"Cw_{net} {net} 0 {c:.6g}p")
    bc, _, bpm = beyond
    pin_in = [p for p, n in bpm.items() if n == f"tap{k_max - 1}"][0]
    cin = float(L.read(lib_path(corner)).one("cell", bc).one("pin", pin_in).attr("capacitance"))
    lines.append(f"Cbeyond tap{k_max - 1} 0 {cin:.6g}p")
    load = float(spec()["block_sdc"]["output_load_ff"]) * 1e-3
    for k in range(k_max):
        lines.append(f"Cload{k} T{k} 0 {load:.6g}p")
    lines += [f"VDD vdd 0 {vdd}",
              f"VSTART START 0 PWL(0 0 {t_start - ramp / 2:.6f}n 0 {t_start + ramp / 2:.6f}n {vdd})"]
    t_end = t_start + delta + max(timing["clock"]) + 1.5
    lines += [".control", f"tran 2p {t_end:.6f}n 0 2p"]
    lines += [f"meas tran q{k} find v(qn{k}) at={t_end - 0.05:.6f}n" for k in range(k_max)]
    lines += [f"meas tran i{k} find v(qn{k}) at={t_start - 0.2:.6f}n" for k in range(k_max)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), vdd


def _slice_run(d, netlist, spef, timing, dl, corner, nets, k_max, i):
    text, vdd = slice_deck(netlist, spef, timing, dl, corner, nets, k_max)
    log = ngspice(text, Path(d) / "slice" / f"d{i}", "slice")
    return vdd, [meas(log, f"i{k}") for k in range(k_max)], [meas(log, f"q{k}") for k in range(k_max)]


def slice_check(d, netlist, spef, timing, gate, corner=None, k_max=SLICE, jobs=None):
    """Simulate the slice for each gate-level delta whose code lies within it; judge_slice()."""
    corner = corner or next(iter(CORNERS))
    runs = [dl for dl, code in zip(gate["deltas"], gate["codes"]) if code is not None and code <= k_max + 0.5]
    nets = {c: str(between_taps_extracted(c, f"slice_{c}")[0])
            for c in sorted({c for c, _, _ in _slice_cells(netlist, k_max)[0]})}
    got, _ = run_items([(i, _slice_run, (d, netlist, spef, timing, dl, corner, nets, k_max, i))
                        for i, dl in enumerate(runs)], jobs, label="slice")
    measured = [(dl, *got[i]) for i, dl in enumerate(runs)]
    return {**judge_slice(measured, gate, k_max), "runs": len(runs), "measured": measured}


def judge_slice(measured, gate, k_max=SLICE):
    """measured: [(delta, VDD, Q_N before START, Q_N after the clock edge)] per register of the
    slice. Each register must start high (a 0 stored) and end at a rail; the number holding a 1
    (Q_N low) must equal the gate-level code of that delta (capped at k_max; either neighbour
    where the gate level left the boundary register unknown)."""
    code_at = dict(zip(gate["deltas"], gate["codes"]))
    rows, ok = [], len(measured) >= k_max
    for dl, vdd, init, q in measured:
        ones = sum(1 for v in q if v < vdd / 2)
        code = code_at[dl]
        want = min(code, k_max)
        good = all(v > vdd * 0.9 for v in init) and all(v < 0.1 * vdd or v > 0.9 * vdd for v in q) \
            and abs(ones - want) <= (0.5 if code != int(code) else 0)
        ok = ok and good
        rows.append(f"{dl:.3f} ns: {ones} (gate level {want:g})" + ("" if good else " **differs**"))
    return {"ok": ok, "text": f"taps 0..{k_max - 1} at transistor level (Magic cells, routed wires): "
                              + "; ".join(rows)}

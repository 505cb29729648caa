"""Functional simulation of a sequential cell (a positive-edge register) against its Verilog model.

The sequential counterpart of onslew.sim.comb. One fixed stimulus (PATTERN: clock cycles and the
value of the data pin at each rising edge, and when it changed) goes to
  - ngspice, on the netlist `spice` (holding `.subckt <cell> <pins>`: an extraction by
    onslew.tools.extract.extract, or the hand CDL made simulatable by onslew.library.netlist.cdl_to_spice) at
    a corner of onslew.pdk.spec.CORNERS, clock and data as PWL sources, LOAD_F on the output;
  - Icarus Verilog, on cells/<cell>/<cell>.v (or `model`), with the same events at the same times.
Checked:
  1. sampling: the output just before each next rising edge (SAMPLE_NS before it), read as a
     logic level as funcsim reads it (0 below LOW*VDD, 1 above HIGH*VDD, X between), equals the
     model's output at that time, and the model's output equals what cell.yaml says the register
     holds (the data, or its complement when `inverted`);
  2. glitches: the output's 50 % crossings over the whole run are exactly as many as the changes
     of the model's output (counting the first edge's change from the DC state the netlist starts
     in); a cycle with more crossings than its expected 0 or 1 is a glitch, reported with the
     crossing times. The margin (how near the output came to 50 % in the cycles where it holds)
     is kept as .margin.
Pins come from the `*.PININFO` line of the hand CDL (onslew.library.netlist.pininfo); clock, data,
output and inverted from cells/<cell>/cell.yaml (onslew.library.cells.desc). The DUT is instantiated by
pin name (the pin order is read from the netlist's own .subckt line).

    r = seqsim(cell, spice, corner, model=None, name=None)
    r.ok, r.summary(), r.failures(), r.raise_if_failed(), r.run_dir, r.margin
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from onslew.library.cells import desc
from onslew.library.loader import folder
from onslew.library.netlist import pininfo, subckt_pins
from onslew.pdk.spec import CORNERS
from onslew.sim.clkq import register_nodes
from onslew.sim.comb import FuncResult, FuncSimFailure, logic_level, Vector
from onslew.sim.spice import header, ngspice, OPTIONS
from onslew.sim.waves import crossings, pwl_text, read_wrdata, tran_lines, value_at
from onslew.tools.icarus import icarus
from onslew.tools.runs import run_dir, ToolError

# Stimulus timing (ns). Fixed, the same for every cell and corner.
T0_NS = 0.5         # first rising clock edge: the DC operating point has settled long before
PERIOD_NS = 1.0     # clock period, high for half of it. The SDFF's clk->Q_N is < 0.25 ns at the
                    # slow corner on its schematic (the extraction adds some 20 %), its pulse
                    # window (CLK to S falling) < 0.15 ns, X precharges in < 0.1 ns: every node has
                    # settled well before the next edge, and a run of 14 cycles stays short.
EDGE_NS = 0.05      # 0-100 % ramp of clock and data (as funcsim's inputs): a sharp clock, about
                    # 0.03 ns 20-80 %, near the kit's first table transition. Pulsed registers need
                    # sharp clock edges (the design notes of the SDFF cells give the limit).
SAMPLE_NS = 0.05    # the output is sampled this long before the next rising edge
LATE_NS = 0.25      # a "high" data change comes this long after a rising edge: after the
                    # register's hold window (the SDFF shuts its input off < 0.15 ns after the
                    # edge at the slow corner), before the clock falls
LOAD_F = 10e-15     # load on the output

# (data value at this rising edge, when it changed to it):
#   None   no change (the same value as at the edge before)
#   "fall" at the falling clock edge before this rising edge (D and CLK ramp together)
#   "low"  in the middle of the low phase before this edge
#   "high" LATE_NS after the previous rising edge, while the clock is still high
# The first edge sets a known state (the model is x before it).
PATTERN = [
    (0, None),      # 0  D low from the start
    (1, "fall"),    # 1  0 -> 1
    (1, None),      # 2  1 after 1: the second stage pulls Y down until X falls; no glitch allowed
    (0, "fall"),    # 3  1 -> 0
    (0, None),      # 4  0 after 0
    (1, "high"),    # 5  D rises while the clock is high after a 0 was taken (charge sharing on X)
    (0, "low"),     # 6  1 -> 0 in the middle of the low phase
    (1, "fall"),    # 7  0 -> 1
    (1, None),      # 8  1 after 1
    (1, None),      # 9  1 after 1 again
    (0, "high"),    # 10 D falls while the clock is high after a 1 was taken
    (0, None),      # 11 0 after 0
    (1, "low"),     # 12 0 -> 1 in the middle of the low phase
    (0, "fall"),    # 13 1 -> 0
]


@dataclass
class Glitch:
    """A cycle whose output crossed 50 % more often than the model's output changed."""
    edge: int
    expected: int
    times: list             # ns, every 50 % crossing in that cycle

    def __str__(self):
        ts = ", ".join(f"{t:.3f}" for t in self.times)
        return (f"glitch after edge #{self.edge}: the output crosses 50 % {len(self.times)} times "
                f"(expected {self.expected}) at {ts} ns")


@dataclass
class SeqResult(FuncResult):
    glitches: list = field(default_factory=list)
    crossings: int = 0              # 50 % crossings of the output over the run
    expected_crossings: int = 0     # changes of the model's output (and the first edge's change)
    margin: float = None            # min over holding cycles of |V_out - VDD/2| / VDD (0.5 = at the rail)
    disagree: list = field(default_factory=list)   # edges where the model contradicts cell.yaml

    @property
    def ok(self):
        return (all(v.ok for v in self.vectors) and not self.glitches and not self.disagree
                and self.crossings == self.expected_crossings)

    def failures(self):
        return [v for v in self.vectors if not v.ok] + list(self.glitches) + list(self.disagree)

    def summary(self):
        bad = [v for v in self.vectors if not v.ok]
        parts = []
        if bad:
            parts.append(f"{len(bad)} of {len(self.vectors)} cycles differ; first: {bad[0]}")
        if self.glitches:
            parts.append(f"{len(self.glitches)} glitch(es); first: {self.glitches[0]}")
        elif self.crossings != self.expected_crossings:
            parts.append(f"{self.crossings} output crossings of 50 %, the model changes "
                         f"{self.expected_crossings} times")
        if self.disagree:
            parts.append(f"the model contradicts cell.yaml: {self.disagree[0]}")
        if not parts:
            return (f"{len(self.vectors)} cycles match, {self.crossings} output crossings as the "
                    f"model, no glitch (margin {self.margin:.3f} VDD)")
        return "; ".join(parts)

    def raise_if_failed(self):
        if not self.ok:
            raise FuncSimFailure(f"{self.cell} at {self.corner}: {self.summary()} (see {self.run_dir})")
        return self


def edges(pattern=PATTERN):
    """Rising clock edge times (ns), one per pattern entry."""
    return [T0_NS + k * PERIOD_NS for k in range(len(pattern))]


def data_events(pattern=PATTERN):
    """[(t ns, value)] of the data pin: its value at 0 and each change."""
    ts = edges(pattern)
    ev = [(0.0, pattern[0][0])]
    for k in range(1, len(pattern)):
        val, when = pattern[k]
        prev = pattern[k - 1][0]
        if when is None:
            if val != prev:
                raise ValueError(f"pattern entry {k}: the value changes but no time is given")
            continue
        if val == prev:
            raise ValueError(f"pattern entry {k}: a change ({when}) to the same value")
        t = {"fall": ts[k] - PERIOD_NS / 2, "low": ts[k] - PERIOD_NS / 4,
             "high": ts[k - 1] + LATE_NS}[when]
        ev.append((t, val))
    return ev


def stop_ns(pattern=PATTERN):
    return edges(pattern)[-1] + PERIOD_NS


def sample_times(pattern=PATTERN):
    ts = edges(pattern)
    return [t + PERIOD_NS - SAMPLE_NS for t in ts]


def _pwl_clock(vdd, pattern):
    pts = [(0.0, 0.0)]
    for t in edges(pattern):
        tf = t + PERIOD_NS / 2
        pts += [(t, 0.0), (t + EDGE_NS, vdd), (tf, vdd), (tf + EDGE_NS, 0.0)]
    return pts


def _pwl_data(vdd, pattern):
    ev = data_events(pattern)
    pts = [(0.0, ev[0][1] * vdd)]
    level = ev[0][1]
    for t, val in ev[1:]:
        pts += [(t, level * vdd), (t + EDGE_NS, val * vdd)]
        level = val
    return pts


def roles(cell):
    """(pins {pin: I|O|B}, clock, data, output, inverted) of a sequential cell, checked
    against each other: clock and data are the inputs, output the one output."""
    d = desc(cell)
    if d["kind"] != "sequential":
        raise ValueError(f"{cell} is a {d['kind']} cell, not sequential (cell.yaml)")
    pins = pininfo(cell)
    clock, data, output = d["clock"], d["data"], d["output"]
    for p, want in ((clock, "I"), (data, "I"), (output, "O")):
        if pins.get(p) != want:
            raise ValueError(f"{cell}: cell.yaml names {p} but the CDL's *.PININFO has it as "
                             f"{pins.get(p, 'missing')} (want {want})")
    extra = [p for p, k in pins.items() if k != "B" and p not in (clock, data, output)]
    if extra:
        raise ValueError(f"{cell}: pins {extra} are neither the clock, the data nor the output; "
                         "this bench drives no other pin")
    return pins, clock, data, output, bool(d["inverted"])


def spice_run(cell, spice, corner, pins, clock, data, output, pattern, d):
    """Simulate; returns (times ns, output volts, [sampled volts per edge], q before edge 0)."""
    vdd = CORNERS[corner]["vdd"]
    node = register_nodes(subckt_pins(spice, cell), clock, data, output, "vdd_net",
                          open_ok=False, where=f"{spice}: .subckt {cell}")
    missing = [p for p in pins if p not in node]
    if missing:
        raise ValueError(f"{spice}: .subckt {cell} lacks the CDL pins {missing}")
    stop = stop_ns(pattern)
    lines = [f"* seqsim {cell} {corner}", f".include {Path(spice).resolve()}",
             header(corner).rstrip(), OPTIONS,
             f"Vvdd vdd_net 0 {vdd}",
             f"Vclk clk 0 PWL({pwl_text(_pwl_clock(vdd, pattern))})",
             f"Vd d 0 PWL({pwl_text(_pwl_data(vdd, pattern))})",
             f"Xdut {' '.join(node[p] for p in subckt_pins(spice, cell))} {cell}",
             f"Cload q 0 {LOAD_F:g}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             *tran_lines(stop),
             "wrdata wave.txt v(clk) v(d) v(q)",
             ".endc", ".end", ""]
    ngspice("\n".join(lines), d, "seq")
    t, w = read_wrdata(d / "wave.txt", ["clk", "d", "q"])
    t = [x * 1e9 for x in t]
    if not t or t[-1] < stop - 1e-6:
        raise ToolError(f"{d}: the run ended at {t[-1] if t else 0:.3f} ns, before {stop} ns")
    q = w["q"]
    samples = [value_at(t, q, ts) for ts in sample_times(pattern)]
    q0 = value_at(t, q, edges(pattern)[0] - SAMPLE_NS)
    return t, q, samples, q0


def verilog_run(cell, model, clock, data, output, pattern, d):
    """The model on the same events; returns its output at each sample time ('0'|'1'|'x'|'z')."""
    ev = [(t, f"{clock} = 1'b1;") for t in edges(pattern)]
    ev += [(t + PERIOD_NS / 2, f"{clock} = 1'b0;") for t in edges(pattern)]
    ev += [(t, f"{data} = 1'b{v};") for t, v in data_events(pattern)[1:]]
    ev += [(t, f'$display("S {k} %b", {output});') for k, t in enumerate(sample_times(pattern))]
    # at one time: the clock and data first, the sample last (the model has no delays)
    order = {clock: 0, data: 1, "$display": 2}
    ev.sort(key=lambda e: (round(e[0], 6), order[e[1].split(" ")[0].split("(")[0]]))
    tb = ["`timescale 1ns/1ps", "module onslew_seqsim_tb;",
          f"  reg {clock}, {data};", f"  wire {output};",
          f"  {cell} dut (.{clock}({clock}), .{data}({data}), .{output}({output}));",
          "  initial begin",
          f"    {clock} = 1'b0; {data} = 1'b{data_events(pattern)[0][1]};"]
    now = 0.0
    for t, stmt in ev:
        if t > now + 1e-9:
            tb.append(f"    #{t - now:.4f};")
            now = t
        tb.append(f"    {stmt}")
    tb += ["    $finish;", "  end", "endmodule", ""]
    rc, text = icarus(d, tb, model)
    got = {int(m.group(1)): m.group(2).lower() for m in re.finditer(r"^S (\d+) (\S+)$", text, re.M)}
    if rc != 0 or len(got) != len(pattern):
        raise ToolError(f"vvp gave {len(got)} of {len(pattern)} samples (exit {rc}); see {d / 'vvp.log'}")
    return [got[k] for k in range(len(pattern))]


def glitch_check(t, q, vdd, q0_level, expected_levels, pattern=PATTERN):
    """(crossings, expected crossings, [Glitch], margin). expected_levels: the model's output
    after each edge; q0_level: the netlist's output level before the first edge."""
    xs = [tc for tc, _ in crossings(t, q, vdd / 2)]
    ts = edges(pattern) + [stop_ns(pattern) + 1.0]
    exp_total = 0
    glitches = []
    margin = 0.5
    for k in range(len(pattern)):
        before = q0_level if k == 0 else expected_levels[k - 1]
        want = int(before != expected_levels[k])
        exp_total += want
        lo = 0.0 if k == 0 else ts[k]
        mine = [x for x in xs if lo <= x < ts[k + 1]]
        if len(mine) > want:
            glitches.append(Glitch(k, want, mine))
        if not want and k > 0:
            seg = [v for tt, v in zip(t, q) if ts[k] <= tt < ts[k + 1]]
            if seg:
                margin = min(margin, min(abs(v - vdd / 2) for v in seg) / vdd)
    return len(xs), exp_total, glitches, margin


def seqsim(cell, spice, corner, model=None, name=None, pattern=PATTERN):
    """Compare the netlist `spice` (holding `.subckt <cell> <pins>`) with the Verilog model
    (default cells/<cell>/<cell>.v) at `corner`. Returns a SeqResult; check .ok."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}; known: {', '.join(CORNERS)}")
    pins, clock, data, output, inverted = roles(cell)
    if model is None:
        model = folder(cell) / f"{cell}.v"
    model = Path(model)
    if not model.exists():
        raise FileNotFoundError(f"no Verilog model for {cell}: {model}")
    d = run_dir("seq", name or f"{cell}_{corner}")
    res = SeqResult(cell, corner, [clock, data], [output], run_dir=d)
    vdd = CORNERS[corner]["vdd"]
    exp = verilog_run(cell, model, clock, data, output, pattern, d)
    t, q, samples, q0 = spice_run(cell, spice, corner, pins, clock, data, output, pattern, d)
    for k, (val, _) in enumerate(pattern):
        res.vectors.append(Vector(k, {data: val}, {output: exp[k]}, {output: logic_level(samples[k], vdd)},
                                  {output: samples[k]}))
        held = str(1 - val if inverted else val)
        if exp[k] != held:
            res.disagree.append(f"edge #{k}: {data}={val}, the model gives {output}={exp[k]}, "
                                f"cell.yaml (inverted: {inverted}) says {held}")
    levels = [e if e in "01" else None for e in exp]
    q0_level = "1" if q0 > vdd / 2 else "0"
    if None not in levels:
        res.crossings, res.expected_crossings, res.glitches, res.margin = \
            glitch_check(t, q, vdd, q0_level, levels, pattern)
    else:
        res.crossings = len(crossings(t, q, vdd / 2))
        res.expected_crossings = -1      # unknown: the model gave x or z (a failure already)
    return res

"""Functional simulation of an extracted cell against its hand-written Verilog model.

The same fixed list of input vectors goes to
  - ngspice, on the extracted netlist (onslew.tools.extract.extract) at a corner, inputs as PWL sources
    and a capacitive load on every output; each output is sampled just before the end of the
    vector's period and read as a logic level: 0 below LOW*VDD, 1 above HIGH*VDD, X between
    (a value near mid-rail is a failure, never a guess);
  - Icarus Verilog (iverilog/vvp), on cells/<cell>/<cell>.v.
Then the two are compared vector by vector. Pin directions come from the `*.PININFO` line of the
hand CDL (I inputs, O outputs, B supplies named VDD/VSS).

    res = funcsim(cell, spice, "typ_1p20V_25C")
    res.ok, res.failures(), res.summary(), res.raise_if_failed()
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from onslew.library.cells import window_ns
from onslew.library.loader import folder
from onslew.library.netlist import pininfo
from onslew.pdk.spec import CORNERS
from onslew.sim.spice import header, meas, ngspice, TSTEP_MAX
from onslew.tools.icarus import icarus
from onslew.tools.runs import run_dir, ToolError

PERIOD_NS = 2.0      # each vector is held this long (an inverter settles in < 0.1 ns), plus the
                     # cell's own stated delay window (cell.yaml liberty: window_ns; period())
EDGE_NS = 0.05       # input rise/fall time
SAMPLE_NS = 0.05     # outputs sampled this long before the end of the period
LOAD_F = 10e-15      # load on every output
LOW, HIGH = 0.2, 0.8 # logic thresholds as fractions of VDD; between them: X
POWER, GROUND = ("VDD", "VPWR"), ("VSS", "VGND")


class FuncSimFailure(AssertionError):
    pass




def vectors(n):
    """Fixed input sequence for n inputs: every combination counting up, then counting down, then
    a pulse on each input in turn (flip, flip back). Every input toggles both ways."""
    up = [tuple((k >> (n - 1 - i)) & 1 for i in range(n)) for k in range(2 ** n)]
    seq = up + up[-2::-1]
    for i in range(n):
        v = list(seq[-1])
        v[i] ^= 1
        seq.append(tuple(v))
        v = list(v)
        v[i] ^= 1
        seq.append(tuple(v))
    return seq


@dataclass
class Vector:
    index: int
    inputs: dict            # pin -> 0/1
    expected: dict          # pin -> '0'|'1'|'x'|'z' (Verilog model)
    got: dict               # pin -> '0'|'1'|'X' (extracted netlist)
    volts: dict             # pin -> sampled voltage

    @property
    def ok(self):
        return all(self.expected[p] in "01" and self.got[p] == self.expected[p] for p in self.expected)

    def __str__(self):
        i = " ".join(f"{p}={v}" for p, v in self.inputs.items())
        o = " ".join(f"{p}: expected {self.expected[p]} got {self.got[p]} ({self.volts[p]:.3f} V)"
                     for p in self.expected)
        return f"#{self.index} {i} -> {o}"


@dataclass
class FuncResult:
    cell: str
    corner: str
    inputs: list
    outputs: list
    vectors: list = field(default_factory=list)
    run_dir: Path = None

    @property
    def ok(self):
        return all(v.ok for v in self.vectors)

    def failures(self):
        return [v for v in self.vectors if not v.ok]

    def summary(self):
        if not self.outputs:
            return "no signal pins (physical cell)"
        bad = self.failures()
        if not bad:
            return f"{len(self.vectors)} vectors match"
        return f"{len(bad)} of {len(self.vectors)} vectors differ; first: {bad[0]}"

    def raise_if_failed(self):
        if not self.ok:
            raise FuncSimFailure(f"{self.cell} at {self.corner}: {self.summary()} (see {self.run_dir})")
        return self


def logic_level(v, vdd):
    if v <= LOW * vdd:
        return "0"
    if v >= HIGH * vdd:
        return "1"
    return "X"


def period(cell):
    """How long each vector is held for `cell`: PERIOD_NS plus its stated window_ns (a delay
    cell takes nanoseconds to follow its input)."""
    return PERIOD_NS + window_ns(cell)


def _pwl(bits, vdd, per=PERIOD_NS):
    pts = [(0.0, bits[0] * vdd)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = k * per
            pts += [(t, bits[k - 1] * vdd), (t + EDGE_NS, bits[k] * vdd)]
    return " ".join(f"{t:.4f}n {v:.4f}" for t, v in pts)


def spice_levels(cell, spice, corner, pins, ins, outs, seq, d):
    """Simulate the extracted netlist; returns [(levels, volts)] per vector."""
    vdd = CORNERS[corner]["vdd"]
    node = {}
    for p, kind in pins.items():
        if kind == "I":
            node[p] = f"in_{p}"
        elif kind == "O":
            node[p] = f"out_{p}"
        elif p in POWER:
            node[p] = "vdd_net"
        elif p in GROUND:
            node[p] = "0"
        else:
            raise ValueError(f"{cell}: supply pin {p} is neither power {POWER} nor ground {GROUND}")
    per = period(cell)
    lines = [f"* funcsim {cell} {corner}", f".include {Path(spice).resolve()}", header(corner).rstrip(),
             f"Vvdd vdd_net 0 {vdd}"]
    for i, p in enumerate(ins):
        lines.append(f"V{p} {node[p]} 0 PWL({_pwl([v[i] for v in seq], vdd, per)})")
    lines.append(f"Xdut {' '.join(node[p] for p in pins)} {cell}")
    for p in outs:
        lines.append(f"Cload_{p} {node[p]} 0 {LOAD_F:g}")
    stop = len(seq) * per
    # the waveforms too (wave.txt: the inputs, then the outputs), for a picture when it fails
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {TSTEP_MAX} {stop:.4f}n",
              "wrdata wave.txt " + " ".join(f"v({node[p]})" for p in ins + outs)]
    for k in range(len(seq)):
        t = (k + 1) * per - SAMPLE_NS
        for p in outs:
            lines.append(f"meas tran s{k}_{p.lower()} find v({node[p]}) at={t:.4f}n")
    lines += [".endc", ".end", ""]
    text = ngspice("\n".join(lines), d, "func")
    res = []
    for k in range(len(seq)):
        volts = {p: meas(text, f"s{k}_{p.lower()}") for p in outs}
        res.append(({p: logic_level(v, vdd) for p, v in volts.items()}, volts))
    return res


def verilog_levels(cell, model, ins, outs, seq, d):
    """Run the Verilog model on the same vectors with Icarus; returns [{pin: '0'|'1'|'x'|'z'}]."""
    tb = ["`timescale 1ns/1ps", "module onslew_funcsim_tb;"]
    tb += [f"  reg {p};" for p in ins] + [f"  wire {p};" for p in outs]
    conns = ", ".join(f".{p}({p})" for p in ins + outs)
    tb.append(f"  {cell} dut ({conns});")
    tb.append("  initial begin")
    fmt = " ".join("%b" for _ in outs)
    for k, v in enumerate(seq):
        tb += [f"    {p} = 1'b{b};" for p, b in zip(ins, v)]
        tb.append(f"    #{period(cell) - SAMPLE_NS}; $display(\"V {k} {fmt}\", {', '.join(outs)}); #{SAMPLE_NS};")
    tb += ["    $finish;", "  end", "endmodule", ""]
    rc, text = icarus(d, tb, model)
    got = {}
    for m in re.finditer(r"^V (\d+) (.*)$", text, re.M):
        got[int(m.group(1))] = m.group(2).split()
    if rc != 0 or len(got) != len(seq):
        raise ToolError(f"vvp gave {len(got)} of {len(seq)} vectors (exit {rc}); see {d / 'vvp.log'}")
    return [dict(zip(outs, [s.lower() for s in got[k]])) for k in range(len(seq))]


def model_file(cell, model=None):
    """The Verilog model to simulate against: `model`, or cells/<cell>/<cell>.v; a clear error
    when it is missing."""
    if model is None:
        model = folder(cell) / f"{cell}.v"
    model = Path(model)
    if not model.exists():
        raise FileNotFoundError(f"no Verilog model for {cell}: {model}")
    return model


def funcsim(cell, spice, corner, model=None, name=None):
    """Compare the extracted netlist `spice` (holding `.subckt <cell> <CDL pins>`) with the Verilog
    model (default cells/<cell>/<cell>.v) at `corner`. Returns a FuncResult; check .ok."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}; known: {', '.join(CORNERS)}")
    pins = pininfo(cell)
    ins = [p for p, k in pins.items() if k == "I"]
    outs = [p for p, k in pins.items() if k == "O"]
    model = model_file(cell, model)
    d = run_dir("func", name or f"{cell}_{corner}")
    res = FuncResult(cell, corner, ins, outs, run_dir=d)
    if not outs:
        return res
    seq = vectors(len(ins))
    exp = verilog_levels(cell, model, ins, outs, seq, d)
    sim = spice_levels(cell, spice, corner, pins, ins, outs, seq, d)
    for k, v in enumerate(seq):
        res.vectors.append(Vector(k, dict(zip(ins, v)), exp[k], sim[k][0], sim[k][1]))
    return res

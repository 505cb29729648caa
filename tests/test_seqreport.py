"""lib/REPORT.md's registers beside the kit flip-flop (onslew/seqreport.py): the energy per
cycle it derives from our Liberty is checked against a transient of our extracted register
written here (no code shared with seqreport or the characterisers), and the when-expression
reader against hand-made cases.

Energy bench (typ): the register's Magic extraction between taps, clocked at
seqreport.ENERGY_MHZ, clock and data edges of SPEC.yaml's block clock transition built here
from lib/driver_waveform.yaml, SPEC's output load on the output. Per cycle: the energy from
VDD (VDD x its charge) plus what the clock's and the data's drivers take from their own
supply to charge those pins (VDD x the charge into the pin while it rises; a driver gives
none back on the fall). D toggling: D changes in the middle of every low phase; held: the
mean of D held at 0 and at 1. Averaged over CYCLES cycles after WARM cycles. Tolerance:
SPEC.yaml gates.arc_resim_vs_table (rel); a figure outside it is a row of UNMET.md. The
figure off by 2, by 1/2 and 1.01 x the tolerance either way, and the toggling and held figures
swapped, must fail.
"""
import pytest
import yaml

from onslew import ROOT, seqreport
from onslew.cells import compared, desc
from onslew.clkq import OPTIONS, read_wrdata
from onslew.netlist import pins as cdl_pins
from onslew.runs import run_dir
from onslew.spec import gate, spec
from onslew.spice import CORNERS, TSTEP_MAX, header, ngspice

TYP = "typ_1p20V_25C"
WARM, CYCLES = 2, 4
REL = gate("arc_resim_vs_table")["rel"]
SEQ = compared("sequential")


def edge(corner, e, slew, t_mid):
    doc = yaml.safe_load((ROOT / "lib" / "driver_waveform.yaml").read_text())
    vdd = CORNERS[corner]["vdd"]
    return [(t_mid + u * slew, (x if e == "rise" else 1 - x) * vdd) for u, x in doc["corners"][corner][e]]


def source(corner, v0, edges):
    pts = [(0.0, v0 * CORNERS[corner]["vdd"])]
    for e, slew, t in edges:
        pts += edge(corner, e, slew, t)
    return "PWL(" + " ".join(f"{t:.6f}n {v:.6g}" for t, v in pts) + ")"


def trapz(t, y, a, b):
    s = 0.0
    for k in range(1, len(t)):
        t0, t1 = max(t[k - 1], a), min(t[k], b)
        if t1 > t0:
            f = lambda x: y[k - 1] + (y[k] - y[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])  # noqa: E731
            s += (f(t0) + f(t1)) / 2 * (t1 - t0)
    return s


def energy_per_cycle(cell, netlist, d_mode):
    """fJ per cycle; d_mode 'toggle', 0 or 1."""
    d = desc(cell)
    vdd = CORNERS[TYP]["vdd"]
    sdc = spec()["block_sdc"]
    slew, load = float(sdc["clock_transition_ns"]), float(sdc["output_load_ff"])
    period = 1000.0 / seqreport.ENERGY_MHZ
    n = WARM + CYCLES
    clk, dat = [], []
    level = 0 if d_mode == "toggle" else d_mode
    for k in range(n + 1):
        t = 1.0 + k * period
        clk += [("rise", slew, t), ("fall", slew, t + period / 2)]
        if d_mode == "toggle":
            dat.append(("rise" if level == 0 else "fall", slew, t + period * 0.75))
            level = 1 - level
    node = {d["clock"]: "clk", d["data"]: "d", d["output"]: "q", "VDD": "vdd", "VSS": "0"}
    lines = ["* energy per cycle, written in tests/test_seqreport.py", header(TYP).rstrip(), OPTIONS,
             f".include {netlist}", f"Vvdd vdd 0 {vdd}",
             f"Vclk clk 0 {source(TYP, 0, clk)}",
             f"Vd d 0 {source(TYP, 0 if d_mode == 'toggle' else d_mode, dat)}",
             f"Xdut {' '.join(node[p] for p in cdl_pins(cell))} {cell}", f"Cl q 0 {load}f",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 1p {1.0 + (n + 1) * period:.4f}n 0 {TSTEP_MAX}",
             "wrdata w.txt i(vvdd) i(vclk) i(vd) v(clk) v(d)", ".endc", ".end", ""]
    rd = run_dir("test_seqreport", f"{cell}_{d_mode}")
    ngspice("\n".join(lines), rd, "energy")
    t, w = read_wrdata(rd / "w.txt", ["ivdd", "iclk", "id", "vclk", "vd"])
    t = [x * 1e9 for x in t]
    a, b = 1.0 + WARM * period - period / 4, 1.0 + n * period - period / 4
    e = -vdd * trapz(t, w["ivdd"], a, b)                  # C x V, t in ns -> nJ... scaled below
    for cur, v in (("iclk", "vclk"), ("id", "vd")):
        rising = [(-c if dv > 0 else 0.0) for c, dv in
                  zip(w[cur], [0.0] + [w[v][k] - w[v][k - 1] for k in range(1, len(t))])]
        e += vdd * trapz(t, [max(x, 0.0) for x in rising], a, b)
    return e * 1e-9 / CYCLES * 1e15                       # A x ns x V -> fJ per cycle


def problems(lib_val, sim):
    return [] if abs(lib_val - sim) <= REL * abs(sim) else [(lib_val, sim)]


FIGURE = "{cell} energy per cycle from the Liberty ({mode}) against a transient"


def test_energy_per_cycle_against_a_transient(spice):
    """Every sequential cell with a compare_with. Within tolerance, or listed in UNMET.md with
    the measured deviation (report.unmet_row_problems: a missing row, a stale value and a row
    for a figure that is met all fail); the damaged copies fail either way."""
    from onslew.report import unmet_row_problems
    assert SEQ, "no sequential cell has a compare_with"
    data, _, _ = seqreport.compare()
    verdicts = []
    for cell in SEQ:
        ours = data[cell][TYP][0]
        nl = str(spice[cell])
        sim = {"D toggling": energy_per_cycle(cell, nl, "toggle"),
               "D held": (energy_per_cycle(cell, nl, 0) + energy_per_cycle(cell, nl, 1)) / 2}
        lib = {"D toggling": 1000 * ours["energy_toggle"], "D held": 1000 * ours["energy_held"]}
        print(f"{cell} {TYP}: Liberty-derived {lib} fJ, transient {sim} fJ")
        for mode, v in sim.items():
            dev = lib[mode] / v - 1
            verdicts.append((FIGURE.format(cell=cell, mode=mode), f"{100 * abs(dev):.1f} %",
                             not problems(lib[mode], v)))
            for bad in (2 * lib[mode], lib[mode] / 2, v * (1 + 1.01 * REL), v * (1 - 1.01 * REL)):
                assert problems(bad, v), (cell, mode, bad, v)
        assert problems(lib["D held"], sim["D toggling"])        # the two figures swapped
        assert problems(lib["D toggling"], sim["D held"])
    text = (ROOT / "UNMET.md").read_text()
    assert unmet_row_problems(text, verdicts) == []
    for fig, val, met in verdicts:
        if met:
            assert unmet_row_problems(text + f"| {fig} | planted | {val} | x | x |\n", verdicts)
        else:
            row = next(l for l in text.splitlines() if l.startswith("|") and fig in l)
            assert unmet_row_problems(text.replace(row + "\n", ""), verdicts)
            assert unmet_row_problems(text.replace(row, row.replace(val, "0.0 x")), verdicts)


def test_when_reader():
    st = {"CLK": 1, "D": 0, "Q": 1, "Q_N": 0, "RESET_B": 1}
    assert seqreport.when_true("CLK&!D", st) and seqreport.when_true("(D * RESET_B) + Q", st)
    assert not seqreport.when_true("!CLK | D", st) and not seqreport.when_true("D*Q", st)
    with pytest.raises(ValueError, match="not a pin"):
        seqreport.when_true("X&CLK", st)

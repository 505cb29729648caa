"""The independent arc bench of the tests (test_views_liberty.py, test_delaycells.py,
test_cells.py's `delay` damage step): a combinational cell's netlist driven by a rising and a
falling input edge built here from lib/driver_waveform.yaml, netlist-level .meas, nothing shared
with onslew.char.comb's bench. Tolerance: SPEC.yaml gates.arc_resim_vs_table."""
from onslew import ROOT
from onslew.pdk import liberty as L
from onslew.library.functions import logic
from onslew.tools.runs import run_dir
from onslew.pdk.spec import gate
from onslew.sim.spice import TSTEP_MAX, header, meas, ngspice
from onslew.pdk.spec import CORNERS

LOGIC = logic()
OFF_GRID = (0.25, 0.05)      # ns, pF: inside the cell (0.174..0.3294) x (0.039..0.0648)
TOL_REL, TOL_ABS = gate("arc_resim_vs_table")["rel"], gate("arc_resim_vs_table")["abs_ns"]


def driver_edge(corner, edge, slew, t_mid, vdd):
    """PWL points of one input edge, built here from lib/driver_waveform.yaml (the waveform
    the library states as its input convention): u in units of the 20-80 % time, x the
    fraction of the swing of a rising edge."""
    import yaml
    doc = yaml.safe_load((ROOT / "lib" / "driver_waveform.yaml").read_text())
    pts = doc["corners"][corner][edge]
    return [(t_mid + u * slew, (x if edge == "rise" else 1 - x) * vdd) for u, x in pts]


def bench(cell, netlist, corner, slew, load, lib, tag=None):
    """Independent bench: the input built here from the driver waveform file, one rising and
    one falling edge, netlist-level .meas (no control-block integrals). Returns {table: ns}.
    Each edge's window is 2 ns + 40 ns/pF x load + 4 x the transition, plus three times the
    largest delay the library states for the cell (a delay cell takes nanoseconds)."""
    from onslew.pdk import liberty as L
    info = LOGIC[cell]
    vdd = CORNERS[corner]["vdd"]
    h = {k: float(lib.attr(k)) for k, _ in lib.attrs if "threshold" in k or "derate" in k}
    assert h["slew_derate_from_library"] == 1.0, "this bench assumes the kit's derate of 1"
    t = lib.one("cell", cell).one("pin", info["output"]).one("timing")
    stated = max(max(max(r) for r in L.table(t.one(n))[2]) for n in ("cell_rise", "cell_fall"))
    width = 2.0 + 40 * load + 4 * slew + 3 * stated
    rise = driver_edge(corner, "rise", slew, 0.5 + 4 * slew, vdd)
    fall = driver_edge(corner, "fall", slew, rise[-1][0] + width, vdd)
    stop = fall[-1][0] + width
    src = " ".join(f"{t:.6f}n {v:.6g}" for t, v in [(0, 0)] + rise + fall)
    v = lambda k: vdd * h[k] / 100  # noqa: E731
    inv = info["sense"] == "negative_unate"
    pins = {info["inputs"][0]: "in", info["output"]: "out", "VDD": "vdd", "VSS": "0"}
    from onslew.library.netlist import pins as cdl_pins
    lines = [f"* independent bench {cell} {corner}", header(corner), ".option chgtol=1e-16",
             f".include {netlist}", f"Vdd vdd 0 {vdd}",
             f"Vin in 0 PWL({src})",
             f"Xc {' '.join(pins[p] for p in cdl_pins(cell))} {cell}",
             f"Cload out 0 {load}p"]
    for in_edge in ("rise", "fall"):
        oe = ("fall" if in_edge == "rise" else "rise") if inv else in_edge
        lines.append(f".meas tran cell_{oe} trig v(in) val={v(f'input_threshold_pct_{in_edge}')} "
                     f"{in_edge}=1 targ v(out) val={v(f'output_threshold_pct_{oe}')} {oe}=1")
        lo, hi = v(f"slew_lower_threshold_pct_{oe}"), v(f"slew_upper_threshold_pct_{oe}")
        a, b = (lo, hi) if oe == "rise" else (hi, lo)
        lines.append(f".meas tran {oe}_transition trig v(out) val={a} {oe}=1 "
                     f"targ v(out) val={b} {oe}=1")
    lines += [".control", f"tran 1p {stop:.4f}n 0 {TSTEP_MAX}", ".endc", ".end", ""]
    d = run_dir("test_views_liberty", f"bench_{cell}_{corner}" + (f"_{tag}" if tag else ""))
    log = ngspice("\n".join(lines), d, "bench")
    return {"cell_rise": meas(log, "cell_rise") * 1e9, "cell_fall": meas(log, "cell_fall") * 1e9,
            "rise_transition": meas(log, "rise_transition") * 1e9,
            "fall_transition": meas(log, "fall_transition") * 1e9}




# ---------------------------------------------------------------- the delay cells' acceptance
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PARTNER = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
           "rise_transition": "fall_transition", "fall_transition": "rise_transition"}


def points(lib):
    """{name: (transition ns, load pF)}: the table's first corner, its centre, OFF_GRID."""
    i1 = L.numbers(lib.one("lu_table_template", "delay_7x7").cplx("index_1")[0])
    i2 = L.numbers(lib.one("lu_table_template", "delay_7x7").cplx("index_2")[0])
    return {"corner": (i1[0], i2[0]), "centre": (i1[len(i1) // 2], i2[len(i2) // 2]),
            "off-grid": OFF_GRID}


def table_values(lib, cell, pts):
    """{(point, table): the committed table interpolated there}."""
    t = lib.one("cell", cell).one("pin", LOGIC[cell]["output"]).one("timing")
    out = {}
    for name in TABLES:
        i1, i2, rows = L.table(t.one(name))
        for p, (x, y) in pts.items():
            out[(p, name)] = L.interp(i1, i2, rows, x, y)
    return out


def tol(ours):
    return max(TOL_REL * abs(ours), TOL_ABS)


def problems(vals, ours):
    return [f"{p} {n}: table {vals[(p, n)]:.6g} ns, simulated {ours[(p, n)]:.6g} ns"
            for (p, n) in ours if abs(vals[(p, n)] - ours[(p, n)]) > tol(ours[(p, n)])]



"""Characterisation of the cells with ngspice on their Magic R+C extracted netlists (the
Liberty text: onslew.views.libwriter).

Conventions, all read from the kit's Liberty file of the same corner (never typed here):
  - time ns, capacitance pF, leakage pW, energy pJ (capacitive_load_unit x voltage_unit^2);
  - delay from the input crossing input_threshold_pct_* (50 %) to the output crossing
    output_threshold_pct_* (50 %);
  - transition between slew_lower_threshold_pct_* and slew_upper_threshold_pct_* (20-80 %),
    divided by slew_derate_from_library (the kit's is 1: the table holds the 20-80 % time);
  - the 7x7 table indices: index_1 (input transition) and index_2 (output load) of the kit's
    sg13g2_inv_1 cell_rise table.
Limits (default_max_transition, max/min_capacitance) come from SPEC.yaml `liberty:`.

Input waveform: onslew.sim.driver's driver waveform (lib/driver_waveform.yaml), time-scaled so that
its lower-to-upper threshold time is the table transition times the derate; the same for every
point, every corner (its own shape per corner and edge) and every register bench.

Bench (one deck and one run folder per (corner, cell, slew, load) point): the cell's
extracted netlist ('<cell>_taps': tap | cell | tap, the taps' bulk ties included) with VSS on
ground (a 0 V source on VSS made ngspice stop with 'Timestep too small' at an input
corner), VDD from an ideal source, the input from the waveform source and a capacitor load on
the output. The input rises (output edge 1), and after a settling window falls (output edge 2). Each window lasts
SETTLE_NS + SETTLE_NS_PER_PF x load / output_drive(cell) after its input edge (output_drive:
how much stronger the output stage is than the smallest inverter's, from the hand CDLs).
Measured per point: cell_rise/cell_fall, rise/fall_transition, internal energy of each output
edge and the input pin's charge on each input edge. A point whose output has not settled to
within 0.5 % of the rail at the end of its window is an error.

  - Input capacitance: the charge drawn from the input source from the start of its edge to
    the edge's delay-threshold (50 %) crossing, divided by the voltage the input has moved by
    then (50 % of VDD): the charge a driver must deliver by its own delay point. On the kit's
    inverter schematic this method reads the kit's figures within 5 % (a full-ramp window read
    them 15-30 % high). rise_capacitance / fall_capacitance are the mean over the 49 points,
    *_capacitance_range (min, max); capacitance is the mean of rise and fall.
  - Internal energy of an output edge (split evenly between the rails): VDD x the mean of the
    charge entering through VDD and leaving through VSS over that edge's window, minus
    C_load x VDD^2 / 2 (the switching energy the STA tool adds itself), minus the leakage over
    the window. VSS is the ground node: its charge follows from charge conservation (VDD charge
    + input charge - charge kept by the load capacitor). Rise + fall over a cycle then equals the
    supply's energy minus C_load x VDD^2.
  - Leakage: power delivered by the sources in DC with the input low and with it high
    (`when` "!A" / "A"); cell_leakage_power is their mean.
Combinational and sequential cells (onslew.char.seq: registers) are characterised; tie cells get
their outputs' constant functions and the leakage of the unloaded operating point
(onslew.sim.tie.operating_point), no arcs; physical cells (no signal pins) get area, pg_pins and
leakage 0 (they hold no devices in their CDL).
Every row of a table (one input transition, every load), every register item (a bisection
family, a point) is one work item of one process pool (run_items, nproc processes, progress on
stderr); the registers' long bisections are queued first. Every deck is one `ngspice -b` run.

Characterise and write the Liberty files: python3 -m onslew.views.libwriter.
"""
import functools

from onslew.char import seq, seqbench
from onslew.char.pool import run_items
from onslew.library.build import build
from onslew.library.cells import chain_cell, kind as kind_of, tap, window_ns
from onslew.library.functions import characterised, logic
from onslew.library.netlist import cdl_path, devices, pins
from onslew.pdk.conventions import conventions
from onslew.pdk.spec import CORNERS
from onslew.sim.driver import extent, pwl
from onslew.sim.spice import header, meas, ngspice, OPTIONS, TSTEP_MAX
from onslew.sim.tie import operating_point
from onslew.sim.waves import pwl_text
from onslew.tools.extract import between_taps_extracted
from onslew.tools.runs import run_dir

T_START = 0.1          # ns before the first edge
SETTLE_NS = 1.0        # settling window after a ramp: SETTLE_NS + SETTLE_NS_PER_PF x load
SETTLE_NS_PER_PF = 40.0   # ... / the cell's output drive (output_drive: 1 for the inverter)
SETTLED = 0.005        # output within 0.5 % of the rail at the end of a window


# ---------------------------------------------------------------- benches
def _inst(cell, net, dut=None):
    """The DUT instance line, by pin name. dut (optional) overrides the subcircuit name
    ('subckt') and its pin order ('pins'); default: the cell's name and the pins of its CDL."""
    dut = dut or {}
    order = dut.get("pins") or pins(cell)
    return f"XDUT {' '.join(net[p] for p in order)} {dut.get('subckt', cell)}"


def _info(cell, dut=None):
    """Inputs, output and sense of the DUT: dut['info'] if given, else logic()[cell]."""
    return (dut or {}).get("info") or logic()[cell]


@functools.lru_cache(maxsize=None)
def output_drive(cell):
    """How much stronger the cell's output stage is than the library's smallest inverter
    (onslew.library.cells.chain_cell), from the hand CDLs: the smaller of the NMOS and the PMOS ratio of
    the summed widths of the devices on the output net. The settling windows shrink by it (the
    output's time constant does); a window too short for a point is still an error
    (run_point), never a figure."""

    def widths(c):
        out = logic()[c]["output"]
        w = {True: 0.0, False: 0.0}
        for d in devices(cdl_path(c), c).values():
            if out in (d.d, d.s):
                w[d.nmos] += d.w
        return w
    ref, own = widths(chain_cell()), widths(cell)
    if not all(ref.values()) or not all(own.values()):
        return 1.0
    return max(1.0, min(own[k] / ref[k] for k in (True, False)))


def input_edges(corner, slew, load, drive=1.0, extra=0.0):
    """Times (ns) of the two input edges of a point: {edge: (start, mid, end)} and the end of
    the run. The input rises first, then falls; each edge is onslew.sim.driver's waveform crossing
    the delay threshold at `mid`; each window (edge start to the next edge's start, or to the
    end) gives the output SETTLE_NS + SETTLE_NS_PER_PF x load / drive after the edge has
    ended (drive: output_drive of the cell; 1 for another subcircuit), plus extra (ns: a
    delay cell's own delay, its cell.yaml `liberty: window_ns`)."""
    settle = SETTLE_NS + SETTLE_NS_PER_PF * load / drive + extra
    out, t = {}, T_START
    for edge in ("rise", "fall"):
        before, after = extent(corner, edge, slew)
        out[edge] = (t, t + before, t + before + after)
        t = out[edge][2] + settle
    return out, t


def point_deck(cell, netlist, corner, slew, load, conv, dut=None):
    """Deck for one table point; returns (text, meta). dut: see _inst / _info (another
    subcircuit, e.g. a kit cell, on the same bench)."""
    info = _info(cell, dut)
    vdd = CORNERS[corner]["vdd"]
    inp, out = info["inputs"][0], info["output"]
    other = set(dut or {}) - {"tag"}       # another subcircuit, not the cell (a tag alone names runs)
    edges, t3 = input_edges(corner, slew, load, 1.0 if other else output_drive(cell),
                            0.0 if other else window_ns(cell))
    pts = [(0.0, 0.0)] + pwl(corner, "rise", slew, edges["rise"][1]) \
        + pwl(corner, "fall", slew, edges["fall"][1])
    src = pwl_text(pts)
    net = {inp: "a", out: "y", "VDD": "vdd", "VSS": "0"}
    inv = info["sense"] == "negative_unate"
    # output edge caused by the input rise / fall
    o1, o2 = ("fall", "rise") if inv else ("rise", "fall")
    v = lambda pct: f"{vdd * pct / 100.0:.6g}"  # noqa: E731
    lines = [f"* {cell} {corner} slew={slew} ns load={load} pF",
             header(corner).rstrip(), OPTIONS,
             f".include {netlist}",
             f"VDD vdd 0 {vdd}",
             f"VA a 0 PWL({src})",
             _inst(cell, net, dut),
             f"CL y 0 {load}p",
             ".control",
             f"tran 1p {t3:.6f}n 0 {TSTEP_MAX}"]
    m = []
    windows = (("rise", o1, edges["rise"][0], edges["fall"][0]),
               ("fall", o2, edges["fall"][0], t3))
    for k, (ie, oe, ta, tb) in enumerate(windows, 1):
        it = v(conv[f"input_threshold_pct_{ie}"])
        ot = v(conv[f"output_threshold_pct_{oe}"])
        lo = v(conv[f"slew_lower_threshold_pct_{oe}"])
        hi = v(conv[f"slew_upper_threshold_pct_{oe}"])
        a, b = (lo, hi) if oe == "rise" else (hi, lo)
        m += [f"meas tran delay{k} trig v(a) val={it} {ie}=1 targ v(y) val={ot} {oe}=1",
              f"meas tran slew{k} trig v(y) val={a} {oe}=1 targ v(y) val={b} {oe}=1",
              f"meas tran qin{k} integ i(va) from={ta:.6f}n to={tb:.6f}n",
              f"meas tran qmid{k} integ i(va) from={ta:.6f}n to={edges[ie][1]:.6f}n",
              f"meas tran vy0{k} find v(y) at={ta:.6f}n",
              f"meas tran qvdd{k} integ i(vdd) from={ta:.6f}n to={tb:.6f}n",
              f"meas tran vend{k} find v(y) at={tb - 0.001:.6f}n"]
    lines += m + [".endc", ".end", ""]
    meta = {"o1": o1, "o2": o2, "w1": (edges["fall"][0] - edges["rise"][0]) * 1e-9,
            "w2": (t3 - edges["fall"][0]) * 1e-9, "vdd": vdd, "load": load,
            "mid_v": {e: vdd * conv[f"input_threshold_pct_{e}"] / 100.0 for e in ("rise", "fall")}}
    return "\n".join(lines), meta


def leak_deck(cell, netlist, corner, dut=None):
    info = _info(cell, dut)
    vdd = CORNERS[corner]["vdd"]
    net = {info["inputs"][0]: "a", info["output"]: "y", "VDD": "vdd", "VSS": "0"}
    return "\n".join([
        f"* {cell} {corner} leakage", header(corner).rstrip(), f".include {netlist}",
        f"VDD vdd 0 {vdd}", "VA a 0 0", _inst(cell, net, dut),
        ".control", "op",
        f"let plo = -(i(vdd)*{vdd})",
        "print plo",
        f"alter va dc={vdd}", "op",
        f"let phi = -(i(vdd)*{vdd} + i(va)*{vdd})",
        "print phi", ".endc", ".end", ""])


def run_point(job):
    """job: (cell, netlist, corner, i, j, slew, load, conv[, dut]); dut may also hold 'tag',
    the run folder's name prefix (default the cell)."""
    cell, netlist, corner, i, j, slew, load, conv = job[:8]
    dut = job[8] if len(job) > 8 else None
    tag = (dut or {}).get("tag", cell)
    d = run_dir("char", f"{tag}_{corner}_s{i}_l{j}")
    text, meta = point_deck(cell, netlist, corner, slew, load, conv, dut)
    log = ngspice(text, d, "point")
    vdd = meta["vdd"]
    r = {}
    for k in (1, 2):
        oe = meta[f"o{k}"]
        vend = meas(log, f"vend{k}")
        target = vdd if oe == "rise" else 0.0
        if abs(vend - target) > SETTLED * vdd:
            raise RuntimeError(f"{d}: output not settled ({vend} V, want {target}) at the end "
                               f"of window {k}; raise SETTLE_NS_PER_PF")
        cell_tab = "cell_rise" if oe == "rise" else "cell_fall"
        r[cell_tab] = meas(log, f"delay{k}") * 1e9
        r[f"{oe}_transition"] = meas(log, f"slew{k}") * 1e9 / conv["slew_derate_from_library"]
        # charges into the cell over the window (ngspice: a source's current flows + to -
        # through the source, so the charge it delivers is -integ i)
        q_vdd = -meas(log, f"qvdd{k}")
        q_in = -meas(log, f"qin{k}")
        # VSS is the ground node: the charge leaving through VSS is what entered from VDD and
        # the input minus what the load capacitor kept (its voltage change times its value)
        dv_load = vend - meas(log, f"vy0{k}")
        q_vss = q_vdd + q_in - meta["load"] * 1e-12 * dv_load
        r[f"q_rails_{oe}"] = (q_vdd + q_vss) / 2                     # C
        r[f"w_{oe}"] = meta[f"w{k}"]
        # input rises in window 1, falls in window 2: the charge the input draws from the
        # start of its edge to its delay-threshold crossing, over the voltage it has moved by then
        ie = "rise" if k == 1 else "fall"
        moved = meta["mid_v"][ie] if ie == "rise" else vdd - meta["mid_v"][ie]
        r[f"cap_{ie}"] = abs(meas(log, f"qmid{k}")) / moved * 1e12  # pF
    return (i, j), r


def run_row(job):
    """job: (cell, netlist, corner, i, slew, conv): every point of the row of input transition
    index_1[i] (one per load of index_2), in the order of the loads; [((i, j), result)]. In
    one work item."""
    cell, netlist, corner, i, slew, conv = job
    return [run_point((cell, netlist, corner, i, j, slew, ld, conv))
            for j, ld in enumerate(conv["index_2"])]


def run_leak(job):
    cell, netlist, corner = job[:3]
    dut = job[3] if len(job) > 3 else None
    tag = (dut or {}).get("tag", cell)
    d = run_dir("char", f"{tag}_{corner}_leak")
    log = ngspice(leak_deck(cell, netlist, corner, dut), d, "leak")
    return {"!A": meas(log, "plo") * 1e12, "A": meas(log, "phi") * 1e12}   # pW


def run_tie_leak(job):
    """Supply power (pW) of a tie cell's unloaded operating point."""
    cell, netlist, corner = job
    _, p = operating_point(cell, netlist, corner, {}, run_dir("char", f"{cell}_{corner}_tieleak"))
    return p * 1e12


def extract_cells(cells):
    """Magic R+C netlist of each cell with devices and signal pins between taps. Returns
    ({cell: spice path}, built)."""
    built = build([tap()] + [c for c in cells if c != tap()])
    out = {}
    for cell in cells:
        if kind_of(cell) not in ("combinational", "sequential", "tie"):
            continue
        out[cell] = between_taps_extracted(cell, f"char_{cell}", built)[0]
    return out, built


def characterise(corners=tuple(CORNERS), cells=None, jobs=None):
    """Run every bench on the cells (default: characterised()). Returns ({corner: {cell:
    data}}, convs, {(corner, cell): simulations}) (data as the writer wants it)."""
    cells = tuple(characterised() if cells is None else cells)
    netlists, built = extract_cells(cells)
    convs = {c: conventions(c) for c in corners}
    items, duts = [], {}
    # sequential items first: seq.jobs() lists its longest first, and the long bisections
    # then run while the short combinational points fill the other processes
    order = sorted(netlists, key=lambda c: (kind_of(c) != "sequential", c))
    for corner in corners:
        conv = convs[corner]
        for cell in order:
            nl = netlists[cell]
            if kind_of(cell) == "combinational":
                items.append(((corner, cell, "leak"), run_leak, ((cell, str(nl), corner),)))
                for i, s_ in enumerate(conv["index_1"]):
                    items.append(((corner, cell, "row", i), run_row,
                                  ((cell, str(nl), corner, i, s_, conv),)))
            elif kind_of(cell) == "tie":
                items.append(((corner, cell, "tieleak"), run_tie_leak, ((cell, str(nl), corner),)))
            else:
                duts[cell] = duts.get(cell) or seqbench.dut_of(cell, nl)
                for k, (fn, args) in enumerate(seq.jobs(duts[cell], corner, conv,
                                                            f"{cell}_{corner}")):
                    items.append(((corner, cell, "seq", k), fn, args))
    # every sequential item before any combinational one, and the k-th item of each
    # (corner, cell)'s list together: the long bisections of all corners start first
    items.sort(key=lambda it: (it[0][2] != "seq", it[0][3] if it[0][2] == "seq" else 0))
    got, sims = run_items(items, jobs)
    res = {c: {} for c in corners}
    count = {}
    for key, n in sims.items():
        count[key[:2]] = count.get(key[:2], 0) + n
    for corner in corners:
        for cell in cells:
            res[corner][cell] = {"width": built[cell][0].w}
        for cell in netlists:
            d = res[corner][cell]
            if kind_of(cell) == "combinational":
                d["leakage"] = got[(corner, cell, "leak")]
                d["points"] = {ij: r for k in got if k[:3] == (corner, cell, "row")
                               for ij, r in got[k]}
                _reduce(d, convs[corner], CORNERS[corner]["vdd"])
            elif kind_of(cell) == "tie":
                d["leakage"] = got[(corner, cell, "tieleak")]
            else:
                n = sum(1 for k in got if k[:3] == (corner, cell, "seq"))
                d.update(seq.reduce(duts[cell], corner, convs[corner],
                                        [got[(corner, cell, "seq", k)] for k in range(n)]))
    return res, convs, count


def _reduce(d, conv, vdd):
    """Points -> 7x7 tables, capacitances, internal energies."""
    pts = d.pop("points")
    n1, n2 = len(conv["index_1"]), len(conv["index_2"])
    plo, phi = d["leakage"]["!A"], d["leakage"]["A"]
    p_leak = (plo + phi) / 2 * 1e-12        # W, for the internal energy correction
    tabs = {}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        tabs[name] = [[pts[i, j][name] for j in range(n2)] for i in range(n1)]
    for oe in ("rise", "fall"):
        rows = []
        for i in range(n1):
            row = []
            for j in range(n2):
                p = pts[i, j]
                load_e = conv["index_2"][j] * 1e-12 * vdd * vdd / 2
                e = p[f"q_rails_{oe}"] * vdd - load_e - p_leak * p[f"w_{oe}"]
                row.append(e * 1e12)    # pJ
            rows.append(row)
        tabs[f"{oe}_power"] = rows
    d["tables"] = tabs
    for e in ("rise", "fall"):
        cs = [pts[k][f"cap_{e}"] for k in sorted(pts)]
        d[f"{e}_capacitance"] = sum(cs) / len(cs)
        d[f"{e}_capacitance_range"] = (min(cs), max(cs))
    d["capacitance"] = (d["rise_capacitance"] + d["fall_capacitance"]) / 2



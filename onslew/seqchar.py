"""Characterisation of the sequential cells (positive-edge registers) and their Liberty cell
groups: clk->output 7x7, setup and hold 4x4, min_pulse_width, pin capacitances, leakage per
state, the passive clock energy and the largest clock transition at which the register works.

The same benches run on any register netlist (a DUT): our cells' Magic R+C extractions
(`dut_of(cell, netlist)`) and the kit's flip-flop extracted alone (a DUT built by hand with its
pins, `ties` {RESET_B: VDD}, output Q, inverted False), for calibration.

    jobs(dut, corner, conv, tag)        -> [(function, args)]: picklable work items, run each
                                           as function(*args); a process pool may run every
                                           item of every cell and corner at once
    reduce(dut, corner, conv, results)  -> the cell's data dict for that corner (results: the
                                           items' return values, in any order; an item
                                           returns one result or a list: flat())
    liberty_cell(cell, data, conv)      -> Liberty lines of `cell (<cell>) {...}` (data also
                                           needs data['width'], um, as charlib's)
    templates(conv)                     -> the library-level template lines they use
    notes()                             -> comment lines stating the definitions (header)

Items per DUT and corner (75), longest first: maxtran (one bisection, ~10 runs);
constraints j v (8: CLK transition j, tested capture taking v: one verification run, then
the setup and the hold bisection at each D transition, ~100 runs, or 1 if the register
fails at that clock transition); mpw k high|low (8: a verification run, then one
bisection, ~13 runs); passive k (7 runs), clkq i j (49 runs), leak v (2: a transient and a
DC run each). A run whose first capture fails stops there (clk->out, min_pulse_width:
simulate(check=...)).

Conventions (thresholds, derate, units, the 7x7 indices) come from the kit's Liberty of the
corner (onslew.charlib.conventions); the constraint indices from its template CONSTRAINT_4x4
(onslew.charlib.kit_lib). Every CLK and D edge is the driver waveform of onslew.wave
(pwl / extent), never a linear ramp. Edges of one signal that overlap (a pulse narrower than
its two edges) are added: the signal is the initial level plus the sum of its edges'
changes, clipped to the rails. A pulse's width is the time between its two edges' 50 %
points.

Definitions (tn = 50 % crossing; 'late' = LATE, 10 %):
  - clk->out: CLK tn to output tn (output_threshold_pct_*), transition 20-80 % / derate. One
    run per (CLK transition index_1[i], load index_2[j]): an init edge (index_1[0]) stores 0,
    D rises (index_1[0], ending D_SETUP before the clock edge starts) before the first
    capture edge (the output takes 1), the clock falls (index_1[0]), D falls as long before
    the second capture edge (the output takes 0).
  - internal energy of an output edge: charlib's convention over the window from the start
    of the capture edge to the start of the next clock edge: VDD x the mean of the charge
    from VDD and the charge into VSS (ground: VDD + CLK + D charge minus what the load kept),
    minus C_load x VDD x |dV_out| / 2 (= C_load VDD^2 / 2 once the output is at its rail;
    the window must end with the output within SETTLED_E of its rail, or the run is an
    error), minus C_load x VDD x r (r: how far the output still moved the previous edge's way
    in the window, before turning: that load charge is the previous edge's), minus the cell
    leakage (mean of the states) x the window, in pJ. Both load terms make the figure that
    of the edge alone, whatever the window misses of its tail or holds of the last one's.
    Windows end where the clock edge has made END_FRAC of its swing (a_end), and at least
    T_OUT + T_OUT_PER_PF x load after the capture's tn.
  - reference clk->out (setup, hold, min_pulse_width): the same CLK transition, load
    index_2[REF_LOAD_INDEX], D settled long before and not changing until the output has
    settled: the run at the high end of the bracket.
  - a capture passes when the output crosses 50 % exactly once in its window, in the
    expected direction, at most (1 + LATE) x the reference after the CLK tn, and ends within
    JUDGE_SETTLED of its rail; any other crossing in the window (a glitch) fails it.
  - setup (D edge before the CLK edge by o = CLK tn - D tn): the smallest o at which the
    capture of the new value passes. hold (D edge after it by h = D tn - CLK tn): the
    smallest h at which the capture of the old value passes, no extra crossing until D has
    made 95 % of its swing (+ T_AFTER) or the register has settled from its clock edge (the
    clock at 95 % + T_OUT + T_OUT_PER_PF x load), whichever is first. rise_constraint: D
    rising; fall_constraint: D falling. Offsets and widths are reported between the
    waveforms' actual 50 % crossings (mid_shift: the thinned driver waveform crosses 50 %
    up to ~0.1 % of its transition off its nominal tn).
  - setup and hold runs are short: one verification run per CLK transition and tested
    value v (init edge index_1[0] stores v, a capture at that CLK transition takes 1 - v:
    the register is seen to take both values there, or its points are not characterised)
    records every node with the clock low; every run of the bisections then starts in DC
    from that state (`.nodeset`, which picks the stored value; D at its starting level)
    with one capture edge. A DC start settles nodes that a clocked register holds at
    transient values: the reference clk->out of these runs differed from the clk->out
    table (same CLK transition and load) by -0.4 to +1.2 % (typ, the first transitions).
  - min_pulse_width high (rise_constraint) / low (fall_constraint): the smallest width at
    which a pulse of the clock captures both values (a 1, then a 0) and both pass.
  - bisection: bracket [lo, hi], lo must fail and hi pass (hi is the reference run), then
    STEPS halvings; the answer is the final hi (a passing value), within (hi - lo) / 2^STEPS
    of the limit (~0.5 ps at the fastest transitions, ~10-17 ps at 2.5 ns). Brackets (ns;
    b/a = the waveform's extent before/after its tn):
      setup  lo = -(b_D + a_CLK + LO_GAP)  D starts LO_GAP after the clock edge has ended
             hi = a_D + b_CLK + D_SETUP    D has ended D_SETUP before the clock edge starts
      hold   lo = -(a_D + b_CLK + D_SETUP) D has reached the new value D_SETUP before it
             hi = a_CLK + t_out + b_D      D starts t_out after the clock edge has ended
      mpw    lo = 0                        no pulse
             hi = a99 + b + t_out (high) / a99 + b + LOW_MIN (low): whole edges, settled
    (t_out = T_OUT + T_OUT_PER_PF x the reference load; a99 = a_end: where an edge has made
    END_FRAC, 99 %, of its swing; min_pulse_width items first run the verification run of
    setup (a capture of 1 at that clock transition) and stop there if it fails)
  - a point whose verification or reference run does not capture (the register fails at
    that clock transition) is not characterised: table entries at clock transitions above
    max_transition repeat those at the largest table transition at or below it (the SDFFs
    fail with slow clock edges); a point at or below max_transition that is not
    characterised is an error (CharError).
  - max_transition of CLK: the largest clock transition (20-80 %) at which the register takes
    both values (a run like clk->out at the reference load), by bisection of log(transition)
    between index_1[0] (must pass) and index_1[-1] (if it passes, the library's default):
    MT_STEPS halvings, the final passing value.
  - pin capacitance: the charge the pin draws from the start of its edge to the edge's tn,
    / (0.5 VDD); CLK over its rising and falling edges at every index_1 transition with the
    output quiet (both states) and its rising capture edges at the reference load; D over
    its edges at every index_1 transition with the clock low. Mean = value, (min, max) =
    range; capacitance = mean of rise and fall.
  - passive CLK energy (internal_power of CLK, `when` the stored value equals D, so that the
    output does not switch): each clock edge at transition index_1[k] from its start to the
    next event, as above without a load term.
  - leakage: for each stored value, a transient sets the four states (CLK x D) one after
    the other and records every node LEAK_SETTLE after each edge; each state is then solved
    in DC (`op`, every node `.nodeset` to its recorded value, which picks the latch's
    state), power = -sum of V x I over the sources; cell_leakage_power the mean of the 8.

CLI: python3 -m onslew.seqchar --cell C [--corner X] [--points KIND[:a[:b[:c]]] ...] [--jobs N]
     [--liberty]   (KIND: an item kind of KINDS, a.. its arguments, e.g. constraints:0:1,
                    mpw:0:high, clkq:3:6; prints the tables, the runs per kind, wall and CPU
                    time)
"""
import argparse
import math
import sys
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .clkq import OPTIONS, crossings, read_wrdata, register_nodes, tran_lines, value_at
from .drc import ToolError
from .spice import CORNERS, TSTEP_MAX, header, ngspice

# ---------------------------------------------------------------- bench constants (ns)
T_INIT = 0.05         # tn of the init clock edge (index_1[0]); the DC state settles before it
INIT_HIGH = 0.35      # the init clock pulse (tn to tn), ...
INIT_PER_PF = 8.0     # ... plus this per pF of load
D_FREE = 0.4          # a D edge may start this long after the init clock edge's tn
LOW_MIN = 0.5         # the clock is low at least this long before a capture edge starts
GAP = 0.05            # between the end of one edge and the start of the next
D_SETUP = 0.4         # D set "long before" a capture: its edge ends this long before the
                      # clock edge starts (more than twice the kit flip-flop's largest setup
                      # time, 0.19 ns slow; the SDFFs' is negative)
LO_GAP = 0.3          # setup lo: D starts this long after the clock edge has ended
T_OUT = 0.6           # the output settles this long after a capture (reference load); ...
T_OUT_PER_PF = 15.0   # ... plus this per pF of load (clk->out runs)
T_AFTER = 0.2         # a bisection run goes on this long after (1 + LATE) x the reference
T_QUIET = 0.3         # passive edges: window after the edge has ended
LATE = 0.10           # a capture passes up to 10 % later than the reference
JUDGE_SETTLED = 0.10  # ... and must end within 10 % of VDD of its rail
SETTLED_E = 0.05      # energy windows end with the output within 5 % of VDD of its rail
STEPS = 10            # bisection halvings (setup, hold, min_pulse_width)
MT_STEPS = 8          # halvings of log(transition) for max_transition
REF_LOAD_INDEX = 1    # reference load: index_2[1]
LEAK_SETTLE = 0.6     # leakage: the state is recorded this long after an edge
CONSTRAINT = "CONSTRAINT_4x4"   # the kit's constraint template (index_1 D, index_2 CLK)
JITTER_NS = 3e-6      # a run that stops with "Timestep too small" is repeated with its edges
                      # moved a few fs (simulate()), ...
RETRY_TSTEP_MAX = "1p"  # ... then with this maximum step
JUDGE_TSTEP_MAX = "10p"  # maximum step of the runs that are only judged (bisections of setup,
                         # hold, min_pulse_width, max_transition): the ones at TSTEP_MAX took
                         # twice the CPU and made the same pass/fail decisions (the SDFF at typ,
                         # constraints at CLK index 0, 97 runs: every bisection value identical,
                         # the reference clk->out 0.1 ps longer of 220 ps)
END_FRAC = 0.99       # an edge has ended when it has made this much of its swing (a_end)
STATE_TOL = 0.25      # clk->out: the init's output within this of its rail before capture 1
RUN_KIND = "seqchar"  # run folders build/seqchar/<tag>_<corner>_<item>...

KINDS = ("clkq", "passive", "leak", "constraints", "mpw", "maxtran")   # item kinds (jobs())


# ---------------------------------------------------------------- the device under test
@dataclass
class DUT:
    """A register netlist on the benches: `.subckt <subckt> <pins>` in `netlist`; clock,
    data and output pin names; inverted: the output is the complement of the stored value;
    ties {pin: 'VDD'|'VSS'} held there; other pins (supplies aside) are left open."""
    name: str
    netlist: str
    subckt: str
    pins: tuple
    clock: str
    data: str
    output: str
    inverted: bool
    ties: dict = field(default_factory=dict)
    options: str = ""        # more .option settings for its runs (the lab grader: rshunt, a
                             # student's floating metal must not make the DC point singular)


def dut_of(cell, netlist):
    """The DUT of a library cell (cell.yaml clock/data/output/inverted) on its extracted
    netlist (the .subckt <cell> line gives the pin order)."""
    from .cells import desc
    from .netlist import subckt_pins
    d = desc(cell)
    if d["kind"] != "sequential":
        raise ValueError(f"{cell} is a {d['kind']} cell, not sequential")
    return DUT(cell, str(netlist), cell, tuple(subckt_pins(netlist, cell)), d["clock"], d["data"],
               d["output"], bool(d["inverted"]), {})


# ---------------------------------------------------------------- conventions
def constraint_index(corner):
    """(index_1, index_2) of the kit's CONSTRAINT_4x4 template at the corner (D, CLK)."""
    from . import liberty as L
    from .charlib import kit_lib
    g = kit_lib(corner).one("lu_table_template", CONSTRAINT)
    if g.attr("variable_1") != "constrained_pin_transition" or \
            g.attr("variable_2") != "related_pin_transition":
        raise ValueError(f"kit {CONSTRAINT}: variables changed ({g.attrs})")
    return L.numbers(g.cplx("index_1")[0]), L.numbers(g.cplx("index_2")[0])


def corner_of(conv):
    """The corner whose supply and temperature are the conventions' nominal ones."""
    hits = [c for c, v in CORNERS.items() if abs(v["vdd"] - conv["nom_voltage"]) < 1e-9
            and abs(v["temp"] - conv["nom_temperature"]) < 1e-9]
    if len(hits) != 1:
        raise ValueError(f"conventions {conv['nom_voltage']} V {conv['nom_temperature']} C "
                         f"match corners {hits}")
    return hits[0]


@lru_cache(maxsize=None)
def ext(corner, edge, slew):
    """(ns before, ns after) the tn of an edge of `slew` (onslew.wave.extent)."""
    from .wave import extent
    return extent(corner, edge, slew)


@lru_cache(maxsize=None)
def after_frac(corner, edge, slew, frac):
    """ns from an edge's tn to where it has made `frac` of its swing."""
    from .charlib import conventions
    from .wave import shape
    pts = shape(corner, edge)
    k = slew * conventions(corner)["slew_derate_from_library"]
    for (u0, x0), (u1, x1) in zip(pts, pts[1:]):
        if x0 < frac <= x1:
            return (u0 + (frac - x0) * (u1 - u0) / (x1 - x0)) * k
    return pts[-1][0] * k


@lru_cache(maxsize=None)
def mid_shift(corner, edge, slew):
    """ns from an edge's nominal tn to where its PWL (the thinned driver waveform, linear
    between points) crosses the input threshold: delays and offsets are measured from the
    crossings of the waveforms as simulated."""
    from .charlib import conventions
    from .wave import shape
    conv = conventions(corner)
    thr = conv[f"input_threshold_pct_{edge}"] / 100.0
    x = thr if edge == "rise" else 1.0 - thr
    pts = shape(corner, edge)
    for (u0, x0), (u1, x1) in zip(pts, pts[1:]):
        if x0 <= x <= x1 and x1 > x0:
            return (u0 + (x - x0) * (u1 - u0) / (x1 - x0)) * slew * conv["slew_derate_from_library"]
    raise ValueError(f"the {corner} {edge} waveform never crosses {x}")


def a_end(corner, edge, slew):
    """ns from an edge's tn to where it has made END_FRAC of its swing: where the benches
    take an edge as ended (spacing of events, energy windows), except the brackets' "D
    settled long before", which wait for its full extent."""
    return after_frac(corner, edge, slew, END_FRAC)


def expected_edge(value, inverted):
    """The output edge when the register takes `value` from the other one."""
    return "rise" if bool(value) != bool(inverted) else "fall"


# ---------------------------------------------------------------- signals
def compose(corner, v0, edges):
    """PWL points [(t ns, V)] of a signal that starts at level v0 (0/1) and makes `edges`
    [(edge, slew, tn)] (in time order, alternating): the level plus the sum of the edges'
    changes (onslew.wave.pwl), clipped to the rails."""
    from .wave import pwl
    vdd = CORNERS[corner]["vdd"]
    level = v0
    waves = []
    for e, s, tm in sorted(edges, key=lambda x: x[2]):
        want = "rise" if level == 0 else "fall"
        if e != want:
            raise ValueError(f"edge {e} at {tm} ns from level {level}: edges must alternate")
        p = pwl(corner, e, s, tm)
        if p[0][0] < 0:
            raise ValueError(f"edge {e} {s} ns at {tm} ns starts before 0 ({p[0][0]:.4f} ns)")
        waves.append((0.0 if e == "rise" else vdd, p))
        level = 1 - level
    ts = sorted({0.0} | {round(t, 6) for _, p in waves for t, _ in p})
    out = []
    for t in ts:
        v = v0 * vdd + sum(_interp(p, t) - off for off, p in waves)
        out.append((t, min(vdd, max(0.0, v))))
    return out


def _interp(p, t):
    """A PWL [(t, v)] at time t (onslew.clkq.value_at on its columns)."""
    return value_at([x for x, _ in p], [v for _, v in p], t)


def _pwl_text(pts):
    return " ".join(f"{t:.6f}n {v:.6g}" for t, v in pts)


# ---------------------------------------------------------------- one simulation
class Wave:
    """Waveforms of one run: t (ns), clk, d, q (V), and when asked ivdd, iclk, id (A, the
    current through each source, + to -)."""

    def __init__(self, t, cols, run_dir):
        self.t = t
        self.run_dir = run_dir
        for k, v in cols.items():
            setattr(self, k, v)

    def at(self, name, t):
        return value_at(self.t, getattr(self, name), t)

    def charge(self, name, a, b):
        """Charge (C) a source delivers into the circuit from a to b (ns): -integral i."""
        return -integrate(self.t, getattr(self, name), a, b) * 1e-9


def _jitter(clk, d, k):
    """clk and d ((v0, [(edge, slew, tn)])) with edge j (in time order over both) moved
    k x JITTER_NS x (1 + j mod 3) later."""
    if not k:
        return clk, d
    order = sorted([(tn, sig, n) for sig, (_, ev) in enumerate((clk, d))
                    for n, (_, _, tn) in enumerate(ev)])
    moved = [list(clk[1]), list(d[1])]
    for j, (_, sig, n) in enumerate(order):
        e, sl, tn = moved[sig][n]
        moved[sig][n] = (e, sl, tn + k * JITTER_NS * (1 + j % 3))
    return (clk[0], moved[0]), (d[0], moved[1])


STATE_FILE = "state.txt"


def record_state(w):
    """{node: V} of every node of a run at its last time point, from the file `wrdata
    state.txt all` wrote (simulate(..., extra=[STATE_LINE])); the file is removed."""
    path = w.run_dir / STATE_FILE
    with open(path, "rb") as f:
        names = f.readline().decode().split()
        f.seek(0, 2)
        end = f.tell()
        f.seek(max(0, end - 64 * 1024 * 8))
        last = f.read().decode().rstrip("\n").rsplit("\n", 1)[-1].split()
    path.unlink()
    if len(last) != len(names):
        raise ToolError(f"{w.run_dir}: {STATE_FILE}: last row and names differ in length")
    return {n: float(x) for n, x in zip(names, last)
            if n.startswith("xdut.") or n in ("q",)}


STATE_LINE = f"wrdata {STATE_FILE} all"


def nodesets(state, prefix="xdut.", to="xdut.", suffix=""):
    """.nodeset lines of a recorded state (nodes of the DUT instance and the output net)."""
    out = []
    for n, v in state.items():
        if n.startswith(prefix):
            out.append(f".nodeset v({to}{n[len(prefix):]})={v:.6g}")
        elif n == "q":
            out.append(f".nodeset v(q{suffix})={v:.6g}")
    return out


def integrate(t, y, a, b):
    """Trapezoidal integral of y over [a, b] (t ns; result in y x ns)."""
    if b <= a:
        return 0.0
    s = 0.0
    prev_t, prev_y = a, value_at(t, y, a)
    for i in range(len(t)):
        if t[i] <= a:
            continue
        if t[i] >= b:
            break
        s += (t[i] - prev_t) * (y[i] + prev_y) / 2
        prev_t, prev_y = t[i], y[i]
    yb = value_at(t, y, b)
    return s + (b - prev_t) * (yb + prev_y) / 2


def simulate(dut, corner, name, clk, d, load_pf, stop, currents=False, keep=True, extra=(),
             state=None, check=None, tmax=TSTEP_MAX):
    """One transient of the DUT: clk and d are (v0, [(edge, slew, tn)]), the output loaded
    with load_pf; stops at `stop` ns (extra: more .control lines after it). state: {node:
    V} recorded by record_state(), `.nodeset` for the DC start (which picks the register's
    stored value). check (t, edge): at t ns the output must have made `edge` (be past 50 %),
    or the run stops there (a capture that failed: the rest of the run would not be used);
    Wave.complete says whether it ran to `stop`. Returns a Wave.

    ngspice 45 may stop with "Timestep too small" at a PWL corner that follows a quiet
    stretch (about 1 run in 250, mostly long ones; 'trouble with node vd#branch'): the 2 ps
    steps of the quiet stretch land a few fs before the corner (seen: 2 fs), the step to it
    is tiny and the next ones collapse. onslew.spice's retries move the stop time, which
    does not change the step history before the corner; neither did moving every event
    12-37 ps later, minbreak, method=gear, trtol=1 or other tstep values. Moving that one
    edge 3-30 fs did, and so did half the maximum step. Such a run is repeated with every
    edge moved k x JITTER_NS x (1 + its index mod 3) later (k = 1, 2: neighbouring edges
    move apart, the picture changes by at most 0.02 ps), then once with RETRY_TSTEP_MAX.
    tmax: the maximum step of the first attempts (JUDGE_TSTEP_MAX for runs only judged)."""
    from .runs import run_dir
    vdd = CORNERS[corner]["vdd"]
    net = register_nodes(dut.pins, dut.clock, dut.data, dut.output, "vdd", dut.ties,
                         where=f"{dut.netlist}: .subckt {dut.subckt}")
    names = ["clk", "d", "q"] + (["ivdd", "iclk", "id"] if currents else [])
    vecs = "v(clk) v(d) v(q)" + (" i(vvdd) i(vclk) i(vd)" if currents else "")
    rd = run_dir(RUN_KIND, name)
    attempts = [(tmax, 0), (tmax, 1), (tmax, 2), (RETRY_TSTEP_MAX, 0)]
    for k, (tmax, jit) in enumerate(attempts):
        tran = tran_lines(stop)
        tran[-1] = f"{tran[-1].rsplit(' ', 1)[0]} {tmax}"
        if check is not None:
            t_chk, edge = check
            tran = [f"stop when time > {t_chk:.6f}n", tran[-1],
                    "let n_chk = length(time)",
                    f"if v(q)[n_chk - 1] {'gt' if edge == 'rise' else 'lt'} {vdd / 2:.6g}",
                    "delete all", tran[0], "resume", "end"]
        sigs = _jitter(clk, d, jit)
        lines = [f"* seqchar {dut.name} {corner} {name} load={load_pf:g} pF"
                 + (f" (retry {k}: maximum step {tmax}, edges moved {jit} x {JITTER_NS} ns x "
                    "(1 + index mod 3))" if k else ""),
                 header(corner).rstrip(), OPTIONS + (f" {dut.options}" if dut.options else ""),
                 f".include {Path(dut.netlist).resolve()}",
                 f"Vvdd vdd 0 {vdd}",
                 f"Vclk clk 0 PWL({_pwl_text(compose(corner, *sigs[0]))})",
                 f"Vd d 0 PWL({_pwl_text(compose(corner, *sigs[1]))})",
                 f"Xdut {' '.join(net[p] for p in dut.pins)} {dut.subckt}",
                 f"Cload q 0 {load_pf:g}p",
                 *nodesets(state or {}),
                 ".control", "set wr_singlescale", "set wr_vecnames",
                 *tran,
                 f"wrdata wave.txt {vecs}", *extra,
                 ".endc", ".end", ""]
        try:
            ngspice("\n".join(lines), rd, "bench", retries=0)
            break
        except ToolError:
            log = rd / "bench.log"
            if k == len(attempts) - 1 or not log.exists() or "Timestep too small" not in log.read_text():
                raise
    t, w = read_wrdata(rd / "wave.txt", names)
    t = [x * 1e9 for x in t]
    complete = bool(t) and t[-1] >= stop - 1e-6
    if not complete and not (check is not None and t and abs(t[-1] - check[0]) < 0.01):
        raise ToolError(f"{rd}: the run ended at {t[-1] if t else 0:.4f} ns, before {stop:.4f} ns")
    if not keep:
        (rd / "wave.txt").unlink()
    wave = Wave(t, w, rd)
    wave.complete = complete
    return wave


# ---------------------------------------------------------------- judging a capture
def judge(t, q, vdd, edge, t_clk, ref, t_from, t_to, late=LATE, settled=JUDGE_SETTLED):
    """(ok, delay or None, why) of one capture: the output (t ns, q V) must cross 50 % exactly
    once in (t_from, t_to], in direction `edge`, at most (1 + late) x ref after t_clk (ref
    None: no lateness limit), and be within `settled` x VDD of its rail at t_to."""
    xs = [(tc, e) for tc, e in crossings(t, q, vdd / 2) if t_from < tc <= t_to]
    if not xs:
        return False, None, "no output edge"
    if len(xs) > 1:
        return False, None, f"{len(xs)} output crossings of 50 % (" + \
            ", ".join(f"{e} {tc:.4f}" for tc, e in xs) + ")"
    tc, e = xs[0]
    if e != edge:
        return False, None, f"output {e}s, want {edge}"
    delay = tc - t_clk
    end = value_at(t, q, t_to)
    rail = vdd if edge == "rise" else 0.0
    if abs(end - rail) > settled * vdd:
        return False, delay, f"output at {end:.3f} V at the end, not at its rail"
    if ref is not None and delay > (1 + late) * ref * (1 + 1e-9):
        return False, delay, f"late: {delay:.5f} ns against {(1 + late) * ref:.5f} ns"
    return True, delay, "ok"


def edge_times(t, q, vdd, conv, edge, t_clk, t_from, t_to):
    """(delay, transition) of the output's `edge` in (t_from, t_to] (the last crossing of
    each threshold there), delay from t_clk; thresholds from conv."""
    ot = vdd * conv[f"output_threshold_pct_{edge}"] / 100.0
    lo = vdd * conv[f"slew_lower_threshold_pct_{edge}"] / 100.0
    hi = vdd * conv[f"slew_upper_threshold_pct_{edge}"] / 100.0
    a, b = (lo, hi) if edge == "rise" else (hi, lo)

    def first(level):
        xs = [tc for tc, e in crossings(t, q, level) if e == edge and t_from < tc <= t_to]
        if not xs:
            raise ToolError(f"no {edge} crossing of {level:.3f} V in {t_from:.4f}..{t_to:.4f} ns")
        return xs[-1]
    return first(ot) - t_clk, (first(b) - first(a)) / conv["slew_derate_from_library"]


def check_state(w, vdd, value, inverted, at, what, tol=JUDGE_SETTLED):
    """Raise unless the output holds the level of stored `value` at `at`, within tol x VDD
    (a bench error)."""
    q = w.at("q", at)
    want = vdd if (bool(value) != bool(inverted)) else 0.0
    if abs(q - want) > tol * vdd:
        raise ToolError(f"{w.run_dir}: {what}: output at {q:.3f} V at {at:.4f} ns, want "
                        f"{want:.3f} V (stored {value}); the init edge did not set the state")


# ---------------------------------------------------------------- bisection
class BracketError(RuntimeError):
    """A bisection whose bracket does not hold (lo passes or hi fails)."""


def bisect(passes, lo, hi, steps, hi_known=None, lo_known=None, what="bisection"):
    """The smallest passing x in [lo, hi] after `steps` halvings, for passes(x) False at lo
    and True at hi (checked first: hi, then lo; hi_known / lo_known give a result already
    simulated). Returns (x, resolution): x passes, and the limit lies within resolution
    below it."""
    ok_hi = passes(hi) if hi_known is None else hi_known
    if not ok_hi:
        raise BracketError(f"{what}: the high end {hi:.6g} of the bracket fails")
    if (passes(lo) if lo_known is None else lo_known):
        raise BracketError(f"{what}: the low end {lo:.6g} of the bracket passes")
    a, b = lo, hi
    for _ in range(steps):
        m = (a + b) / 2
        if passes(m):
            b = m
        else:
            a = m
    return b, (hi - lo) / 2 ** steps


# ---------------------------------------------------------------- timelines
def _init(corner, conv, load, stay_high=False):
    """Init clock edges (index_1[0]) and (earliest start of the next clock rise, earliest start
    of a D edge, end of the init: output crossings count from there). The clock stays high
    INIT_HIGH + INIT_PER_PF x load: a pulsed register may lose a value whose output has not
    crossed 50 % when the clock falls (its latch is held by the output)."""
    s0 = conv["index_1"][0]
    edges = [("rise", s0, T_INIT)]
    high = INIT_HIGH + INIT_PER_PF * load
    if stay_high:
        return edges, None, T_INIT + D_FREE, T_INIT + high
    tf = T_INIT + high
    edges.append(("fall", s0, tf))
    fall_end = tf + ext(corner, "fall", s0)[1]
    return edges, fall_end + LOW_MIN, T_INIT + D_FREE, fall_end


def t_out(load_pf):
    return T_OUT + T_OUT_PER_PF * load_pf


def _name(tag, corner, *parts):
    return "_".join([tag, corner] + [str(p) for p in parts])


def ref_load(conv):
    return conv["index_2"][REF_LOAD_INDEX]


# ---------------------------------------------------------------- clk->out and max_transition
def _two_captures(dut, corner, conv, s, load, name, currents, full=True, tmax=TSTEP_MAX):
    """init stores 0; capture 1 (CLK rise s), CLK falls (index_1[0]); capture 0 (CLK rise s).
    A capture's window lasts until its clock edge has ended (full: a_end, else 95 % of its
    swing), and at least t_out(load). Returns (wave, [(value, tn, window start, window end)],
    end of the init)."""
    s0 = conv["index_1"][0]
    clk, t_clk, t_d, t_from = _init(corner, conv, load)
    b = ext(corner, "rise", s)[0]
    a = a_end(corner, "rise", s) if full else after_frac(corner, "rise", s, 0.95)
    bd0, ad0 = ext(corner, "rise", s0)
    bf0, af0 = ext(corner, "fall", s0)
    td1 = t_d + bd0                                   # D rises
    tc1 = max(t_clk, td1 + ad0 + D_SETUP) + b
    we1 = tc1 + max(a, t_out(load))                   # output window ends, CLK falls
    tf1 = we1 + bf0
    td2 = tf1 + af0 + GAP + bf0                       # D falls (clock low)
    tc2 = max(tf1 + af0 + LOW_MIN, td2 + af0 + D_SETUP) + b
    stop = tc2 + max(a, t_out(load))
    clk += [("rise", s, tc1), ("fall", s0, tf1), ("rise", s, tc2)]
    d = [("rise", s0, td1), ("fall", s0, td2)]
    w = simulate(dut, corner, name, (0, clk), (0, d), load, stop, currents=currents,
                 check=(we1, expected_edge(1, dut.inverted)), tmax=tmax)
    m = mid_shift(corner, "rise", s)
    caps = [(1, tc1 + m, tc1 - b, we1), (0, tc2 + m, tc2 - b, stop)]
    return w, caps, t_from


def run_clkq(dut, corner, conv, tag, i, j):
    """One point of the 7x7: CLK transition index_1[i], load index_2[j]."""
    s, load = conv["index_1"][i], conv["index_2"][j]
    vdd = CORNERS[corner]["vdd"]
    w, caps, t_from = _two_captures(dut, corner, conv, s, load, _name(tag, corner, "clkq", i, j),
                                    currents=True)
    check_state(w, vdd, 0, dut.inverted, caps[0][2], "before the first capture", STATE_TOL)
    r = {"ok": True}
    prev = t_from
    for value, tc, ws, we in caps:
        edge = expected_edge(value, dut.inverted)
        ok, _, why = judge(w.t, w.q, vdd, edge, tc, None, prev, we)
        prev = we
        if not ok:
            return _item("clkq", (i, j), {"ok": False, "why": f"{w.run_dir}: {why}"})
        end = w.at("q", we)
        if abs(end - (vdd if edge == "rise" else 0.0)) > SETTLED_E * vdd:
            raise ToolError(f"{w.run_dir}: output at {end:.4f} V at the end of its window "
                            f"({we:.3f} ns): not settled; raise T_OUT_PER_PF")
        delay, tran = edge_times(w.t, w.q, vdd, conv, edge, tc, ws, we)
        r[f"cell_{edge}"] = delay
        r[f"{edge}_transition"] = tran
        r[f"q_rails_{edge}"], r[f"dv_{edge}"] = _rails(w, ws, we, load)
        r[f"res_{edge}"] = _residual(w, ws, we, edge, vdd)
        r[f"w_{edge}"] = (we - ws) * 1e-9
        r.setdefault("clk_cap_rise", []).append(_pin_cap(w, "iclk", ws, tc, vdd))
    return _item("clkq", (i, j), r)


def run_clkq_row(dut, corner, conv, tag, i):
    """Every point of the 7x7 at CLK transition index_1[i] (run_clkq for each load): one work
    item (fewer, longer items for the pool)."""
    return [run_clkq(dut, corner, conv, tag, i, j) for j in range(len(conv["index_2"]))]


def _residual(w, a, b, edge, vdd):
    """V the output still moved away from this edge's direction in [a, b] (the end of the
    previous edge, not yet settled at a), up to the rail: min(max(v), VDD) - v(a) before a
    falling edge, v(a) - max(min(v), 0) before a rising one. Its load charge came from the
    previous edge's supply (a coupling bump beyond the rail returns within the window)."""
    v0 = w.at("q", a)
    seg = [v for t, v in zip(w.t, w.q) if a <= t <= b] + [v0]
    if edge == "fall":
        return max(0.0, min(max(seg), vdd) - v0)
    return max(0.0, v0 - max(min(seg), 0.0))


def _rails(w, a, b, load_pf):
    """(mean of VDD and VSS charge (C), output swing (V)) over [a, b]: VSS is ground, its
    charge is what entered through VDD, CLK and D minus what the load kept."""
    q_vdd = w.charge("ivdd", a, b)
    q_in = w.charge("iclk", a, b) + w.charge("id", a, b)
    dv = w.at("q", b) - w.at("q", a)
    q_vss = q_vdd + q_in - load_pf * 1e-12 * dv
    return (q_vdd + q_vss) / 2, dv


def _pin_cap(w, src, start, tn, vdd):
    """pF: charge drawn through the pin from the edge's start to its tn, / (0.5 VDD)."""
    return abs(w.charge(src, start, tn)) / (0.5 * vdd) * 1e12


def _captures_both(dut, corner, conv, tag, s, step):
    """True when the register takes a 1 and then a 0 at CLK transition s (reference load)."""
    vdd = CORNERS[corner]["vdd"]
    w, caps, t_from = _two_captures(dut, corner, conv, s, ref_load(conv),
                                    _name(tag, corner, "maxtran", step), currents=False, full=False,
                                    tmax=JUDGE_TSTEP_MAX)
    check_state(w, vdd, 0, dut.inverted, caps[0][2], "before the first capture")
    prev = t_from
    for value, tc, ws, we in caps:
        ok, _, _ = judge(w.t, w.q, vdd, expected_edge(value, dut.inverted), tc, None, prev, we)
        prev = we
        if not ok:
            return False
    return True


def run_maxtran(dut, corner, conv, tag):
    """The largest CLK transition at which the register takes both values (see module doc)."""
    i1 = conv["index_1"]
    n = {"k": 0}

    def works(s):
        n["k"] += 1
        return _captures_both(dut, corner, conv, tag, s, n["k"])
    if works(i1[-1]):
        return _item("maxtran", (), {"max_transition": i1[-1], "resolution": 0.0}, n["k"])
    if not works(i1[0]):
        raise BracketError(f"{dut.name} {corner}: the register does not take both values even "
                           f"at CLK transition {i1[0]} ns")
    x, res = bisect(lambda x: works(math.exp(-x)), -math.log(i1[-1]), -math.log(i1[0]),
                    MT_STEPS, hi_known=True, lo_known=False, what=f"{dut.name} {corner} max_transition")
    s = math.exp(-x)
    return _item("maxtran", (), {"max_transition": s, "resolution": s * (math.exp(res) - 1)}, n["k"])


# ---------------------------------------------------------------- setup and hold
T_DC = 0.05           # runs that start from a recorded state: no edge before this


def _verify_run(dut, corner, conv, s_clk, v, name):
    """The register takes 1 - v at CLK transition s_clk (after an index_1[0] init edge stored
    v), then the clock falls: every node is recorded LOW_MIN after the fall, the clock low, D
    at 1 - v, stored 1 - v (the start of the setup and hold runs). Returns (passes, why,
    state)."""
    s0 = conv["index_1"][0]
    load = ref_load(conv)
    vdd = CORNERS[corner]["vdd"]
    b, a = ext(corner, "rise", s_clk)
    clk, t_clk, t_d, t_from = _init(corner, conv, load)
    e1 = "rise" if v == 0 else "fall"
    b1, a1 = ext(corner, e1, s0)
    ta = max(t_clk, t_d + b1 + a1 + D_SETUP) + b
    done = ta + after_frac(corner, "rise", s_clk, 0.95) + t_out(load)
    bf0, af0 = ext(corner, "fall", s0)
    clk += [("rise", s_clk, ta), ("fall", s0, done + bf0)]
    stop = done + bf0 + af0 + LOW_MIN
    w = simulate(dut, corner, name, (0, clk), (v, [(e1, s0, t_d + b1)]), load, stop,
                 extra=[STATE_LINE])
    check_state(w, vdd, v, dut.inverted, ta - b, "before the verification capture")
    ok, _, why = judge(w.t, w.q, vdd, expected_edge(1 - v, dut.inverted),
                       ta + mid_shift(corner, "rise", s_clk), None, t_from, stop)
    state = record_state(w)
    return ok, f"{w.run_dir}: verification capture: {why}", state


def _constraint_run(dut, corner, conv, kind, s_d, s_clk, d_edge, x, ref, state, name, keep):
    """One setup or hold run at offset x (setup: D's tn x ns before the capture's tn; hold:
    x ns after it), D edge d_edge of transition s_d, capture edge of transition s_clk,
    reference load. The run starts in DC from `state` (stored 1 - v, clock low; D at 1 - v
    for setup, at v for hold); the capture takes v (setup: the new value; hold: the old one).
    ref None: the reference run (the high end of the bracket). Returns (wave, (expected
    output edge, capture tn, window from, window to))."""
    load = ref_load(conv)
    v = (1 if d_edge == "rise" else 0) if kind == "setup" else (0 if d_edge == "rise" else 1)
    b, a = ext(corner, "rise", s_clk)
    bd, ad = ext(corner, d_edge, s_d)
    if kind == "setup":
        tc = max(T_DC + b, T_DC + bd + x)
        td, d0 = tc - x, 1 - v
    else:
        tc = max(T_DC + b, T_DC + bd - x)
        td, d0 = tc + x, v
    # after `quiet` the register has settled from its clock edge: D no longer matters
    quiet = tc + after_frac(corner, "rise", s_clk, 0.95) + t_out(load)
    stop = quiet if ref is None else tc + (1 + LATE) * ref + T_AFTER
    if kind == "hold":
        stop = max(stop, min(td + after_frac(corner, d_edge, s_d, 0.95) + T_AFTER, quiet))
    w = simulate(dut, corner, name, (0, [("rise", s_clk, tc)]), (d0, [(d_edge, s_d, td)]), load,
                 stop, keep=keep, state=state, tmax=JUDGE_TSTEP_MAX)
    check_state(w, CORNERS[corner]["vdd"], 1 - v, dut.inverted, T_DC, "at the start (the recorded state)")
    return w, (expected_edge(v, dut.inverted), tc + mid_shift(corner, "rise", s_clk), 0.0, stop)


def captured(kind, d_edge):
    """The value the tested capture takes: setup the new one, hold the old one."""
    return (1 if d_edge == "rise" else 0) if kind == "setup" else (0 if d_edge == "rise" else 1)


def d_edge_of(kind, v):
    """The D edge (the constraint's rise/fall) whose tested capture takes v."""
    return ("rise" if v == 1 else "fall") if kind == "setup" else ("fall" if v == 1 else "rise")


def _bisect_constraint(dut, corner, conv, tag, kind, i, j, d_edge, state):
    """The bisection of one setup or hold point from the recorded state: the reference run
    (the bracket's high end), the low end and STEPS halvings. Returns an item (sims: its
    runs)."""
    ci1, ci2 = constraint_index(corner)
    s_d, s_clk = ci1[i], ci2[j]
    vdd = CORNERS[corner]["vdd"]
    bc, ac = ext(corner, "rise", s_clk)
    bd, ad = ext(corner, d_edge, s_d)
    if kind == "setup":
        lo, hi = -(bd + ac + LO_GAP), ad + bc + D_SETUP
    else:
        lo, hi = -(ad + bc + D_SETUP), ac + t_out(ref_load(conv)) + bd
    key = (i, j, d_edge)
    n = {"k": 1}
    w, (edge, tc, a, b) = _constraint_run(dut, corner, conv, kind, s_d, s_clk, d_edge, hi, None,
                                          state, _name(tag, corner, kind, i, j, d_edge, "hi"), True)
    ok, ref, why = judge(w.t, w.q, vdd, edge, tc, None, a, b)
    if not ok:
        return _item(kind, key, {"value": None, "why": f"{w.run_dir}: reference: {why}"}, n["k"])

    def passes(x):
        n["k"] += 1
        step = "lo" if x == lo else n["k"]
        w, (edge, tc, a, b) = _constraint_run(dut, corner, conv, kind, s_d, s_clk, d_edge, x, ref,
                                              state, _name(tag, corner, kind, i, j, d_edge, step),
                                              x == lo)
        return judge(w.t, w.q, vdd, edge, tc, ref, a, b)[0]
    x, res = bisect(passes, lo, hi, STEPS, hi_known=True,
                    what=f"{dut.name} {corner} {kind} {d_edge} D {s_d} CLK {s_clk}")
    # the offset between the waveforms' 50 % crossings (x is between nominal tn)
    shift = mid_shift(corner, "rise", s_clk) - mid_shift(corner, d_edge, s_d)
    value = x + shift if kind == "setup" else x - shift
    return _item(kind, key, {"value": value, "nominal": x, "ref": ref, "resolution": res,
                             "bracket": (lo, hi)}, n["k"])


def run_constraint(dut, corner, conv, tag, kind, i, j, d_edge):
    """Setup or hold (kind) for D transition CONSTRAINT index_1[i], CLK transition index_2[j],
    D edge d_edge (rise_constraint: 'rise'): the verification run (the register takes both
    values at this clock transition; its state is recorded), then the bisection. If the
    verification fails, the point is not characterised. One item (sims include the
    verification)."""
    ci2 = constraint_index(corner)[1]
    key = (i, j, d_edge)
    ok, why, state = _verify_run(dut, corner, conv, ci2[j], captured(kind, d_edge),
                                 _name(tag, corner, kind, i, j, d_edge, "verify"))
    if not ok:
        return _item(kind, key, {"value": None, "why": why}, 1)
    r = _bisect_constraint(dut, corner, conv, tag, kind, i, j, d_edge, state)
    r["sims"] += 1
    return r


def run_constraints(dut, corner, conv, tag, j, v):
    """Every setup and hold point at CLK transition CONSTRAINT index_2[j] whose tested
    capture takes v (setup: D makes d_edge_of('setup', v) before the edge; hold: D leaves v
    after it), at each D transition index_1[i]: one verification run for all, then the
    bisections (2 x len(index_1)). Returns [verify item, setup and hold items]."""
    ci1, ci2 = constraint_index(corner)
    ok, why, state = _verify_run(dut, corner, conv, ci2[j], v, _name(tag, corner, "verify", j, v))
    out = [_item("verify", (j, v), {"ok": ok, "why": why}, 1)]
    for i in range(len(ci1)):
        for kind in ("setup", "hold"):
            e = d_edge_of(kind, v)
            if not ok:
                out.append(_item(kind, (i, j, e), {"value": None, "why": why}, 0))
            else:
                out.append(_bisect_constraint(dut, corner, conv, tag, kind, i, j, e, state))
    return out


# ---------------------------------------------------------------- min_pulse_width
def _mpw_run(dut, corner, conv, s, high, width, name, keep, refs=None):
    """Two captures (a 1, then a 0) by clock pulses of `width` (tn to tn, both edges of
    transition s): high pulses (rise then fall) or low pulses (fall then rise, the clock high
    before). Each capture's window lasts t_out after the clock edges (a_end), or with refs
    (the reference delays of the two captures) (1 + LATE) x ref + T_AFTER. Returns (wave,
    [(value, tn of the capture, window from, window to)]); raises unless the output holds
    the stored 0 before the first pulse."""
    s0 = conv["index_1"][0]
    load = ref_load(conv)
    br, bf = ext(corner, "rise", s)[0], ext(corner, "fall", s)[0]
    ar, af = a_end(corner, "rise", s), a_end(corner, "fall", s)
    bd0, ad0 = ext(corner, "rise", s0)
    bf0, af0 = ext(corner, "fall", s0)
    clk, t_clk, t_d, t_from = _init(corner, conv, load, stay_high=not high)
    td1 = t_d + bd0
    d_end = td1 + ad0

    def done(tc, k, clock_end):
        if refs is None:
            return tc + clock_end + t_out(load)
        return tc + max(clock_end, (1 + LATE) * refs[k] + T_AFTER)
    if high:
        tc1 = max(t_clk, d_end + D_SETUP) + br
        done1 = done(tc1, 0, max(ar, width + af))
        td2 = done1 + bd0
        tc2 = max(tc1 + width + af + LOW_MIN, td2 + af0 + D_SETUP) + br
        stop = done(tc2, 1, max(ar, width + af))
        clk += [("rise", s, tc1), ("fall", s, tc1 + width), ("rise", s, tc2), ("fall", s, tc2 + width)]
        m = mid_shift(corner, "rise", s)
        caps = [(1, tc1 + m, t_from, done1), (0, tc2 + m, done1, stop)]
        first = tc1 - br
    else:
        tf1 = max(t_from, d_end + D_SETUP) + bf
        tc1 = tf1 + width
        done1 = done(tc1, 0, ar)
        td2 = done1 + bd0
        tf2 = td2 + af0 + D_SETUP + bf
        tc2 = tf2 + width
        stop = done(tc2, 1, ar)
        clk += [("fall", s, tf1), ("rise", s, tc1), ("fall", s, tf2), ("rise", s, tc2)]
        m = mid_shift(corner, "rise", s)
        caps = [(1, tc1 + m, t_from, done1), (0, tc2 + m, done1, stop)]
        first = tf1 - bf
    d = [("rise", s0, td1), ("fall", s0, td2)]
    w = simulate(dut, corner, name, (0, clk), (0, d), load, stop, keep=keep,
                 check=(done1, expected_edge(1, dut.inverted)), tmax=JUDGE_TSTEP_MAX)
    check_state(w, CORNERS[corner]["vdd"], 0, dut.inverted, first, "before the first pulse")
    return w, caps


def run_mpw(dut, corner, conv, tag, k, high):
    """min_pulse_width high (high True, rise_constraint) or low at CLK transition
    CONSTRAINT index_1[k]."""
    ci1, _ = constraint_index(corner)
    s = ci1[k]
    vdd = CORNERS[corner]["vdd"]
    br, bf = ext(corner, "rise", s)[0], ext(corner, "fall", s)[0]
    ar, af = a_end(corner, "rise", s), a_end(corner, "fall", s)
    lo, hi = 0.0, (ar + bf + t_out(ref_load(conv)) if high else af + br + LOW_MIN)
    which = "high" if high else "low"
    key = (k, which)
    # first a short run: does the register take a 1 (its first capture below) at all here?
    ok, why, _ = _verify_run(dut, corner, conv, s, 0, _name(tag, corner, "mpw", which, k, "verify"))
    if not ok:
        return _item("mpw", key, {"value": None, "why": why}, 1)
    n = {"k": 2}
    w, caps = _mpw_run(dut, corner, conv, s, high, hi, _name(tag, corner, "mpw", which, k, "hi"), True)
    refs = []
    for value, tc, a, b in caps:
        ok, delay, why = judge(w.t, w.q, vdd, expected_edge(value, dut.inverted), tc, None, a, b)
        if not ok:
            return _item("mpw", key, {"value": None, "why": f"{w.run_dir}: reference: {why}"}, n["k"])
        refs.append(delay)

    def passes(x):
        n["k"] += 1
        step = "lo" if x == lo else n["k"]
        w, caps = _mpw_run(dut, corner, conv, s, high, x, _name(tag, corner, "mpw", which, k, step),
                           x == lo, refs)
        return all(judge(w.t, w.q, vdd, expected_edge(value, dut.inverted), tc, r, a, b)[0]
                   for (value, tc, a, b), r in zip(caps, refs))
    x, res = bisect(passes, lo, hi, STEPS, hi_known=True,
                    what=f"{dut.name} {corner} min_pulse_width {which} CLK {s}")
    # the width between the waveforms' 50 % crossings (x is between nominal tn)
    shift = mid_shift(corner, "fall", s) - mid_shift(corner, "rise", s)
    value = x + shift if high else x - shift
    return _item("mpw", key, {"value": value, "nominal": x, "ref": refs, "resolution": res,
                              "bracket": (lo, hi)}, n["k"])


# ---------------------------------------------------------------- passive clock, pin caps
def run_passive(dut, corner, conv, tag, k):
    """Clock edges with the output quiet and D edges with the clock low, all of transition
    index_1[k]: init stores 0; CLK rise, CLK fall (stored 0, D 0); D rises; an index_1[0]
    pulse stores 1; CLK rise, CLK fall (stored 1, D 1); D falls."""
    s = conv["index_1"][k]
    s0 = conv["index_1"][0]
    vdd = CORNERS[corner]["vdd"]
    load = ref_load(conv)
    clk, t_clk, t_d, t_from = _init(corner, conv, load)
    ev = []          # (signal, edge, slew, tn, start, measured)
    t = max(t_clk, t_d)

    def put(sig, edge, slew, quiet=T_QUIET, measured=True):
        """An edge starting at t; the next starts `quiet` after it has ended (a_end)."""
        nonlocal t
        b, a = ext(corner, edge, slew)[0], a_end(corner, edge, slew)
        ev.append((sig, edge, slew, t + b, t, measured))
        t += b + a + quiet
    put("clk", "rise", s)
    put("clk", "fall", s)
    put("d", "rise", s, quiet=LOW_MIN)
    put("clk", "rise", s0, quiet=t_out(load), measured=False)     # stores 1
    put("clk", "fall", s0, quiet=LOW_MIN, measured=False)
    put("clk", "rise", s)
    put("clk", "fall", s)
    put("d", "fall", s)
    stop = t
    clk += [(e, sl, tn) for sig, e, sl, tn, _, _ in ev if sig == "clk"]
    d = [(e, sl, tn) for sig, e, sl, tn, _, _ in ev if sig == "d"]
    w = simulate(dut, corner, _name(tag, corner, "passive", k), (0, clk), (0, d), load, stop,
                 currents=True)
    check_state(w, vdd, 0, dut.inverted, ev[0][4], "before the passive edges")
    starts = [x[4] for x in ev] + [stop]
    r = {"clk_cap_rise": [], "clk_cap_fall": [], "d_cap_rise": [], "d_cap_fall": [],
         "energy": {0: {}, 1: {}}, "w": {0: {}, 1: {}}}
    stored = 0
    for n, (sig, e, sl, tn, st, measured) in enumerate(ev):
        end = starts[n + 1]
        if not measured:
            stored = 1
            continue
        r[f"{sig}_cap_{e}"].append(_pin_cap(w, "iclk" if sig == "clk" else "id", st,
                                            tn + mid_shift(corner, e, sl), vdd))
        if sig != "clk":
            continue
        xs = [x for x in crossings(w.t, w.q, vdd / 2) if st < x[0] <= end]
        if xs:
            r["energy"][stored][e] = None          # the output switched: not passive
            continue
        q_rails, _ = _rails(w, st, end, load)
        r["energy"][stored][e] = q_rails * vdd
        r["w"][stored][e] = (end - st) * 1e-9
    return _item("passive", (k,), r)


# ---------------------------------------------------------------- leakage
def run_leak(dut, corner, conv, tag, v):
    """Leakage power (pW) of the four states with stored value v: {(clk, d, v): pW}.

    A transient sets the states one after the other (init stores v with D = v, clock high;
    D flips; the clock falls; D flips back), LEAK_SETTLE after each edge it records every
    node of the circuit. Currents in a transient are no measure of leakage (floating nodes
    drift for microseconds, and ngspice's node tolerance alone is worth nA of displacement
    current), so each state is then solved in DC: one `op` on four copies of the DUT, each
    held by its own sources in one state, every node `.nodeset` to its transient value
    (which picks the latch's state). Power = -sum over the copy's sources of V x I."""
    from .runs import run_dir
    s0 = conv["index_1"][0]
    vdd = CORNERS[corner]["vdd"]
    b0, a0 = ext(corner, "rise", s0)
    t1 = T_INIT + a0 + LEAK_SETTLE                    # state (1, v, v)
    td = t1 + b0
    t2 = td + a0 + LEAK_SETTLE                        # (1, !v, v)
    tf = t2 + b0
    t3 = tf + a0 + LEAK_SETTLE                        # (0, !v, v)
    td2 = t3 + b0
    t4 = td2 + a0 + LEAK_SETTLE                       # (0, v, v)
    de = [("fall" if v else "rise", s0, td), ("rise" if v else "fall", s0, td2)]
    name = _name(tag, corner, "leak", v)
    w = simulate(dut, corner, name, (0, [("rise", s0, T_INIT), ("fall", s0, tf)]), (v, de),
                 ref_load(conv), t4 + GAP, extra=["wrdata nodes.txt all"])
    states = ((t1, (1, v)), (t2, (1, 1 - v)), (t3, (0, 1 - v)), (t4, (0, v)))
    for at, (c, x) in states:
        check_state(w, vdd, v, dut.inverted, at, f"leakage state CLK={c} D={x}")
    names, rows = _read_all(w.run_dir / "nodes.txt")
    (w.run_dir / "nodes.txt").unlink()
    times = [r[0] * 1e9 for r in rows]
    net = register_nodes(dut.pins, dut.clock, dut.data, dut.output, "vdd", dut.ties,
                         where=f"{dut.netlist}: .subckt {dut.subckt}")
    lines = [f"* seqchar {dut.name} {corner} leakage, stored {v}: DC of four states",
             header(corner).rstrip(), OPTIONS + (f" {dut.options}" if dut.options else ""),
             f".include {Path(dut.netlist).resolve()}"]
    for k, (at, (c, x)) in enumerate(states):
        ren = {"vdd": f"vdd{k}", "clk": f"clk{k}", "d": f"d{k}", "q": f"q{k}"}
        conn = [ren.get(net[p], net[p] if net[p] == "0" else f"{net[p]}{k}") for p in dut.pins]
        lines += [f"Vvdd{k} vdd{k} 0 {vdd}", f"Vclk{k} clk{k} 0 {c * vdd}",
                  f"Vd{k} d{k} 0 {x * vdd}", f"Xs{k} {' '.join(conn)} {dut.subckt}"]
        i = max(j for j, t in enumerate(times) if t <= at)
        for n, val in zip(names, rows[i]):
            if n.startswith("xdut."):
                lines.append(f".nodeset v(xs{k}.{n[5:]})={val:.6g}")
            elif n == "q":
                lines.append(f".nodeset v(q{k})={val:.6g}")
    lines += [".control", "op"]
    for k in range(len(states)):
        lines.append(f"print v(q{k}) i(vvdd{k}) i(vclk{k}) i(vd{k})")
    lines += [".endc", ".end", ""]
    from .runs import run_dir
    rd = run_dir(RUN_KIND, name + "_op")
    log = ngspice("\n".join(lines), rd, "op")
    out = {}
    for k, (at, (c, x)) in enumerate(states):
        got = {g: _print_value(log, f"{g}") for g in (f"v(q{k})", f"i(vvdd{k})", f"i(vclk{k})", f"i(vd{k})")}
        want = vdd if (bool(v) != bool(dut.inverted)) else 0.0
        if abs(got[f"v(q{k})"] - want) > JUDGE_SETTLED * vdd:
            raise ToolError(f"{rd}: the DC solution of state CLK={c} D={x} stored {v} has the "
                            f"output at {got[f'v(q{k})']:.3f} V, want {want:.3f} V")
        p = -(got[f"i(vvdd{k})"] * vdd + got[f"i(vclk{k})"] * c * vdd + got[f"i(vd{k})"] * x * vdd)
        out[(c, x, v)] = p * 1e12                   # pW
    return _item("leak", (v,), out, 2)


def _read_all(path):
    """(names, rows of floats) of an ngspice `wrdata ... all` file (wr_singlescale,
    wr_vecnames)."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [[float(x) for x in l.split()] for l in lines[1:] if l.strip()]
    if any(len(r) != len(names) for r in rows):
        raise ToolError(f"{path}: rows and names differ in length")
    return names, rows


def _print_value(log, name):
    import re
    m = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
    if not m:
        raise ToolError(f"{name} missing from the ngspice output")
    return float(m.group(1))


# ---------------------------------------------------------------- items
def _item(kind, key, value, sims=1):
    return {"kind": kind, "key": key, "value": value, "sims": sims}


def flat(results):
    """Item results (an item returns one result or a list of them) as one list."""
    out = []
    for r in results:
        out += r if isinstance(r, list) else [r]
    return out


def jobs(dut, corner, conv, tag=None, kinds=KINDS):
    """Work items [(function, args)] of one DUT at one corner (every table point, bisection,
    state); run each with function(*args). tag: the run folders' prefix (default the DUT's
    name)."""
    tag = tag or dut.name
    ci1, ci2 = constraint_index(corner)
    base = (dut, corner, conv, tag)
    out = []
    if "maxtran" in kinds:
        out.append((run_maxtran, base))
    if "constraints" in kinds:
        out += [(run_constraints, base + (j, v)) for j in range(len(ci2)) for v in (1, 0)]
    if "mpw" in kinds:
        out += [(run_mpw, base + (k, h)) for k in range(len(ci1)) for h in (True, False)]
    if "passive" in kinds:
        out += [(run_passive, base + (k,)) for k in range(len(conv["index_1"]))]
    if "clkq" in kinds:
        out += [(run_clkq_row, base + (i,)) for i in range(len(conv["index_1"]))]
    if "leak" in kinds:
        out += [(run_leak, base + (v,)) for v in (0, 1)]
    return out


# ---------------------------------------------------------------- reduce
class CharError(RuntimeError):
    """A point at or below the clock's max_transition that could not be characterised."""


def _fill_rows(rows, idx, s_max, what):
    """Rows by clock transition idx: those above s_max repeat the last one at or below it;
    one at or below it that is None is an error."""
    keep = [k for k, s in enumerate(idx) if s <= s_max * (1 + 1e-9)]
    if not keep:
        raise CharError(f"{what}: no table transition at or below max_transition {s_max}")
    last = keep[-1]
    for k in keep:
        if rows[k] is None or (isinstance(rows[k], list) and any(x is None for x in rows[k])):
            raise CharError(f"{what}: not characterised at CLK transition {idx[k]} ns, at or "
                            f"below max_transition {s_max:.4g} ns")
    return [rows[k] if k <= last else rows[last] for k in range(len(idx))], idx[last]


def reduce(dut, corner, conv, results):
    """The data dict of one DUT at one corner from its items' results (module doc)."""
    vdd = CORNERS[corner]["vdd"]
    ci1, ci2 = constraint_index(corner)
    i1, i2 = conv["index_1"], conv["index_2"]
    by = {}
    sims = {}
    for r in flat(results):
        by.setdefault(r["kind"], {})[r["key"]] = r["value"]
        sims[r["kind"]] = sims.get(r["kind"], 0) + r["sims"]
    d = {"cell": dut.name, "clock": dut.clock, "data": dut.data, "output": dut.output,
         "inverted": dut.inverted, "corner": corner, "sims": sims,
         "constraint_index": (ci1, ci2)}
    # leakage
    leak = {}
    for v in (0, 1):
        leak.update(by["leak"][(v,)])
    d["leakage"] = leak
    d["cell_leakage"] = sum(leak.values()) / len(leak)
    p_leak = d["cell_leakage"] * 1e-12
    # max_transition
    mt = by["maxtran"][()]
    d["max_transition"] = mt["max_transition"]
    d["max_transition_resolution"] = mt["resolution"]
    s_max = mt["max_transition"]
    # clk->out 7x7
    pts = by["clkq"]
    rows = []
    for i in range(len(i1)):
        row = [pts[i, j] for j in range(len(i2))]
        rows.append(None if any(not p["ok"] for p in row) else row)
    rows, d["last_clk_transition"] = _fill_rows(rows, i1, s_max, f"{dut.name} {corner} clk->out")
    tabs = {}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        tabs[name] = [[p[name] for p in row] for row in rows]
    for e in ("rise", "fall"):
        tabs[f"{e}_power"] = [[(p[f"q_rails_{e}"] * vdd
                                - i2[j] * 1e-12 * vdd * (abs(p[f"dv_{e}"]) / 2 + p[f"res_{e}"])
                                - p_leak * p[f"w_{e}"]) * 1e12 for j, p in enumerate(row)]
                              for row in rows]
    d["tables"] = tabs
    # passive clock energy and pin capacitances
    pas = [by["passive"][(k,)] for k in range(len(i1))]
    d["clk_power"] = {}
    for stored in (0, 1):
        per = {}
        for e in ("rise", "fall"):
            vals = [None if p["energy"][stored].get(e) is None else
                    (p["energy"][stored][e] - p_leak * p["w"][stored][e]) * 1e12 for p in pas]
            per[e] = _fill_rows(vals, i1, s_max, f"{dut.name} {corner} CLK {e} energy "
                                                 f"(stored {stored})")[0]
        d["clk_power"][stored] = per
    caps = {"clk": {"rise": [], "fall": []}, "d": {"rise": [], "fall": []}}
    for p in pas:
        for pin in ("clk", "d"):
            for e in ("rise", "fall"):
                caps[pin][e] += p[f"{pin}_cap_{e}"]
    for i in range(len(i1)):
        p = pts[i, REF_LOAD_INDEX]
        caps["clk"]["rise"] += p.get("clk_cap_rise", [])
    for pin in ("clk", "d"):
        c = {}
        for e in ("rise", "fall"):
            xs = caps[pin][e]
            c[e] = sum(xs) / len(xs)
            c[f"{e}_range"] = (min(xs), max(xs))
        c["capacitance"] = (c["rise"] + c["fall"]) / 2
        d[f"{pin}_cap"] = c
    # setup / hold (rows: D transition, columns: CLK transition)
    for kind in ("setup", "hold"):
        d[kind] = {}
        for e in ("rise", "fall"):
            cols = [[by[kind][(i, j, e)]["value"] for i in range(len(ci1))] for j in range(len(ci2))]
            cols, _ = _fill_rows(cols, ci2, s_max, f"{dut.name} {corner} {kind} {e}")
            d[kind][e] = [[cols[j][i] for j in range(len(ci2))] for i in range(len(ci1))]
        d[f"{kind}_resolution"] = max(v["resolution"] for v in by[kind].values()
                                      if v.get("value") is not None)
    d["mpw"] = {}
    for which, e in (("high", "rise"), ("low", "fall")):
        vals = [by["mpw"][(k, which)]["value"] for k in range(len(ci1))]
        d["mpw"][e] = _fill_rows(vals, ci1, s_max, f"{dut.name} {corner} min_pulse_width {which}")[0]
    return d


# ---------------------------------------------------------------- Liberty
def when(pins, levels):
    """'!CLK&D&Q_N'-style condition of pins at levels (0/1)."""
    return "&".join(("" if lv else "!") + p for p, lv in zip(pins, levels))


def templates(conv):
    """Library-level template lines for the sequential cells (module doc)."""
    from .charlib import _idx
    ci1, ci2 = constraint_index(corner_of(conv))
    return ["  lu_table_template (constraint_4x4) {",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f'    index_1 ("{_idx(ci1)}");',
            f'    index_2 ("{_idx(ci2)}");',
            "  }",
            "  lu_table_template (mpw_constraint_4x4) {",
            "    variable_1 : constrained_pin_transition;",
            f'    index_1 ("{_idx(ci1)}");',
            "  }",
            "  power_lut_template (passive_power_7) {",
            "    variable_1 : input_transition_time;",
            f'    index_1 ("{_idx(conv["index_1"])}");',
            "  }"]


def _table1(name, tmpl, idx, vals, ind):
    from .charlib import _idx
    return [f"{ind}{name} ({tmpl}) {{", f'{ind}  index_1 ("{_idx(idx)}");',
            f'{ind}  values ("{_idx(vals)}");', f"{ind}}}"]


def liberty_cell(cell, data, conv):
    """Liberty lines of `cell (<cell>) {...}` from reduce()'s data (plus data['width'], um,
    set by the caller as charlib does; footprint from cell.yaml)."""
    from .cells import desc
    from .charlib import _pg, _table, fmt, limits, pin_caps
    from .template import T
    clk, dp, out, inv = data["clock"], data["data"], data["output"], data["inverted"]
    i1, i2 = conv["index_1"], conv["index_2"]
    ci1, ci2 = data["constraint_index"]
    cidx = {"index_1": ci1, "index_2": ci2}
    lk = data["leakage"]
    c = [f"  cell ({cell}) {{", f"    area : {fmt(data['width'] * T.H)};",
         f'    cell_footprint : "{desc(cell)["liberty"]["footprint"]}";',
         f"    cell_leakage_power : {fmt(data['cell_leakage'])};"]
    for (ck, dv, v) in sorted(lk):
        c += ["    leakage_power () {", f"      value : {fmt(lk[ck, dv, v])};",
              f'      when : "{when((clk, dp, out), (ck, dv, v ^ int(inv)))}";', "    }"]
    c += _pg("    ")
    c += ["    ff (IQ, IQN) {", f'      clocked_on : "{clk}";', f'      next_state : "{dp}";', "    }"]
    c += [f"    pin ({out}) {{", '      direction : "output";',
          f'      function : "{"IQN" if inv else "IQ"}";',
          "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
          f"      min_capacitance : {fmt(limits()['min_capacitance'])};",
          f"      max_capacitance : {fmt(limits()['max_capacitance'])};",
          "      timing () {", f'        related_pin : "{clk}";',
          "        timing_sense : non_unate;", "        timing_type : rising_edge;"]
    for t in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        c += _table(t, "delay_7x7", conv, data["tables"][t], "        ")
    c += ["      }", "      internal_power () {", f'        related_pin : "{clk}";']
    for t in ("rise_power", "fall_power"):
        c += _table(t, "power_7x7", conv, data["tables"][t], "        ")
    c += ["      }", "    }"]
    # CLK
    cc = data["clk_cap"]
    c += [f"    pin ({clk}) {{", '      direction : "input";', "      clock : true;",
          "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
          f"      max_transition : {fmt(data['max_transition'])};"]
    c += pin_caps(cc, "      ")
    c += ["      timing () {", f'        related_pin : "{clk}";', "        timing_type : min_pulse_width;"]
    for e in ("rise", "fall"):
        c += _table1(f"{e}_constraint", "mpw_constraint_4x4", ci1, data["mpw"][e], "        ")
    c += ["      }"]
    for stored in (0, 1):
        c += ["      internal_power () {",
              f'        when : "{when((dp, out), (stored, stored ^ int(inv)))}";']
        for e in ("rise", "fall"):
            c += _table1(f"{e}_power", "passive_power_7", i1, data["clk_power"][stored][e], "        ")
        c += ["      }"]
    c += ["    }"]
    # D
    dc = data["d_cap"]
    c += [f"    pin ({dp}) {{", '      direction : "input";',
          "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
          f"      max_transition : {fmt(limits()['max_transition'])};"]
    c += pin_caps(dc, "      ")
    for kind, tt in (("setup", "setup_rising"), ("hold", "hold_rising")):
        c += ["      timing () {", f'        related_pin : "{clk}";', f"        timing_type : {tt};"]
        for e in ("rise", "fall"):
            c += _table(f"{e}_constraint", "constraint_4x4", cidx, data[kind][e], "        ")
        c += ["      }"]
    c += ["    }", "  }"]
    return c


def notes():
    """Comment lines (without /* */) stating the sequential definitions, for the library
    header: everything an independent bench needs to reproduce the figures."""
    return [
        "Sequential cells: clk->out from CLK 50 % to output 50 %, 20-80 % transition; D set up",
        f"long before (its edge, transition index_1[0], ends {D_SETUP:g} ns before the clock edge",
        "starts). setup / hold / min_pulse_width by bisection",
        f"({STEPS} halvings of a bracket that must fail at its low end and pass at its high end):",
        "the smallest D-to-CLK (setup) / CLK-to-D (hold) offset, 50 % to 50 %, or CLK width, at",
        f"which the register takes the right value with clk->out at most {LATE:.0%} over the",
        "reference (the same CLK transition, D set up long before as above, load",
        f"index_2[{REF_LOAD_INDEX}]), ends within {JUDGE_SETTLED:.0%} of VDD of its rail, and makes no",
        f"extra output crossing up to {T_AFTER:g} ns after (1 + {LATE:g}) x the reference (hold:",
        f"also {T_AFTER:g} ns after D has made 95 % of its swing). Pin capacitance: charge from the start",
        "of the pin's edge to its 50 % point / (VDD / 2); D edges with the clock low, each starting",
        f"{T_QUIET:g} ns after the previous clock edge has made {END_FRAC:.0%} of its swing (CLK",
        "passive energy likewise). Entries at CLK transitions above the CLK pin's max_transition",
        "(the register fails there) repeat the last characterised one.",
    ]


# ---------------------------------------------------------------- CLI
def extract_cell(cell):
    """Magic R+C extraction of the cell between taps (as charlib.extract_cells). Returns
    (spice path, width um)."""
    from .extract import between_taps_extracted
    spice, built = between_taps_extracted(cell, f"seqchar_{cell}")
    return spice, built[cell][0].w


def _select(items, points):
    """Items whose kind and leading arguments match one of points ('kind[:a[:b[:c]]]')."""
    if not points:
        return items
    names = {run_clkq: "clkq", run_clkq_row: "clkq", run_passive: "passive", run_leak: "leak",
             run_mpw: "mpw",
             run_maxtran: "maxtran", run_constraints: "constraints"}
    out = []
    for fn, args in items:
        kind = names[fn]
        rest = [str(a) for a in args[4:]]
        rest = [{"True": "high", "False": "low"}.get(a, a) for a in rest]
        for p in points:
            f = p.split(":")
            if f[0] == kind and all(x == y for x, y in zip(f[1:], rest)):
                out.append((fn, args))
                break
    return out


def _show(d, conv):
    i1 = conv["index_1"]
    print(f"  max_transition CLK {d['max_transition']:.4g} ns (resolution "
          f"{d['max_transition_resolution']:.2g}); last characterised {d['last_clk_transition']}")
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        print(f"  {t} (rows CLK transition, columns load):")
        for s, row in zip(i1, d["tables"][t]):
            print(f"    {s:7.4f}: " + " ".join(f"{x:9.5f}" for x in row))
    for kind in ("setup", "hold"):
        for e in ("rise", "fall"):
            print(f"  {kind} {e}_constraint (rows D transition, columns CLK transition), "
                  f"resolution {d[kind + '_resolution'] * 1000:.2f} ps:")
            for s, row in zip(d["constraint_index"][0], d[kind][e]):
                print(f"    {s:7.4f}: " + " ".join(f"{x:9.5f}" for x in row))
    for e in ("rise", "fall"):
        print(f"  min_pulse_width {e} ({'high' if e == 'rise' else 'low'}): "
              + " ".join(f"{x:.5f}" for x in d["mpw"][e]))
    for pin in ("clk", "d"):
        c = d[f"{pin}_cap"]
        print(f"  {pin} cap {c['capacitance']:.5f} pF: rise {c['rise']:.5f} {c['rise_range']}, "
              f"fall {c['fall']:.5f} {c['fall_range']}")
    for stored in (0, 1):
        for e in ("rise", "fall"):
            print(f"  CLK passive {e} (stored {stored}): "
                  + " ".join(f"{x:.5f}" for x in d["clk_power"][stored][e]))
    for k, v in sorted(d["leakage"].items()):
        print(f"  leakage CLK={k[0]} D={k[1]} stored={k[2]}: {v:.2f} pW")
    print(f"  cell_leakage {d['cell_leakage']:.2f} pW")


def _cpu():
    """CPU seconds (user + system) of this process and its finished descendants (the pool's
    workers and their ngspice runs): the cost on an idle machine, whatever else runs."""
    import resource
    return sum(resource.getrusage(w).ru_utime + resource.getrusage(w).ru_stime
               for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def main(argv=None):
    from .charlib import conventions, run_items
    from .cells import of_kind
    ap = argparse.ArgumentParser(prog="python3 -m onslew.seqchar", description=__doc__.split("\n")[0])
    ap.add_argument("--cell", required=True, choices=of_kind("sequential"))
    ap.add_argument("--corner", action="append", choices=list(CORNERS), help="default: all")
    ap.add_argument("--points", action="append", default=[],
                    help="KIND[:a[:b[:c]]] (kinds " + ", ".join(KINDS) + "); default: all")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--liberty", action="store_true", help="print the cell's Liberty lines")
    a = ap.parse_args(argv)
    nl, width = extract_cell(a.cell)
    dut = dut_of(a.cell, nl)
    for corner in a.corner or list(CORNERS):
        conv = conventions(corner)
        items = _select(jobs(dut, corner, conv), a.points)
        t0, c0 = time.time(), _cpu()
        got, _ = run_items([(k, fn, args) for k, (fn, args) in enumerate(items)], a.jobs,
                           label=f"seqchar {a.cell} {corner}")
        res = flat(got[k] for k in range(len(items)))
        dt, cpu = time.time() - t0, _cpu() - c0
        counts = {}
        for r in res:
            n, k = counts.get(r["kind"], (0, 0))
            counts[r["kind"]] = (n + 1, k + r["sims"])
        print(f"seqchar {a.cell} {corner}: {len(items)} items, "
              f"{sum(k for _, k in counts.values())} simulations in {dt:.1f} s on {a.jobs} "
              f"processes, {cpu:.0f} s of CPU; " + ", ".join(f"{kind} {n} items / {k} sims" for kind, (n, k) in counts.items()))
        if a.points:
            for r in res:
                print(f"  {r['kind']} {r['key']}: {r['value']}")
            continue
        d = reduce(dut, corner, conv, res)
        d["width"] = width
        _show(d, conv)
        if a.liberty:
            print("\n".join(liberty_cell(a.cell, d, conv)))


if __name__ == "__main__":
    sys.exit(main())

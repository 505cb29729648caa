"""Characterisation of the sequential cells (positive-edge registers) and their Liberty cell
groups: clk->output 7x7, setup and hold 4x4, min_pulse_width, pin capacitances, leakage per
state, the passive clock energy and the largest clock transition at which the register works.

The same benches run on any register netlist (a DUT): our cells' Magic R+C extractions
(`dut_of(cell, netlist)`) and the kit's flip-flop extracted alone (a DUT given explicitly: its
pins, `ties` {RESET_B: VDD}, output Q, inverted False), for calibration.

The work items and their reduction: onslew.char.seq (jobs, reduce); the Liberty lines:
onslew.views.libwriter (liberty_cell, templates, notes).

Items per DUT and corner (75), longest first: maxtran (one bisection, ~10 runs);
constraints j v (8: CLK transition j, tested capture taking v: one verification run, then
the setup and the hold bisection at each D transition, ~100 runs, or 1 if the register
fails at that clock transition); mpw k high|low (8: a verification run, then one
bisection, ~13 runs); passive k (7 runs), clkq i j (49 runs), leak v (2: a transient and a
DC run each). A run whose first capture fails stops there (clk->out, min_pulse_width:
simulate(check=...)).

Conventions (thresholds, derate, units, the 7x7 indices) come from the kit's Liberty of the
corner (onslew.pdk.conventions); the constraint indices from its template CONSTRAINT_4x4
(onslew.pdk.conventions.kit_lib). Every CLK and D edge is the driver waveform of onslew.sim.driver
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
  - internal energy of an output edge: onslew.char.comb's convention over the window from the start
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

The register characteriser in modules, each importing only those before it:
    seqbench   (this) the definitions, constants, the DUT, conventions, signals, one simulation
    seqjudge   judging a capture, the bisection, the benches' timelines
    seqclkq    clk->out and the CLK max_transition, passive clock energy and pin caps, leakage
    seqcons    setup and hold, min_pulse_width
    seq        the work items (jobs) and their reduction (reduce)
A run of one register alone, printing its tables: python3 -m onslew.pipeline.seqbench.
"""
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from onslew.library.cells import desc
from onslew.library.netlist import subckt_pins
from onslew.pdk import liberty as L
from onslew.pdk.conventions import conventions, kit_lib
from onslew.pdk.spec import CORNERS
from onslew.sim.clkq import register_nodes
from onslew.sim.driver import extent, pwl, shape
from onslew.sim.spice import header, ngspice, OPTIONS, TSTEP_MAX
from onslew.sim.waves import pwl_text, read_wrdata, tran_lines, value_at
from onslew.tools.runs import run_dir, ToolError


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
    d = desc(cell)
    if d["kind"] != "sequential":
        raise ValueError(f"{cell} is a {d['kind']} cell, not sequential")
    return DUT(cell, str(netlist), cell, tuple(subckt_pins(netlist, cell)), d["clock"], d["data"],
               d["output"], bool(d["inverted"]), {})


# ---------------------------------------------------------------- conventions
def constraint_index(corner):
    """(index_1, index_2) of the kit's CONSTRAINT_4x4 template at the corner (D, CLK)."""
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
    """(ns before, ns after) the tn of an edge of `slew` (onslew.sim.driver.extent)."""
    return extent(corner, edge, slew)


@lru_cache(maxsize=None)
def after_frac(corner, edge, slew, frac):
    """ns from an edge's tn to where it has made `frac` of its swing."""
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
    changes (onslew.sim.driver.pwl), clipped to the rails."""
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
        v = v0 * vdd + sum(interp_pts(p, t) - off for off, p in waves)
        out.append((t, min(vdd, max(0.0, v))))
    return out


def interp_pts(p, t):
    """A PWL [(t, v)] at time t (onslew.sim.waves.value_at on its columns)."""
    return value_at([x for x, _ in p], [v for _, v in p], t)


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


def jitter(clk, d, k):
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
    is tiny and the next ones collapse. onslew.sim.spice's retries move the stop time, which
    does not change the step history before the corner; neither did moving every event
    12-37 ps later, minbreak, method=gear, trtol=1 or other tstep values. Moving that one
    edge 3-30 fs did, and so did half the maximum step. Such a run is repeated with every
    edge moved k x JITTER_NS x (1 + its index mod 3) later (k = 1, 2: neighbouring edges
    move apart, the picture changes by at most 0.02 ps), then once with RETRY_TSTEP_MAX.
    tmax: the maximum step of the first attempts (JUDGE_TSTEP_MAX for runs only judged)."""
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
        sigs = jitter(clk, d, jit)
        lines = [f"* seqchar {dut.name} {corner} {name} load={load_pf:g} pF"
                 + (f" (retry {k}: maximum step {tmax}, edges moved {jit} x {JITTER_NS} ns x "
                    "(1 + index mod 3))" if k else ""),
                 header(corner).rstrip(), OPTIONS + (f" {dut.options}" if dut.options else ""),
                 f".include {Path(dut.netlist).resolve()}",
                 f"Vvdd vdd 0 {vdd}",
                 f"Vclk clk 0 PWL({pwl_text(compose(corner, *sigs[0]))})",
                 f"Vd d 0 PWL({pwl_text(compose(corner, *sigs[1]))})",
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

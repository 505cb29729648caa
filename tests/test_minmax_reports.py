"""Every min() and max() of onslew/reports/ whose pick lib/REPORT.md, RELEASE.md or UNMET.md
reports (calibrate, calreport, dlyreport, pairs, seqcal, energy) picks the right one: each test
calls the product function on small synthetic inputs of unequal values, the extreme one first
and last (and, for a worst |residue|, negative and positive), so that a min() and a max() that
changed places make it fail (tests/minmax.py swaps each site; tests/cases/minmax_sites.yaml
names the test that holds it). Tolerances (the greater of rel x |v| and a floor) are checked
just inside and just outside, once where the floor is the greater and once where rel is.

Kitfree: the readers of the kit's Liberty, CDL and conventions and the ngspice run are replaced
by synthetic ones (monkeypatch); no kit, no tool, well under a second. (seqcmp.mismatches'
tolerance: tests/test_seqcmp.py::test_mismatch_tolerance_either_side_where_each_part_is_the_greater.)
"""
import pytest

from onslew.pdk.spec import CORNERS
from onslew.reports import calibrate, calreport, dlyreport, energy, pairs, seqcal
from onslew.reports.pairs import Pair

ORDERS = ("worst last", "worst first")
SIGNS = (+1, -1)


def _ordered(n, step, order, sign):
    """n values of magnitudes step, 2 step, ..., n step, alternating in sign: the greatest
    magnitude last or first (order), of sign `sign`."""
    mags = [step * (k + 1) for k in range(n)]
    w = n - 1
    if order == "worst first":
        mags, w = mags[::-1], 0
    return [sign * (-1) ** (k - w) * m for k, m in enumerate(mags)]


# ---------------------------------------------------------------- calibrate.py
@pytest.mark.kitfree
@pytest.mark.parametrize("kind,fig,v,floor_wins", [
    ("points", "cell_rise", 0.01, True), ("points", "cell_rise", 1.0, False),        # floor 0.5 ps
    ("points", "cap_rise", 1e-4, True), ("points", "cap_rise", 0.01, False),        # floor 0.01 fF
    ("leakage", "A", 10.0, True), ("leakage", "A", 1000.0, False)])                 # floor 0.5 pW
def test_calibration_mismatch_tolerance_is_the_greater_of_rel_and_floor(kind, fig, v, floor_wins):
    """calibrate.calibration_mismatches max#1 (points), max#2 (leakage)."""
    floor = {"cell_rise": 0.0005, "cap_rise": 1e-5, "A": 0.5}[fig]
    tol = floor if floor_wins else 0.01 * v
    assert (floor > 0.01 * v) == floor_wins
    site = "calibrate.py:calibration_mismatches:max#" + ("1" if kind == "points" else "2")
    for sign in SIGNS:
        for f, caught in ((0.9, False), (1.1, True)):
            c = v + sign * f * tol
            if kind == "points":
                fresh = {"typ": {"kit_sch": {"points": {"3,3": {fig: v}}}}}
                com = {"results": {"typ": {"kit_sch": {"points": {"3,3": {fig: c}}}}}}
            else:
                fresh = {"typ": {"kit_sch": {"points": {}, "leakage": {fig: v}}}}
                com = {"results": {"typ": {"kit_sch": {"points": {}, "leakage": {fig: c}}}}}
            bad = calibrate.calibration_mismatches(com, fresh)
            assert bool(bad) == caught, (f"{site}: fresh {v}, committed {c} ({f} x the tolerance "
                                         f"{tol}, {'floor' if floor_wins else 'rel'} the greater): {bad}")


# ---------------------------------------------------------------- calreport.py
CC = calreport.FULL_CORNER
PAIR = Pair("ons_x_1", "kit_x_1", "A", "Y", "negative_unate")
TABLE_POINTS = ("0,0", "6,0", "3,3", "6,6")      # two at the smallest load (j = 0), two above
CAP_KEYS = ("capacitance", "rise_capacitance", "fall_capacitance")
PT0 = "3,3"                                     # onslew.views.verilog.POINT


@pytest.mark.kitfree
@pytest.mark.parametrize("order", ("ascending", "descending", "extremes inside"))
def test_bench_caps_range_is_least_and_greatest(order):
    """calreport.bench_caps min#1, max#1: the range over the points is (least, greatest)."""
    rise = {"ascending": [1.0, 2.0, 3.0], "descending": [3.0, 2.0, 1.0],
            "extremes inside": [2.0, 3.0, 1.0, 2.0]}[order]
    pts = {f"{k},0": {"cap_rise": r, "cap_fall": 10 * r} for k, r in enumerate(rise)}
    b = calreport.bench_caps({"results": {CC: {"kit_sch": {"points": pts}}}}, "kit_sch")
    assert b["rise_capacitance_range"] == (1.0, 3.0), \
        f"calreport.py:bench_caps:min#1/max#1: {b['rise_capacitance_range']} from {rise}"
    assert b["fall_capacitance_range"] == (10.0, 30.0), \
        f"calreport.py:bench_caps:min#1/max#1: {b['fall_capacitance_range']} from {rise} x 10"
    assert b["rise_capacitance"] == pytest.approx(2.0)


def _cal(order, sign):
    """A calibration document of PAIR: the kit's tables all 1.0 (patched kit_tables, below), so
    each table figure is 1 + its residue; kit_ext and kit_sch at TABLE_POINTS with 16 residues
    (point by point, table by table) of 0.2 % to 3.2 %; bench capacitances all 1.0; ons_sch
    at the table centre off kit_sch by 0.1 % to 0.6 % (one per figure)."""
    r = iter(_ordered(16, 0.002, order, sign))
    full = {p: {**{t: 1 + next(r) for t in calreport.TABLES}, "cap_rise": 1.0, "cap_fall": 1.0}
            for p in TABLE_POINTS}
    s = iter(_ordered(len(calreport.CAL_FIGS), 0.001, order, sign))
    sch = {f: full[PT0][f] * (1 + next(s)) for f in calreport.CAL_FIGS}
    leak = {"!A": 1.0, "A": 1.0}
    res = {"kit_ext": {"points": full, "leakage": leak}, "kit_sch": {"points": full, "leakage": leak},
           "ons_ext": {"points": {PT0: dict(full[PT0])}, "leakage": leak},
           "ons_sch": {"points": {PT0: sch}, "leakage": leak}}
    return {"duts": {k: f"the {k} netlist" for k in calreport.DUTS}, "results": {CC: res}}


def _kit_tables(order, sign):
    """calreport.kit_tables' stand-in: tables of 1.0; capacitance figures 1 / (1 + r) so that
    the bench's 1.0 is r off: r of 1 % to 7 % over the seven figures."""
    r = _ordered(7, 0.01, order, sign)
    k = [1 / (1 + x) for x in r]
    cap = dict(zip(CAP_KEYS, k[:3]))
    cap["rise_capacitance_range"], cap["fall_capacitance_range"] = (k[3], k[4]), (k[5], k[6])
    tabs = {t: [[1.0] * 7 for _ in range(7)] for t in calreport.TABLES}
    return lambda pair, corner: (tabs, cap)


@pytest.fixture
def kitless_calreport(monkeypatch):
    """calreport with synthetic kit readers; call with (order, sign) for the kit's tables."""
    idx = {"index_1": [0.01 * (k + 1) for k in range(7)], "index_2": [0.001 * (k + 1) for k in range(7)]}
    monkeypatch.setattr(calreport, "conventions", lambda corner: idx)
    monkeypatch.setattr(calreport, "device_lines", lambda path, cell: ["M1 Y A VSS VSS nmos"])
    monkeypatch.setattr(calreport, "cdl_path", lambda cell: f"cells/{cell}/{cell}.cdl")
    monkeypatch.setattr(calreport, "kit_path", lambda rel: rel)
    monkeypatch.setattr(calreport, "kit_point", lambda pair, corner, point: {"load": 0.001})
    return lambda order, sign: monkeypatch.setattr(calreport, "kit_tables", _kit_tables(order, sign))


@pytest.mark.kitfree
@pytest.mark.parametrize("sign", SIGNS)
@pytest.mark.parametrize("order", ORDERS)
def test_cal_verdicts_measure_the_worst_residue(kitless_calreport, order, sign):
    """calreport.cal_verdicts max#1 (tables: worst 3.2 % of 0.2 .. 3.2 %), max#2 (capacitance:
    worst 7 % of 1 .. 7 %); both past their targets (3 %, 5 %), the least within them."""
    kitless_calreport(order, sign)
    got = calreport.cal_verdicts(PAIR, _cal(order, sign))
    want = []
    for dut in calreport.FULL_DUTS:
        want += [(f"kit_x_1 {dut}: delay and transition tables", 0.03, 0.032, False),
                 (f"kit_x_1 {dut}: input capacitance", 0.05, 0.07, False)]
    assert got == want, f"calreport.py:cal_verdicts:max#1 (tables) / max#2 (capacitance): {got}"


@pytest.mark.kitfree
@pytest.mark.parametrize("xs,worst", [([-0.05, 0.01, 0.02], -0.05), ([0.01, -0.02, 0.05], 0.05),
                                      ([0.05, -0.01], 0.05), ([0.01, -0.05], -0.05)])
def test_signed_worst_is_the_greatest_magnitude_with_its_sign(xs, worst):
    """calreport._signed_worst max#1 (region_table's cells of lib/REPORT.md)."""
    assert calreport._signed_worst(xs) == worst, f"calreport.py:_signed_worst:max#1 of {xs}"


# what render_calibration says of the residues of _cal() (sign +1; -1 flips the worst)
RENDERED = {
    "worst last": {"worst": (3.2, "(6, 6) of fall_transition"), "smallest load": 1.6, "other loads": 3.2,
                   "per table": "cell_rise 2.6 %, cell_fall 2.8 %, rise_transition 3.0 %, "
                                "fall_transition 3.2 %"},
    "worst first": {"worst": (3.2, "(0, 0) of cell_rise"), "smallest load": 3.2, "other loads": 1.6,
                    "per table": "cell_rise 3.2 %, cell_fall 3.0 %, rise_transition 2.8 %, "
                                 "fall_transition 2.6 %"}}


@pytest.mark.kitfree
@pytest.mark.parametrize("sign", SIGNS)
@pytest.mark.parametrize("order", ORDERS)
def test_render_calibration_reports_the_worst(kitless_calreport, order, sign):
    """calreport.render_calibration max#1 (worst residue and where), max#2 (per table), max#3
    (schematic columns' greatest difference, 0.60 %), max#4 (capacitance 7.0 %), max#5
    (smallest load), max#6 (other loads)."""
    kitless_calreport(order, sign)
    one = {"slew": 0.1, "load": 0.004, **{k: 1.0 for _, _, k, _ in calreport.cal_rows("A")}}
    text = "\n".join(calreport.render_calibration(PAIR, {CC: (one, dict(one))}, _cal(order, sign)))
    e = RENDERED[order]
    v, at = e["worst"]
    for name in ("kit_x_1 extracted", "kit_x_1 schematic"):
        want = f"**{name}** (worst {sign * v:+.1f} % at index {at}; per table: {e['per table']}):"
        assert want in text, f"calreport.py:render_calibration:max#1 (worst) / max#2 (per table): {want!r}"
    want = "the two schematic columns differ by at most 0.60 % at every point"
    assert want in text, f"calreport.py:render_calibration:max#3: {want!r}"
    want = f"reproduces the kit's {CC} tables within {v:.1f} % and its input capacitance within 7.0 %"
    assert want in text, f"calreport.py:render_calibration:max#1 / max#4: {want!r}"
    assert "with its input capacitance 7.0 % off" in text, "calreport.py:render_calibration:max#4"
    want = (f"within {e['other loads']:.1f} % at every load but the smallest, and "
            f"{e['smallest load']:.1f} % off at the smallest load")
    assert want in text, f"calreport.py:render_calibration:max#5 (smallest) / max#6 (others): {want!r}"


# ---------------------------------------------------------------- dlyreport.py
@pytest.mark.kitfree
@pytest.mark.parametrize("per_um2", ([0.9, 0.5, 0.7], [0.5, 0.7, 0.9], [0.7, 0.9, 0.5]))
def test_best_kit_is_the_greatest_delay_per_um2(monkeypatch, per_um2):
    """dlyreport.best_kit max#1: the kit's best delay per um2 is its greatest."""
    fam = ["kit_d1", "kit_d2", "kit_d3"]
    monkeypatch.setattr(dlyreport, "family", lambda: fam)
    figs = {dlyreport.CORNERS_R[0]: {k: {"per_um2": v} for k, v in zip(fam, per_um2)}}
    got = dlyreport.best_kit(figs)
    assert got == (fam[per_um2.index(0.9)], 0.9), f"dlyreport.py:best_kit:max#1: {got} of {per_um2}"


# ---------------------------------------------------------------- pairs.py
@pytest.mark.kitfree
@pytest.mark.parametrize("kit_i2", ([0.001, 0.0075, 0.02, 0.05, 0.2], [0.2, 0.05, 0.02, 0.0075, 0.001]))
def test_compare_load_is_the_least_kit_index_above(kit_i2):
    """pairs.compare_load min#1: the kit's least load index above our centre's load (inside our
    range; 0.2 lies past it), whichever order the indices come in."""
    ours = [0.001, 0.003, 0.006, 0.01, 0.03, 0.06, 0.1]
    got = pairs.compare_load(ours, kit_i2, 0.01)
    assert got == 0.02, f"pairs.py:compare_load:min#1: {got} from {kit_i2} above 0.01"
    assert pairs.compare_load(ours, kit_i2, 0.0075) == 0.0075


# ---------------------------------------------------------------- seqcal.py
SC_TABLES = seqcal.CLKQ_TABLES
# the clk->out row at the first CLK transition (sign +1): each table's worst over 3 loads
SEQ_ROW = {"worst last": (-1.5, +3.0, -4.5, +6.0), "worst first": (+6.0, -4.5, +3.0, -1.5)}


def _seqdoc(order, sign):
    """A lib/seqcal.yaml document: the kit's clk->out tables all 1.0 and its constraints 0.0
    (patched kit_tables), so clk->out = 1 + residue (12: 0.5 .. 6 %, at i = 0, j = 0..2, table
    by table) and setup / hold = the difference (6: 3 .. 18 ps)."""
    r = iter(_ordered(12, 0.005, order, sign))
    a = iter(_ordered(6, 0.003, order, sign))
    res = {"clkq": {t: {f"0,{j}": 1 + next(r) for j in range(3)} for t in SC_TABLES},
           "setup": {"rise": {f"0,{j}": next(a) for j in range(3)}, "fall": {}},
           "hold": {"rise": {}, "fall": {f"1,{j}": next(a) for j in range(3)}},
           "failed": []}
    return {"kit_cell": "kit_dff", "results": {d: res for d in seqcal.DUTS}}


@pytest.fixture
def kitless_seqcal(monkeypatch):
    kit = {"clkq": {t: [[1.0] * 7 for _ in range(7)] for t in SC_TABLES},
           **{k: {e: [[0.0] * 4 for _ in range(4)] for e in ("rise", "fall")} for k in ("setup", "hold")}}
    monkeypatch.setattr(seqcal, "kit_tables", lambda: kit)
    idx = {"index_1": [0.01 * (k + 1) for k in range(7)], "index_2": [0.001 * (k + 1) for k in range(7)]}
    monkeypatch.setattr(seqcal, "conventions", lambda corner: idx)
    cons = [0.01, 0.1, 0.3, 0.7]
    monkeypatch.setattr(seqcal, "constraint_index", lambda corner: (cons, cons))


@pytest.mark.kitfree
@pytest.mark.parametrize("sign", SIGNS)
@pytest.mark.parametrize("order", ORDERS)
def test_seqcal_verdicts_and_rows_report_the_worst(kitless_seqcal, order, sign):
    """seqcal.verdicts max#1 (clk->out: 6 % of 0.5 .. 6 %, target 3 %), max#2 (setup and hold:
    18 ps of 3 .. 18 ps, target 10 ps); seqcal.render max#1 (each table's signed worst over
    the loads at a CLK transition)."""
    doc = _seqdoc(order, sign)
    got = seqcal.verdicts(doc)
    want = []
    for dut in seqcal.DUTS:
        want += [(f"kit_dff {dut}: clk->out tables", 0.03, 0.06, False),
                 (f"kit_dff {dut}: setup and hold tables", 0.01, 0.018, False)]
    assert got == want, f"seqcal.py:verdicts:max#1 (clk->out) / max#2 (setup and hold): {got}"
    lines = seqcal.render(doc)
    row = "| 0.01 | " + " | ".join(f"{sign * v:+.1f} %" for v in SEQ_ROW[order]) + " |"
    assert lines.count(row) == len(seqcal.DUTS), f"seqcal.py:render:max#1: no row {row!r}"


# ---------------------------------------------------------------- energy.py
@pytest.mark.kitfree
@pytest.mark.parametrize("a,b,want", [(0.5, 2.5, 3.0), (1.25, 1.75, 0.75), (-1.0, 5.0, 8.0),
                                      (2.5, 9.0, 4.875), (3.5, 3.5, 0.0)])
def test_trapz_integrates_over_the_window_only(a, b, want):
    """energy.trapz max#1 (window start), min#1 (window end): y = t sampled at 0 .. 4, integral
    over [a, b] clipped to the samples (windows beginning and ending inside a sample step, before
    and after the samples)."""
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    got = energy.trapz(t, list(t), a, b)
    assert got == pytest.approx(want, abs=1e-12), \
        f"energy.py:trapz:max#1 (start) / min#1 (end): over [{a}, {b}] {got}, not {want}"


@pytest.mark.kitfree
@pytest.mark.parametrize("first", ("draws", "returns"))
def test_energy_per_cycle_counts_no_charge_a_driver_gets_back(monkeypatch, tmp_path, first):
    """energy.energy_per_cycle max#1: while the clock rises its driver gives I, then gets I back,
    sample by sample (either first); it gives none back, so the figure is VDD x I x period / 2,
    not 0 and not negative (ngspice replaced by these waveforms)."""
    desc = {"clock": "CLK", "data": "D", "output": "Q"}
    monkeypatch.setattr(energy, "desc", lambda cell: desc)
    monkeypatch.setattr(energy, "cdl_pins", lambda cell: ["CLK", "D", "Q", "VDD", "VSS"])
    monkeypatch.setattr(energy, "run_dir", lambda kind, name: tmp_path)
    monkeypatch.setattr(energy, "ngspice", lambda deck, rd, name: None)
    monkeypatch.setattr(energy, "source", lambda corner, v0, edges: "0")     # the deck goes unread
    period = 1000.0 / energy.ENERGY_MHZ
    n = int((1.0 + (energy.WARM + energy.CYCLES + 1) * period) / (period / 1000)) + 1
    t_ns = [k * period / 1000 for k in range(n)]
    i = 1e-6
    s = -1 if first == "draws" else 1          # a source's current is negative while it gives
    w = {"ivdd": [0.0] * n, "iclk": [s * i * (-1) ** k for k in range(n)], "id": [0.0] * n,
         "vclk": [x / t_ns[-1] for x in t_ns], "vd": [0.0] * n}
    monkeypatch.setattr(energy, "read_wrdata", lambda path, names: ([x * 1e-9 for x in t_ns], w))
    got = energy.energy_per_cycle("ons_x_1", "x.spice", "toggle")
    want = CORNERS[energy.TYP]["vdd"] * i * period / 2 * 1e6       # A ns V -> fJ
    assert got == pytest.approx(want, rel=2e-3), \
        f"energy.py:energy_per_cycle:max#1: {got} fJ per cycle, not {want}"

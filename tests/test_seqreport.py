"""lib/REPORT.md's registers beside the kit flip-flop (onslew/reports/seqreport.py): the energy per
cycle it derives from our Liberty is set against a transient of our extracted register
(onslew/reports/energy.py: no code shared with seqreport's figures or the characterisers), and the
when-expression reader is checked against hand-made cases.

Energy (typ, the first corner of onslew.pdk.spec.CORNERS; bench described in onslew/reports/energy.py):
every sequential cell with a compare_with is re-simulated here with onslew.reports.energy on its Magic
extraction between taps (the `spice` fixture), and the committed lib/energy.yaml must reproduce
it within SPEC.yaml gates.committed_liberty_vs_regenerated (rel); a committed copy 1.01 x that
tolerance off either way, and one without a cell or a mode, must fail. The Liberty figure
against the transient is judged within gates.arc_resim_vs_table (rel): the Liberty figure off
by 2, by 1/2 and 1.01 x the tolerance either way, and the toggling and held figures swapped,
must fail. onslew.reports.energy.verdicts() (what onslew/pipeline/unmet.py turns into UNMET.md rows; the rows
themselves are checked there) is recomputed here from seqreport.compare() and the committed
file, and a planted transient turns its verdict either way.
"""
import copy

import pytest

from onslew.reports import energy
from onslew.reports import seqreport
from onslew.pdk.spec import gate

REL = gate("arc_resim_vs_table")["rel"]
REGEN = gate("committed_liberty_vs_regenerated")["rel"]
SEQ = energy.cells()


def test_energy_per_cycle_against_a_transient(spice):
    """Every sequential cell with a compare_with: lib/energy.yaml reproduces a fresh transient,
    and the Liberty figure's tolerance bites on damaged copies (see the module's docstring)."""
    assert SEQ, "no sequential cell has a compare_with"
    committed = energy.read()
    fresh = {cell: {"transient_fj": energy.transient(cell, spice[cell], kind="test_seqreport")}
             for cell in SEQ}
    lib = energy.liberty_fj()
    for cell in SEQ:
        print(f"{cell} {energy.TYP}: Liberty-derived {lib[cell]} fJ, transient "
              f"{fresh[cell]['transient_fj']} fJ, committed {committed.get(cell)}")
    assert energy.mismatches(committed, fresh, REGEN) == []
    for cell in SEQ:
        sim = fresh[cell]["transient_fj"]
        for mode, v in sim.items():
            for f in (1 + 1.01 * REGEN, 1 - 1.01 * REGEN):       # committed copy off either way
                planted = copy.deepcopy(committed)
                planted[cell]["transient_fj"][mode] = v * f
                assert energy.mismatches(planted, fresh, REGEN), (cell, mode, f)
            planted = copy.deepcopy(committed)
            del planted[cell]["transient_fj"][mode]
            assert energy.mismatches(planted, fresh, REGEN), (cell, mode, "missing")
            ours = lib[cell][mode]
            for bad in (2 * ours, ours / 2, v * (1 + 1.01 * REL), v * (1 - 1.01 * REL)):
                assert energy.problems(bad, v), (cell, mode, bad, v)
        assert energy.problems(lib[cell]["D held"], sim["D toggling"])      # the two swapped
        assert energy.problems(lib[cell]["D toggling"], sim["D held"])
        planted = copy.deepcopy(committed)
        del planted[cell]
        assert energy.mismatches(planted, fresh, REGEN), (cell, "missing")
    extra = copy.deepcopy(committed)
    extra["planted_cell"] = copy.deepcopy(committed[SEQ[0]])
    assert energy.mismatches(extra, fresh, REGEN)


def test_energy_verdicts():
    """onslew.reports.energy.verdicts(): one per cell and mode, the figure as UNMET.md words it, the
    deviation |Liberty / transient - 1| as measured text, met within arc_resim_vs_table; a
    planted transient equal to the Liberty figure is met, one 1.01 x the tolerance off is not."""
    committed = energy.read()
    data, _, _ = seqreport.compare()
    want = []
    for cell in SEQ:
        ours = data[cell][energy.TYP][0]
        for mode, key in (("D toggling", "energy_toggle"), ("D held", "energy_held")):
            lib, sim = 1000 * ours[key], committed[cell]["transient_fj"][mode]
            want.append((f"{cell} energy per cycle from the Liberty ({mode}) against a transient",
                         f"{100 * abs(lib / sim - 1):.1f} %", abs(lib - sim) <= REL * abs(sim)))
    got = energy.verdicts()
    print("\n".join(map(str, got)))
    assert got == want and len(got) == 2 * len(SEQ) > 0
    assert energy.verdicts(committed) == got
    lib = energy.liberty_fj()
    for k, (cell, mode) in enumerate((c, m) for c in SEQ for m in energy.MODES):
        for sim, met in ((lib[cell][mode], True), (lib[cell][mode] / (1 + 1.01 * REL), False),
                         (lib[cell][mode] / (1 - 1.01 * REL), False)):
            planted = copy.deepcopy(committed)
            planted[cell]["transient_fj"][mode] = sim
            v = energy.verdicts(planted)
            assert v[k][2] is met and v[:k] + v[k + 1:] == got[:k] + got[k + 1:], (cell, mode, sim)
            if met:
                assert v[k][1] == "0.0 %"
    planted = copy.deepcopy(committed)
    del planted[SEQ[0]]
    with pytest.raises(KeyError, match="python3 -m onslew.reports.energy"):
        energy.verdicts(planted)


@pytest.mark.kitfree
def test_when_reader():
    st = {"CLK": 1, "D": 0, "Q": 1, "Q_N": 0, "RESET_B": 1}
    assert seqreport.when_true("CLK&!D", st) and seqreport.when_true("(D * RESET_B) + Q", st)
    assert not seqreport.when_true("!CLK | D", st) and not seqreport.when_true("D*Q", st)
    with pytest.raises(ValueError, match="not a pin"):
        seqreport.when_true("X&CLK", st)


# -- D to output, hold and their verdicts (kitfree: a register written here) ---------------------

def _register(clkq, setup, hold, inverted, name="reg"):
    """A one-cell library: a register whose output is IQN (inverted) or IQ, with scalar clk->out
    {rise, fall}, setup and hold {rise, fall} (D's edge) tables."""
    from onslew.pdk import liberty as L
    tab = lambda g, v: f'{g} (scalar) {{ values ("{v}"); }}'  # noqa: E731
    text = f"""library (t) {{
  cell ({name}) {{
    area : 10; cell_leakage_power : 1;
    ff (IQ, IQN) {{ clocked_on : "CLK"; next_state : "D"; }}
    pin (CLK) {{ direction : input; capacitance : 0.002; clock : true; }}
    pin (D) {{ direction : input; capacitance : 0.001;
      timing () {{ related_pin : "CLK"; timing_type : setup_rising;
        {tab("rise_constraint", setup["rise"])} {tab("fall_constraint", setup["fall"])} }}
      timing () {{ related_pin : "CLK"; timing_type : hold_rising;
        {tab("rise_constraint", hold["rise"])} {tab("fall_constraint", hold["fall"])} }}
    }}
    pin (Q) {{ direction : output; function : "{'IQN' if inverted else 'IQ'}";
      timing () {{ related_pin : "CLK"; timing_type : rising_edge;
        {tab("cell_rise", clkq["rise"])} {tab("cell_fall", clkq["fall"])} }}
    }}
  }}
}}"""
    return L.parse(text)


def _figs(clkq, setup, hold, inverted):
    return seqreport.register_figures(_register(clkq, setup, hold, inverted), "reg", "CLK", "D", "Q",
                                      {}, 1.2, 0.15, 0.006, 2.0)


@pytest.mark.parametrize("inverted", [True, False])
@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.kitfree
def test_d_to_out_pairs_each_d_edge_with_the_output_edge_it_makes(inverted, order):
    """D rising makes an inverted output fall and a plain one rise. Unequal figures, in both
    orders: D-to-out of each D edge is its setup plus that output edge's clk->out, the worse is
    the greater of the two (not worse setup + worse clk->out, nor the lesser), and hold's worse
    is the greater."""
    a, b = (0.3, 0.1), (0.1, 0.3)
    clkq = dict(zip(("rise", "fall"), a if order else b))
    setup = dict(zip(("rise", "fall"), (0.05, 0.2) if order else (0.2, 0.05)))
    hold = dict(zip(("rise", "fall"), (-0.02, 0.07) if order else (0.07, -0.02)))
    f = _figs(clkq, setup, hold, inverted)
    made = {"rise": "fall", "fall": "rise"} if inverted else {"rise": "rise", "fall": "fall"}
    for e in ("rise", "fall"):
        assert f[f"d_to_q_{e}"] == pytest.approx(setup[e] + clkq[made[e]]), (e, f)
    assert f["d_to_q"] == pytest.approx(max(setup[e] + clkq[made[e]] for e in ("rise", "fall")))
    assert f["d_to_q"] > min(f["d_to_q_rise"], f["d_to_q_fall"])
    assert f["hold"] == pytest.approx(0.07)


@pytest.mark.kitfree
def test_output_inverted_refuses_what_it_cannot_read():
    from onslew.pdk import liberty as L
    lib = _register({"rise": 0.1, "fall": 0.1}, {"rise": 0, "fall": 0}, {"rise": 0, "fall": 0}, True)
    c = lib.one("cell", "reg")
    assert seqreport.output_inverted(c, "D", "Q") is True
    with pytest.raises(ValueError, match="next_state"):
        seqreport.output_inverted(c, "CLK", "Q")
    bad = L.parse('library (t) { cell (r) { pin (Q) { direction : output; function : "IQ"; } } }')
    with pytest.raises(ValueError, match="ff"):
        seqreport.output_inverted(bad.one("cell", "r"), "D", "Q")


def _data(d_to_q_ours, d_to_q_kit, hold):
    """compare()'s data for every compared register: {cell: {corner: (ours, kit)}}."""
    from onslew.pdk.spec import CORNERS
    return {cell: {c: ({"d_to_q": d_to_q_ours[c], "hold": hold[c]}, {"d_to_q": d_to_q_kit[c]})
                   for c in CORNERS} for cell in energy.cells()}


@pytest.mark.kitfree
def test_verdicts_judge_each_corner_and_hold_just_past_the_limit():
    """One corner of sdff_targets.d_to_out_corners just past d_to_out_ratio_max, the others just
    inside, each in turn: that corner's verdict alone fails; hold 1.001 x hold_ns_max fails at
    the typical corner and 0.999 x passes; CLK capacitance is never met (not measured)."""
    from onslew.pdk.spec import CORNERS, spec
    t = spec()["sdff_targets"]
    typ = next(iter(CORNERS))
    lim, hmax = t["d_to_out_ratio_max"], t["hold_ns_max"]
    kit = {c: 0.5 for c in CORNERS}
    for bad in t["d_to_out_corners"]:
        for hf in (0.999, 1.001):
            ours = {c: 0.5 * lim * (1.001 if c == bad else 0.999) for c in CORNERS}
            vs = seqreport.verdicts(_data(ours, kit, {c: hmax * (hf if c == typ else 9) for c in CORNERS}))
            for cell, fig, target, got, met in vs:
                if fig.startswith("D->"):
                    assert met == (f", {bad}, " not in fig), (bad, fig, got)
                elif fig.startswith("hold"):
                    assert met == (hf < 1) and target == hmax, (fig, got)
                else:
                    assert fig.startswith("CLK capacitance") and not met and got == "not measured"
            assert {f.split(", ")[1] for _, f, _, _, _ in vs if f.startswith("D->")} == set(t["d_to_out_corners"])


@pytest.mark.kitfree
def test_verdicts_refuse_a_missing_corner_or_another_kit_cell(monkeypatch):
    """A corner of d_to_out_corners the data does not hold, and a register compared with another
    cell than SPEC's compare_with, are errors, never verdicts."""
    from onslew.pdk.spec import CORNERS, spec
    t = spec()["sdff_targets"]
    data = _data({c: 0.1 for c in CORNERS}, {c: 0.5 for c in CORNERS}, {c: 0.0 for c in CORNERS})
    for by_corner in data.values():
        del by_corner[t["d_to_out_corners"][-1]]
    with pytest.raises(ValueError, match=t["d_to_out_corners"][-1]):
        seqreport.verdicts(data)
    real = seqreport.desc
    monkeypatch.setattr(seqreport, "desc", lambda c: {**real(c), "compare_with": {
        **real(c)["compare_with"], "cell": "nokit_dff"}})
    with pytest.raises(ValueError, match="compare_with"):
        seqreport.verdicts(_data({c: 0.1 for c in CORNERS}, {c: 0.5 for c in CORNERS},
                                 {c: 0.0 for c in CORNERS}))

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

"""The Liberty gate itself (onslew.pdk.liberty.compare, SPEC.yaml
gates.committed_liberty_vs_regenerated) on small libraries written here, and the editor of the
case c-libgate (tests/libedit.py). No kit, no simulation: well under a second.

The gate: every entry of the committed file against the regenerated one. Text (function,
direction, timing_sense, timing_type, related_pin, when, clock, ff's next_state and clocked_on,
template names, the header's units) equal; a number within `rel` of the regenerated one; a time
(a delay, transition or constraint table, a transition index, max_transition) within `rel` or
`abs_ns`, whichever is larger. Checked here:
  - each kind of text edit fails, naming cell, pin and attribute; the unedited copy passes;
  - each kind of number just past its limit on each side fails and just inside passes: a time
    where the relative limit is the larger, a time where the absolute floor is, a capacitance,
    a capacitance range entry, an energy, a leakage, a load index (pF: no floor) and a
    transition index (ns: the floor); the floor in ps where the library's time_unit is 1ps;
  - in a library of two cells with two pins each, one entry off fails alone and the rest pass;
  - an entry in one file only fails, either way; two timing groups relabelled as each other
    fail on timing_type even where their tables are equal;
  - garbled, truncated, empty or missing input, and a library of no cell, are errors.
The case c-libgate on the committed and the regenerated typ Liberty: tests/test_views_liberty.py
(test_libgate_case); here its editor on the committed file, each edit changing only what it names.
"""
import pytest
import yaml

from onslew import ROOT
from onslew.pdk import liberty as L
from onslew.pdk.spec import SpecError, case_dir, gate

import libedit

GATE = gate("committed_liberty_vs_regenerated")
REL, ABS = float(GATE["rel"]), float(GATE["abs_ns"])

LIB = """/* a library written for the gate's tests */
library (gatetest) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.1");
  }
  lu_table_template (con_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.5");
    index_2 ("0.02, 0.5");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.1");
  }
  cell (inv) {
    area : 7.2576;
    cell_leakage_power : 60.0952;
    leakage_power () {
      value : 40.6578;
      when : "!A";
    }
    leakage_power () {
      value : 79.5327;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.01, 1.0", "0.2, 2.0");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.002, 0.003", "0.004, 0.005");
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5;
      capacitance : 0.002;
      rise_capacitance_range (0.0018, 0.0022);
    }
  }
  cell (ff) {
    area : 50.8;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.012;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (con_2x2) {
          values ("0.05, 0.06", "0.07, 0.08");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (con_2x2) {
          values ("0.05, 0.06", "0.07, 0.08");
        }
      }
    }
  }
}
"""

TEXT_EDITS = [
    ({"cell": "inv", "pin": "Y", "attribute": "function", "from": "!A", "to": "A"}, "inv/Y/function"),
    ({"cell": "inv", "pin": "Y", "timing_related_pin": "A", "attribute": "timing_sense",
      "from": "negative_unate", "to": "positive_unate"}, "inv/Y/timing(related_pin=A,timing_type=combinational)/timing_sense"),
    ({"cell": "inv", "pin": "A", "attribute": "direction", "from": "input", "to": "output"}, "inv/A/direction"),
    ({"cell": "inv", "pin": "Y", "timing_related_pin": "A", "attribute": "related_pin", "from": "A", "to": "B"}, "inv/Y/timing[0]/related_pin"),
    ({"cell": "inv", "pin": "Y", "timing_related_pin": "A", "attribute": "timing_type",
      "from": "combinational", "to": "rising_edge"}, "inv/Y/timing[0]/timing_type"),
    ({"cell": "ff", "attribute": "next_state", "from": "D", "to": "!D"}, "ff/ff(IQ,IQN)/next_state"),
    ({"cell": "ff", "attribute": "clocked_on", "from": "CLK", "to": "!CLK"}, "ff/ff(IQ,IQN)/clocked_on"),
    ({"cell": "ff", "pin": "CLK", "attribute": "clock", "from": "true", "to": "false"}, "ff/CLK/clock"),
    ({"cell": "ff", "pin": "D", "exchange_timing_type": ["setup_rising", "hold_rising"]}, "ff/D/timing[0]/timing_type"),
]


def edited(edit, text=LIB):
    return L.parse(libedit.apply(text, edit))


@pytest.mark.kitfree
def test_unedited_passes():
    assert L.compare(L.parse(LIB), L.parse(LIB), REL, ABS) == []


@pytest.mark.kitfree
@pytest.mark.parametrize("edit,path", TEXT_EDITS, ids=[e[1] for e in TEXT_EDITS])
def test_text_edit_fails(edit, path):
    bad = L.compare(edited(edit), L.parse(LIB), REL, ABS)
    assert path in [b[0] for b in bad], bad
    cell, pin = edit["cell"], edit.get("pin")
    assert all(b[0].startswith(f"{cell}/{pin + '/' if pin else ''}") for b in bad), bad


@pytest.mark.kitfree
def test_when_and_template_edits_fail():
    """A leakage state's `when` (the group's name: it is then missing on each side, and wrong
    by position) and a table's template name."""
    text = LIB.replace('when : "A";', 'when : "B";')
    bad = {b[0] for b in L.compare(L.parse(text), L.parse(LIB), REL, ABS)}
    assert {"inv/leakage_power[1]/when", "inv/leakage_power(when=A)/value",
            "inv/leakage_power(when=B)/value"} <= bad, bad
    text = LIB.replace("cell_rise (delay_2x2)", "cell_rise (con_2x2)")
    bad = L.compare(L.parse(text), L.parse(LIB), REL, ABS)
    assert [b[0] for b in bad] == ["inv/Y/timing(related_pin=A,timing_type=combinational)/cell_rise/template"], bad


@pytest.mark.kitfree
def test_relabelled_groups_with_equal_tables_fail():
    """Setup and hold here hold the same table: the exchange is caught on timing_type alone."""
    bad = L.compare(edited(TEXT_EDITS[-1][0]), L.parse(LIB), REL, ABS)
    assert sorted(b[0] for b in bad) == ["ff/D/timing[0]/timing_type", "ff/D/timing[1]/timing_type"], bad


# (path, the value in LIB, the limit it is held to: 'rel', 'abs')
NUMBERS = [
    ("inv/Y/timing(related_pin=A,timing_type=combinational)/cell_rise/values[1][1]", 2.0, "rel"),     # time, rel larger
    ("inv/Y/timing(related_pin=A,timing_type=combinational)/cell_rise/values[0][0]", 0.01, "abs"),    # time, floor larger
    ("ff/D/timing(related_pin=CLK,timing_type=hold_rising)/rise_constraint/values[1][0]", 0.07, "rel"),  # constraint
    ("inv/A/max_transition", 2.5, "rel"),
    ("inv/A/capacitance", 0.002, "rel"),                    # pF: 0.0005 would be 25 %
    ("ff/CLK/capacitance", 0.012, "rel"),
    ("inv/A/rise_capacitance_range[0]", 0.0018, "rel"),
    ("inv/Y/internal_power(related_pin=A)/rise_power/values[0][0]", 0.002, "rel"),   # energy
    ("inv/leakage_power(when=!A)/value", 40.6578, "rel"),
    ("inv/area", 7.2576, "rel"),
    ("lu_table_template(delay_2x2)/index_2[0]", 0.001, "rel"),                    # a load index
    ("lu_table_template(delay_2x2)/index_1[0]", 0.02, "abs"),                     # a transition index
]


def _with(path, value):
    """(LIB parsed with the one number at path set to value, its value in LIB)."""
    lib = L.parse(LIB)
    base = L.entries(lib)[path][0]
    *groups, leaf = path.split("/")
    node = lib
    for part in groups:
        node = _child(node, part)
    name, _, idx = leaf.partition("[")
    for i, (k, v) in enumerate(node.attrs):
        if k == name:
            node.attrs[i] = (k, repr(value))
            return lib, base
    for i, (k, args) in enumerate(node.complex):
        if k == name:
            nums = [L.numbers(a) for a in args]
            if name == "values":
                r, c = (int(x) for x in idx.rstrip("]").split("]["))
                nums[r][c] = value
                node.complex[i] = (k, [", ".join(repr(x) for x in row) for row in nums])
            else:
                flat = [x for row in nums for x in row]
                flat[int(idx.rstrip("]"))] = value
                node.complex[i] = (k, [", ".join(repr(x) for x in flat)])
            return lib, base
    raise KeyError(path)


def _child(node, label):
    """The sub-group of node whose entries() label is label."""
    for s in node.groups:
        if label in (s.args[0] if s.kind in L.NAMED and s.args else None,
                     f"{s.kind}({','.join(f'{a}={s.attr(a).strip()}' for a in L.IDENTITY.get(s.kind, ()) if s.attr(a) is not None)})",
                     s.kind, f"{s.kind}({','.join(s.args)})"):
            return s
    raise KeyError(label)


@pytest.mark.kitfree
@pytest.mark.parametrize("path,value,limit", NUMBERS, ids=[n[0].split("/")[-1] + "@" + n[0].split("/")[0] for n in NUMBERS])
def test_number_just_past_its_limit_fails(path, value, limit):
    ref = L.parse(LIB)
    assert L.entries(ref)[path][0] == value
    tol = REL * abs(value) if limit == "rel" else ABS
    assert (limit == "abs") == (ABS > REL * abs(value) and L.entries(ref)[path][1] == "time")
    for sign in (+1, -1):
        for f, caught in ((0.99, False), (1.01, True)):
            lib, _ = _with(path, value + sign * f * tol)
            bad = L.compare(lib, ref, REL, ABS)
            assert [b[0] for b in bad] == ([path] if caught else []), (sign, f, bad)


@pytest.mark.kitfree
def test_capacitance_within_the_old_floor_fails():
    """0.0004 pF off a 0.002 pF pin (20 %): inside 0.0005, the floor that is for times alone."""
    lib, _ = _with("inv/A/capacitance", 0.0024)
    assert [b[0] for b in L.compare(lib, L.parse(LIB), REL, ABS)] == ["inv/A/capacitance"]


@pytest.mark.kitfree
def test_floor_in_the_library_time_unit():
    """time_unit 1ps: the 0.5 ps floor is 0.5 in the file's numbers."""
    ps = LIB.replace('time_unit : "1ns";', 'time_unit : "1ps";').replace('"0.01, 1.0"', '"10.0, 1000.0"')
    ref = L.parse(ps)
    path = "inv/Y/timing(related_pin=A,timing_type=combinational)/cell_rise/values[0][0]"
    for d, caught in ((0.49, False), (0.51, True), (-0.51, True)):
        lib = L.parse(ps.replace('"10.0, 1000.0"', f'"{10.0 + d}, 1000.0"'))
        assert bool(L.compare(lib, ref, REL, ABS)) == caught, d
    assert L.compare(L.parse(LIB), ref, REL, ABS)      # the unit itself is compared
    with pytest.raises(L.LibertyError):
        L.compare(ref, L.parse(ps.replace('"1ps"', '"1 parsec"')), REL, ABS)


@pytest.mark.kitfree
def test_one_of_many_fails_alone():
    """Two cells, several pins: one pin's capacitance 2 % off, in each cell in turn; the rest pass."""
    for path in ("inv/A/capacitance", "ff/D/capacitance"):
        v = L.entries(L.parse(LIB))[path][0]
        lib, _ = _with(path, v * 1.02)
        assert [b[0] for b in L.compare(lib, L.parse(LIB), REL, ABS)] == [path]


@pytest.mark.kitfree
def test_entry_in_one_file_only_fails_either_way():
    less = LIB.replace("      max_transition : 2.5;\n", "")
    assert L.compare(L.parse(less), L.parse(LIB), REL, ABS) == [("inv/A/max_transition", None, 2.5)]
    assert L.compare(L.parse(LIB), L.parse(less), REL, ABS) == [("inv/A/max_transition", 2.5, None)]
    number_for_text = LIB.replace('function : "!A";', 'function : "0";')
    assert [b[0] for b in L.compare(L.parse(number_for_text), L.parse(LIB), REL, ABS)] == ["inv/Y/function"]


@pytest.mark.kitfree
def test_garbled_or_missing_input_is_an_error(tmp_path):
    ok = tmp_path / "ok.lib"
    ok.write_text(LIB)
    for name, text in (("truncated", LIB[: len(LIB) // 2]), ("empty", ""), ("garbled", LIB.replace(";", "", 3)),
                       ("no cell", 'library (x) {\n  time_unit : "1ns";\n}\n')):
        p = tmp_path / f"{name.replace(' ', '_')}.lib"
        p.write_text(text)
        for a, b in ((p, ok), (ok, p)):
            with pytest.raises(L.LibertyError):
                L.compare(a, b, REL, ABS)
    with pytest.raises(FileNotFoundError):
        L.compare(tmp_path / "missing.lib", ok, REL, ABS)


# ---------------------------------------------------------------- the case's editor
@pytest.mark.kitfree
def test_editor_changes_only_what_it_names():
    for edit, _ in TEXT_EDITS:
        out = libedit.apply(LIB, edit)
        changed = [(a, b) for a, b in zip(LIB.splitlines(), out.splitlines()) if a != b]
        assert len(out.splitlines()) == len(LIB.splitlines())
        assert 1 <= len(changed) <= 2, (edit, changed)
    out = libedit.apply(LIB, {"cell": "inv", "pin": "A", "attribute": "capacitance", "scale": 1.02})
    assert [b for b in zip(LIB.splitlines(), out.splitlines()) if b[0] != b[1]] == \
        [("      capacitance : 0.002;", "      capacitance : 0.00204;")]
    out = libedit.apply(LIB, {"cell": "ff", "pin": "D", "timing_type": "hold_rising",
                              "attribute": "rise_constraint", "scale": 2})
    changed = [b for b in zip(LIB.splitlines(), out.splitlines()) if b[0] != b[1]]
    assert changed == [('          values ("0.05, 0.06", "0.07, 0.08");',
                        '          values ("0.1, 0.12", "0.14, 0.16");')], changed
    assert [b[0] for b in L.compare(L.parse(out), L.parse(LIB), REL, ABS)] == [
        f"ff/D/timing(related_pin=CLK,timing_type=hold_rising)/rise_constraint/values[{r}][{c}]"
        for r in (0, 1) for c in (0, 1)]


@pytest.mark.kitfree
@pytest.mark.parametrize("edit", [
    {"cell": "nand2", "pin": "Y", "attribute": "function", "to": "A"},           # no such cell
    {"cell": "inv", "pin": "Z", "attribute": "function", "to": "A"},             # no such pin
    {"cell": "inv", "pin": "Y", "attribute": "function", "from": "A", "to": "!A"},   # from is not there
    {"cell": "inv", "pin": "Y", "attribute": "footprint", "to": "x"},            # no such attribute
    {"cell": "inv", "pin": "Y", "timing_related_pin": "B", "attribute": "timing_sense", "to": "x"},
    {"cell": "ff", "pin": "D", "attribute": "timing_type", "to": "x"},           # two of them
    {"cell": "inv", "pin": "A", "attribute": "direction", "scale": 2},           # no number
    {"cell": "inv", "pin": "A", "attribute": "direction", "to": "x", "colour": "red"},   # unknown key
    {"cell": "ff", "pin": "D", "exchange_timing_type": ["setup_rising", "removal_rising"]},
    {"pin": "A", "attribute": "direction", "to": "x"},                            # no cell
], ids=lambda e: str(e)[:50])
def test_editor_refuses_what_the_file_does_not_hold(edit):
    with pytest.raises(libedit.EditError):
        libedit.apply(LIB, edit)


@pytest.mark.kitfree
def test_case_edits_on_the_committed_file():
    """The case's edits (../shared/cases/c-libgate/edits.yaml) applied to the committed typ
    Liberty, each compared with the committed file itself: each edit fails naming its cell, pin
    and attribute, the unedited copy passes, as the case says. (Against the regenerated file,
    the case as .ci/run runs it: tests/test_views_liberty.py::test_libgate_case.)"""
    base = ROOT / yaml.safe_load((case_dir("c-libgate") / "edits.yaml").read_text())["base"]
    results = libedit.run_case(base, REL, ABS)
    assert len(results) > 1
    for eid, want, got, wrong in results:
        assert (got, wrong) == (want, []), eid


@pytest.mark.kitfree
def test_missing_case_is_an_error(tmp_path, monkeypatch):
    """Without ../shared/cases/c-libgate/ the case cannot run: an error, never a pass."""
    monkeypatch.setenv("ONSLEW_CASES", str(tmp_path))
    with pytest.raises(SpecError, match="nocase"):
        libedit.run_case(ROOT / "lib" / "onslew_typ_1p20V_25C.lib", REL, ABS)
    (tmp_path / "c-libgate").mkdir()
    (tmp_path / "c-libgate" / "README.md").write_text("a case without its edits\n")
    with pytest.raises(FileNotFoundError):
        libedit.run_case(ROOT / "lib" / "onslew_typ_1p20V_25C.lib", REL, ABS)
    (tmp_path / "c-libgate" / "edits.yaml").write_text("base: lib/onslew_typ_1p20V_25C.lib\nedits: []\n")
    with pytest.raises(libedit.EditError):
        libedit.run_case(ROOT / "lib" / "onslew_typ_1p20V_25C.lib", REL, ABS)

"""The library is its cell folders: onslew.library.cells reads and validates cells/*/cell.yaml (a bad
file is a clear error naming it), and nothing in onslew/, flow/ or tests/ names a cell."""
import re

import pytest
import yaml

from onslew import ROOT
from onslew.library.cells import CellError, Library, chain_cell, check_library, desc, names, tap
from onslew.pdk.spec import brief_items, CORNERS

pytestmark = pytest.mark.kitfree    # reads only the repository: runs without the kit

SCANNED = ("onslew", "flow", "tests")


# -- the real library ------------------------------------------------------------------------

def test_library_is_valid():
    cells = check_library()
    from onslew.library.cells import LIB
    assert cells == sorted(p.parent.name for p in LIB.root.glob("*/cell.yaml"))
    assert desc(tap())["kind"] == "physical" and desc(tap())["role"] == "tap"
    assert desc(chain_cell())["liberty"]["function"] == "!A"


# -- planted bad descriptions ----------------------------------------------------------------

GOOD = {
    "t_tap": {"kind": "physical", "role": "tap", "summary": "tap", "lef_class": "CORE WELLTAP",
              "liberty": {"footprint": "tap", "attrs": {"dont_use": "true"}}},
    "t_inv": {"kind": "combinational", "summary": "inv",
              "liberty": {"footprint": "inv", "function": "!A", "sense": "negative_unate"},
              "damage": [{"what": "swap_labels", "pins": ["A", "Y"], "caught_by": ["lvs"]}]},
    "t_reg": {"kind": "sequential", "summary": "reg", "clock": "CLK", "data": "D", "output": "Q",
              "inverted": False, "nets": ["X"], "liberty": {"footprint": "dff"}},
}


def library(tmp_path, edit=None):
    """A cells folder holding GOOD, with edit(descs) applied first."""
    import copy
    descs = copy.deepcopy(GOOD)
    if edit:
        edit(descs)
    for cell, d in descs.items():
        (tmp_path / cell).mkdir(parents=True, exist_ok=True)
        (tmp_path / cell / "cell.yaml").write_text(yaml.safe_dump(d))
    return Library(tmp_path)


def test_good_planted_library(tmp_path):
    lib = library(tmp_path)
    assert lib.check_library() == ["t_inv", "t_reg", "t_tap"]
    assert lib.tap() == "t_tap" and lib.fillers() == []
    assert lib.of_kind("sequential") == ["t_reg"] and lib.signal_cells() == ["t_inv", "t_reg"]
    assert lib.view_order() == ["t_inv", "t_tap", "t_reg"]
    assert lib.damage("t_inv")[0]["args"] == {"pins": ["A", "Y"]}
    assert lib.damage("t_inv")[0]["brief"] is None


FAULT_IDS = [it["id"] for it in brief_items("fault")]
CORNER0 = next(iter(CORNERS))
OTHER_ID = brief_items("cell")[0]["id"]          # an item of the brief that is not a fault


def test_damage_entry_names_a_fault_of_the_brief(tmp_path):
    """`brief: <id>` of a fault of spec/BRIEF.yaml is kept as the entry's "brief", and it is no
    argument of the fault function."""
    assert FAULT_IDS, "spec/BRIEF.yaml lists no fault"

    def edit(d):
        d["t_inv"]["damage"][0]["brief"] = FAULT_IDS[-1]
    lib = library(tmp_path, edit)
    lib.check_library()
    e = lib.damage("t_inv")[0]
    assert e["brief"] == FAULT_IDS[-1] and e["args"] == {"pins": ["A", "Y"]}, e


def test_damage_entry_fails_at(tmp_path):
    """`fails_at` is kept as the entry's corners in SPEC.yaml's order and is no argument of the
    fault function; without it, an entry fails at every corner."""
    last, first = list(CORNERS)[-1], CORNER0

    def edit(d):
        d["t_inv"]["damage"].append({"what": "swap_labels", "pins": ["A", "Y"], "caught_by": ["lvs", "sim"],
                                     "fails_at": [last, first]})
    lib = library(tmp_path, edit)
    plain, one = lib.damage("t_inv")
    assert plain["fails_at"] == list(CORNERS)
    assert one["fails_at"] == [first, last] and one["args"] == {"pins": ["A", "Y"]}, one


def _brief(value):
    return _damage({"what": "swap_labels", "pins": ["A", "Y"], "caught_by": ["lvs"], "brief": value})


def _set(cell, key, value):
    def edit(d):
        if value is None:
            del d[cell][key]
        else:
            d[cell][key] = value
    return edit


def _damage(entry):
    def edit(d):
        d["t_inv"]["damage"] = [entry]
    return edit


BAD = {
    "unknown kind": ("t_inv", _set("t_inv", "kind", "gate"), "unknown kind `gate`"),
    "missing key": ("t_inv", _set("t_inv", "summary", None), "missing key `summary`"),
    "kind key missing": ("t_reg", _set("t_reg", "clock", None), "a sequential cell needs the key `clock`"),
    "footprint missing": ("t_reg", _set("t_reg", "liberty", {}), "a sequential cell needs `liberty: {footprint: ...}`"),
    "liberty key missing": ("t_inv", _set("t_inv", "liberty", {"footprint": "inv", "sense": "x"}),
                            "needs `liberty: {function: ...}`"),
    "unknown key": ("t_tap", _set("t_tap", "lef_clas", "CORE"), "unknown key(s) lef_clas"),
    "unknown role": ("t_tap", _set("t_tap", "role", "well"), "unknown role `well`"),
    "unknown fault": ("t_inv", _damage({"what": "melt", "caught_by": ["drc"]}),
                      "`melt` is not a fault of onslew.library.damage"),
    "unknown step": ("t_inv", _damage({"what": "swap_labels", "pins": ["A", "Y"], "caught_by": ["xor"]}),
                     "unknown step(s) ['xor']"),
    "missing argument": ("t_inv", _damage({"what": "m1_spacing_cut", "caught_by": ["drc"]}),
                         "missing ['pin']"),
    "unknown argument": ("t_inv", _damage({"what": "cut_net", "mark": "m", "net": "X",
                                           "caught_by": ["lvs"]}), "unknown ['net']"),
    "cdl fault in drc": ("t_inv", _damage({"what": "cdl_like", "device": "M0", "like": "M1",
                                           "caught_by": ["drc"]}), "a cdl fault cannot be caught by ['drc']"),
    "cdl fault in delay": ("t_inv", _damage({"what": "cdl_like", "device": "M0", "like": "M1",
                                             "caught_by": ["delay"]}), "a cdl fault cannot be caught by ['delay']"),
    "balance not a mapping of within_pct": ("t_inv", _set("t_inv", "balance", {"within": 10}),
                                            "`balance` is {within_pct: <a positive number>}"),
    "balance not positive": ("t_inv", _set("t_inv", "balance", {"within_pct": 0}),
                             "`balance` is {within_pct: <a positive number>}"),
    "balance on a register": ("t_reg", _set("t_reg", "balance", {"within_pct": 10}), "unknown key(s) balance"),
    "delay_cell not a bool": ("t_inv", _set("t_inv", "delay_cell", "yes"), "`delay_cell` is true or false"),
    "brief of no item": ("t_inv", _brief("no_such_fault"),
                         "damage entry 1: `brief: no_such_fault` is not a fault of"),
    "brief of another kind": ("t_inv", _brief(OTHER_ID),
                              f"`brief: {OTHER_ID}` is not a fault of"),
    "fails_at not a list": ("t_inv", _damage({"what": "swap_labels", "pins": ["A", "Y"], "caught_by": ["sim"],
                                              "fails_at": CORNER0}), "`fails_at` must be a list of distinct corners"),
    "fails_at empty": ("t_inv", _damage({"what": "swap_labels", "pins": ["A", "Y"], "caught_by": ["sim"],
                                         "fails_at": []}), "`fails_at` must be a list of distinct corners"),
    "fails_at twice": ("t_inv", _damage({"what": "swap_labels", "pins": ["A", "Y"], "caught_by": ["sim"],
                                         "fails_at": [CORNER0, CORNER0]}), "`fails_at` must be a list of distinct"),
    "fails_at unknown corner": ("t_inv", _damage({"what": "swap_labels", "pins": ["A", "Y"], "caught_by": ["sim"],
                                                  "fails_at": ["nokit_1p20V_25C"]}), "`fails_at` must be a list"),
    "fails_at without a per-corner step": ("t_inv", _damage({"what": "swap_labels", "pins": ["A", "Y"],
                                                             "caught_by": ["lvs", "check"], "fails_at": [CORNER0]}),
                                           "none of its steps ['lvs', 'check'] runs at every corner"),
    "brief outside the damage list": ("t_inv", _set("t_inv", "brief", FAULT_IDS[0]),
                                      "unknown key(s) brief"),
    "window_ns negative": ("t_inv", _set("t_inv", "liberty", {"footprint": "inv", "function": "!A",
                                                               "sense": "negative_unate", "window_ns": -1}),
                           "`liberty: window_ns` must be a positive number"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_description_names_its_file(tmp_path, case):
    cell, edit, says = BAD[case]
    lib = library(tmp_path, edit)
    with pytest.raises(CellError) as e:
        lib.check_library()
    assert str(tmp_path / cell / "cell.yaml") in str(e.value), e.value
    assert says in str(e.value), e.value
    if case.startswith("brief of"):      # the message lists the ids it would take
        assert all(i in str(e.value) for i in FAULT_IDS), e.value


def test_two_taps_and_no_tap(tmp_path):
    def two(d):
        d["t_tap2"] = dict(d["t_tap"])
    lib = library(tmp_path / "two", two)
    with pytest.raises(CellError, match="two tap cells") as e:
        lib.tap()
    assert str(tmp_path / "two" / "t_tap" / "cell.yaml") in str(e.value)
    assert str(tmp_path / "two" / "t_tap2" / "cell.yaml") in str(e.value)

    def none(d):
        d["t_tap"]["role"] = "filler"
    lib = library(tmp_path / "none", none)
    with pytest.raises(CellError, match="no tap cell"):
        lib.check_library()
    assert lib.fillers() == ["t_tap"]


def test_not_a_cell(tmp_path):
    with pytest.raises(CellError, match="not a library cell"):
        library(tmp_path).desc("t_nothing")


# -- no cell named outside cells/ --------------------------------------------------------------

def cell_folder_names():
    return sorted(p.name for p in (ROOT / "cells").iterdir() if p.is_dir() and not p.name.startswith((".", "_")))


def named_cells(paths, cells):
    """['path:line: cell'] for every line of the files that holds a cell folder's name."""
    hits = []
    pat = re.compile("|".join(re.escape(c) for c in sorted(cells, key=len, reverse=True)))
    for p in paths:
        try:
            text = p.read_text()
        except UnicodeDecodeError:
            continue
        for i, line in enumerate(text.splitlines(), 1):
            for m in pat.finditer(line):
                hits.append(f"{p.relative_to(ROOT) if p.is_relative_to(ROOT) else p}:{i}: {m.group(0)}")
    return hits


def scanned_files():
    out = []
    for d in SCANNED:
        out += [p for p in sorted((ROOT / d).rglob("*"))
                if p.is_file() and "__pycache__" not in p.parts and p.suffix not in (".pyc",)]
    return out


def test_no_cell_is_named_outside_its_folder():
    files = scanned_files()
    assert any(p.name == "make.py" for p in files) and any(p.suffix == ".tcl" for p in files)
    hits = named_cells(files, cell_folder_names())
    assert hits == [], "cells named in onslew/, flow/ or tests/ (ask onslew.library.cells instead):\n" + "\n".join(hits)


def test_scan_finds_a_named_cell(tmp_path):
    cell = names()[0]
    bad = tmp_path / "bad.py"
    bad.write_text(f"X = 1\nCELL = \"{cell}\"  # a cell name written literally\n")
    good = tmp_path / "good.py"
    good.write_text("from onslew.library.cells import tap\nCELL = tap()\n")
    assert named_cells([bad, good], cell_folder_names()) == [f"{bad}:2: {cell}"]

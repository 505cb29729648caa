"""What the flow uses against SPEC.yaml (read through onslew.pdk.spec, never retyped).

(a) The corner table (onslew.pdk.spec.CORNERS): every SPEC corner and no other, each with SPEC's
    models, vdd, temp, rc and rcx_rules; the kit holds each corner's RC rule file (and its name
    carries the corner's rc).
(b) Each committed Liberty (lib/onslew_<corner>.lib, every SPEC corner): thresholds, derate
    and limits in its header against SPEC `liberty` (delay_threshold_pct = every
    input/output_threshold_pct_*, slew_thresholds_pct = slew_lower/upper_threshold_pct_*,
    slew_derate_from_library, default_max_transition = max_transition_ns,
    default_max_capacitance = max_capacitance_pf), every output pin's max_capacitance /
    min_capacitance (= SPEC), every input pin's max_transition (present, <= max_transition_ns),
    and nom_voltage / operating_conditions voltage / voltage_map VDD = the corner's vdd,
    nom_temperature / operating_conditions temperature = its temp_c.
(c) The SDC, derates and limits of onslew.views.sta's register-pair run as OpenSTA holds them (its
    write_sdc, the clock uncertainty and clock slew on its setup and hold paths, and the limits
    report_check_types applies on each net) against SPEC `block_sdc` and `liberty`.

Every compared item has planted mismatches that fail: a copy of a SPEC dict with the value 1 %
high and 1 % low (strings: another value), a corner missing and one extra (on either side), a
copy of the Liberty with the value 1 % high and low, and a pair run whose SDC was written from a
block_sdc with the value 1 % high and low. An input pin's max_transition is an upper bound: 1 %
high fails, 1 % low is allowed (and shown to pass). The equality tolerance is 1e-6 relative.
"""
import copy
import re

import pytest

from onslew.pdk import liberty as L
from onslew.library.cells import of_kind
from onslew.pdk.kit import kit_path
from onslew.tools.runs import run_dir
from onslew.pdk.spec import corners as spec_corners
from onslew.pdk.spec import liberty_limits, spec
from onslew.pdk.spec import CORNERS
from onslew.views.sta import register_pair
from libedit import group_span
from test_sta import committed, pair

CORNER_NAMES = list(CORNERS)
SEQ = of_kind("sequential")
REL = 1e-6
SIDES = {"high": 1.01, "low": 0.99}


def same(a, b):
    return a is not None and b is not None and abs(a - b) <= REL * max(abs(a), abs(b), 1e-3)


# ---------------------------------------------------------------- (a) corners
CORNER_KEYS = {"models": "lib", "vdd": "vdd", "temp_c": "temp", "rc": "rc", "rcx_rules": "rcx_rules"}


def corner_mismatches(spec_c, project_c):
    """[(corner, item, project value, SPEC value)]; item 'missing' / 'extra' for a corner on
    one side only."""
    bad = [(c, "missing", None, spec_c[c]) for c in spec_c if c not in project_c]
    bad += [(c, "extra", project_c[c], None) for c in project_c if c not in spec_c]
    for c in spec_c:
        if c not in project_c:
            continue
        for sk, pk in CORNER_KEYS.items():
            s, p = spec_c[c].get(sk), project_c[c].get(pk)
            if sk in ("vdd", "temp_c"):
                ok = s is not None and p is not None and same(float(p), float(s))
            else:
                ok = s == p
            if not ok:
                bad.append((c, sk, p, s))
    return bad


def rcx_mismatches(spec_c):
    """[(corner, problem)]: the kit lacks the corner's rcx_rules file, or its name does not
    carry the corner's rc (".<rc>.")."""
    bad = []
    for c, v in spec_c.items():
        p = kit_path(v["rcx_rules"])
        if not p.is_file():
            bad.append((c, f"no file {p}"))
        if f".{v['rc']}." not in p.name:
            bad.append((c, f"{p.name} is not the rules of rc {v['rc']}"))
    return bad


@pytest.mark.kitfree
def test_corner_table_matches_spec():
    assert list(spec_corners()) == CORNER_NAMES
    assert corner_mismatches(spec_corners(), CORNERS) == []


def _planted_corner(item, side):
    """A copy of SPEC's corners with one item of the first corner changed; the expected
    mismatch (corner, item)."""
    s = copy.deepcopy(spec_corners())
    c = CORNER_NAMES[0]
    if item in ("vdd", "temp_c"):
        s[c][item] = float(s[c][item]) * SIDES[side]
    else:
        s[c][item] = s[c][item] + "_x" if side == "high" else "x_" + s[c][item]
    return s, (c, item)


@pytest.mark.parametrize("side", list(SIDES))
@pytest.mark.parametrize("item", list(CORNER_KEYS))
@pytest.mark.kitfree
def test_corner_check_catches_planted_value(item, side):
    s, want = _planted_corner(item, side)
    bad = corner_mismatches(s, CORNERS)
    assert [b[:2] for b in bad] == [want], bad


@pytest.mark.parametrize("side", ["spec", "project"])
@pytest.mark.parametrize("what", ["missing", "extra"])
@pytest.mark.kitfree
def test_corner_check_catches_missing_and_extra(what, side):
    s, p = copy.deepcopy(spec_corners()), copy.deepcopy(CORNERS)
    last = CORNER_NAMES[-1]
    if (what, side) == ("missing", "project"):     # SPEC corner the project lacks
        del p[last]
        want = [(last, "missing")]
    elif (what, side) == ("missing", "spec"):      # a project corner SPEC lacks: extra
        del s[last]
        want = [(last, "extra")]
    elif (what, side) == ("extra", "project"):
        p["extra_corner"] = dict(p[last])
        want = [("extra_corner", "extra")]
    else:
        s["extra_corner"] = dict(s[last])
        want = [("extra_corner", "missing")]
    assert [b[:2] for b in corner_mismatches(s, p)] == want


def test_rcx_rules_in_kit():
    assert rcx_mismatches(spec_corners()) == []


@pytest.mark.parametrize("how", ["missing_file", "other_rc"])
def test_rcx_check_catches_planted(how):
    s = copy.deepcopy(spec_corners())
    c0, c1 = CORNER_NAMES[0], CORNER_NAMES[1]
    if how == "missing_file":
        s[c0]["rcx_rules"] = s[c0]["rcx_rules"].replace(".rules", ".missing.rules")
    else:
        s[c0]["rc"] = s[c1]["rc"]
    bad = rcx_mismatches(s)
    assert [b[0] for b in bad] == [c0], bad


# ---------------------------------------------------------------- (b) Liberty headers
# (Liberty attribute, SPEC item) of the header; SPEC items name the `liberty:` key (with an
# index for slew_thresholds_pct) or the corner's vdd / temp_c.
HEADER = [(f"{io}_threshold_pct_{e}", "delay_threshold_pct")
          for io in ("input", "output") for e in ("rise", "fall")]
HEADER += [(f"slew_{lu}_threshold_pct_{e}", f"slew_thresholds_pct[{k}]")
           for k, lu in enumerate(("lower", "upper")) for e in ("rise", "fall")]
HEADER += [("slew_derate_from_library", "slew_derate_from_library"),
           ("default_max_transition", "max_transition_ns"),
           ("default_max_capacitance", "max_capacitance_pf"),
           ("nom_voltage", "vdd"), ("nom_temperature", "temp_c")]
OPCOND = [("voltage", "vdd"), ("temperature", "temp_c")]
SPEC_ITEMS = sorted({s for _, s in HEADER} | {"min_capacitance_pf"})


def spec_value(item, lim, corner):
    if item in ("vdd", "temp_c"):
        return float(corner[item])
    m = re.match(r"(\w+)\[(\d)\]$", item)
    if m:
        return float(lim[m.group(1)][int(m.group(2))])
    return float(lim[item])


def _num(v):
    try:
        return float(v)
    except (TypeError, ValueError):
        return None


def liberty_mismatches(lib, lim, corner):
    """[(Liberty path, SPEC item, Liberty value, SPEC value)] for every header item, every pin
    limit and the operating point that disagree with SPEC (lim: SPEC `liberty`, corner: the
    SPEC corner dict). An input pin's max_transition must be present and <= the limit."""
    bad = []

    def eq(path, got, item):
        want = spec_value(item, lim, corner)
        if not same(got, want):
            bad.append((path, item, got, want))
    for attr, item in HEADER:
        eq(attr, _num(lib.attr(attr)), item)
    ops = lib.sub("operating_conditions")
    if len(ops) != 1:
        bad.append(("operating_conditions", "vdd", len(ops), 1))
    else:
        for attr, item in OPCOND:
            eq(f"operating_conditions/{attr}", _num(ops[0].attr(attr)), item)
    vmap = {a[0]: _num(a[1]) for k, a in lib.complex if k == "voltage_map" and len(a) == 2}
    eq("voltage_map(VDD)", vmap.get("VDD"), "vdd")
    limit = spec_value("max_transition_ns", lim, corner)
    for cell in lib.sub("cell"):
        for pin in cell.sub("pin"):
            path = f"{cell.args[0]}/{pin.args[0]}"
            direction = pin.attr("direction")
            if direction == "output":
                eq(f"{path}/max_capacitance", _num(pin.attr("max_capacitance")), "max_capacitance_pf")
                eq(f"{path}/min_capacitance", _num(pin.attr("min_capacitance")), "min_capacitance_pf")
            elif direction == "input":
                got = _num(pin.attr("max_transition"))
                if got is None or not 0 < got <= limit * (1 + REL):
                    bad.append((f"{path}/max_transition", "max_transition_ns", got, limit))
    return bad


def _pins(lib, direction):
    return [(c.args[0], p.args[0]) for c in lib.sub("cell") for p in c.sub("pin")
            if p.attr("direction") == direction]


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.kitfree
def test_liberty_header_matches_spec(corner):
    lib = L.read(committed(corner))
    outs, ins = _pins(lib, "output"), _pins(lib, "input")
    assert outs and ins, "no signal pin in the Liberty"
    assert {c for c, _ in outs} >= set(SEQ), "sequential cells missing from the Liberty"
    assert liberty_mismatches(lib, liberty_limits(), spec_corners()[corner]) == []


@pytest.mark.parametrize("side", list(SIDES))
@pytest.mark.parametrize("item", SPEC_ITEMS)
@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.kitfree
def test_liberty_check_catches_planted_spec_value(corner, item, side):
    lib = L.read(committed(corner))
    lim, cor = copy.deepcopy(liberty_limits()), copy.deepcopy(spec_corners()[corner])
    m = re.match(r"(\w+)\[(\d)\]$", item)
    if item in ("vdd", "temp_c"):
        cor[item] = float(cor[item]) * SIDES[side]
    elif m:
        lim[m.group(1)][int(m.group(2))] = float(lim[m.group(1)][int(m.group(2))]) * SIDES[side]
    else:
        lim[item] = float(lim[item]) * SIDES[side]
    bad = liberty_mismatches(lib, lim, cor)
    assert bad and {b[1] for b in bad} == {item}, bad


def _set_number(text, span, attr, factor):
    """text with the first `attr : <number> ;` inside span multiplied by factor."""
    a, b = span
    m = re.compile(rf"(\b{attr}\s*:\s*)(-?[0-9.eE+-]+)(\s*;)").search(text, a, b)
    assert m, f"no {attr} in the span"
    return text[:m.start(2)] + f"{float(m.group(2)) * factor:.9g}" + text[m.end(2):]


def _header_span(text):
    """The library's own attributes: from `library (` to its first group."""
    a = text.index("library (")
    first = re.compile(r"\b(operating_conditions|lu_table_template|power_lut_template|cell)\s*\(")
    return a, first.search(text, a).start()


LIB_ITEMS = ([a for a, _ in HEADER] + [f"operating_conditions/{a}" for a, _ in OPCOND]
             + ["voltage_map(VDD)", "output/max_capacitance", "output/min_capacitance",
                "input/max_transition"])


def planted_liberty(text, lib, item, factor):
    """(text with item times factor, the Liberty path the check must report)."""
    if item in [a for a, _ in HEADER]:
        return _set_number(text, _header_span(text), item, factor), item
    if item.startswith("operating_conditions/"):
        attr = item.split("/")[1]
        return _set_number(text, group_span(text, "operating_conditions"), attr, factor), item
    if item == "voltage_map(VDD)":
        m = re.search(r"(voltage_map\s*\(\s*VDD\s*,\s*)([0-9.eE+-]+)", text)
        return text[:m.start(2)] + f"{float(m.group(2)) * factor:.9g}" + text[m.end(2):], item
    direction, attr = item.split("/")
    # the pin: the first sequential cell's, else the first in the file; for max_transition (an
    # upper bound) the first whose value is at SPEC's limit (a register's data pin)
    pins = _pins(lib, direction)
    if attr == "max_transition":
        limit = float(liberty_limits()["max_transition_ns"])
        pins = [(c, p) for c, p in pins
                if same(_num(lib.one("cell", c).one("pin", p).attr(attr)), limit)]
        assert pins, "no input pin at the max_transition limit"
    cell, pin = next(((c, p) for c, p in pins if c in SEQ), pins[0])
    c = group_span(text, "cell", cell)
    return _set_number(text, group_span(text, "pin", pin, *c), attr, factor), f"{cell}/{pin}/{attr}"


@pytest.mark.parametrize("side", list(SIDES))
@pytest.mark.parametrize("item", LIB_ITEMS)
@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.kitfree
def test_liberty_check_catches_planted_liberty_value(corner, item, side):
    text = committed(corner).read_text()
    lib = L.parse(text)
    bad_text, path = planted_liberty(text, lib, item, SIDES[side])
    d = run_dir("test_spec", f"planted_{corner}_{item.replace('/', '_')}_{side}")
    (d / "planted.lib").write_text(bad_text)
    bad = liberty_mismatches(L.read(d / "planted.lib"), liberty_limits(), spec_corners()[corner])
    if item == "input/max_transition" and side == "low":
        assert bad == [], bad          # an upper bound: below it is allowed
    else:
        assert [b[0] for b in bad] == [path], bad


# ---------------------------------------------------------------- (c) the pair run
SDC_ITEMS = ("clock_uncertainty_ns", "clock_transition_ns", "timing_derate_pct",
             "output_load_ff", "input_delay_pct_of_period", "output_delay_pct_of_period")


def sdc_mismatches(res, sdc):
    """[(SPEC item, where, OpenSTA's value, SPEC's)] for the pair run res (onslew.views.sta) against
    the block_sdc dict sdc: OpenSTA's write_sdc (ns, fF), the clock uncertainty and the clock
    slew on each of its setup and hold paths."""
    rb = res["readback"]
    period = rb["period"]
    got = [("clock_uncertainty_ns", "write_sdc", rb["clock_uncertainty"]),
           ("clock_transition_ns", "write_sdc", rb["clock_transition"]),
           ("timing_derate_pct", "write_sdc -early", (1 - rb["derate_early"]) * 100),
           ("timing_derate_pct", "write_sdc -late", (rb["derate_late"] - 1) * 100),
           ("output_load_ff", "write_sdc", rb["output_load_ff"]),
           ("input_delay_pct_of_period", "write_sdc", rb["input_delay"] / period * 100),
           ("output_delay_pct_of_period", "write_sdc", rb["output_delay"] / period * 100)]
    for (check, path), r in res["checks"].items():
        sign = -1 if check == "setup" else 1
        got.append(("clock_uncertainty_ns", f"{check} path {path}",
                    None if r["uncertainty"] is None else sign * r["uncertainty"]))
        got.append(("clock_transition_ns", f"{check} path {path} clk slew", r["clk_slew"]))
    # the derate: 1e-6 of 5 % is 5e-8, below write_sdc's 6 digits; compare the factors instead
    bad = []
    for item, where, v in got:
        want = float(sdc[item])
        if item == "timing_derate_pct":
            ok = v is not None and abs(v - want) <= 1e-4
        else:
            ok = same(v, want)
        if not ok:
            bad.append((item, where, v, want))
    return bad


def limit_mismatches(res, lim):
    """[(check, pin, OpenSTA's limit, SPEC)]: every max/min capacitance limit OpenSTA applied
    on the pair's nets equals SPEC; every max slew limit is <= SPEC's max_transition_ns."""
    bad = []
    L_ = res["limits"]
    for check, item in (("max_capacitance", "max_capacitance_pf"),
                        ("min_capacitance", "min_capacitance_pf")):
        if not L_[check]:
            bad.append((check, None, None, lim[item]))
        for pin, v in L_[check].items():
            if not same(v, float(lim[item])):
                bad.append((check, pin, v, float(lim[item])))
    if not L_["max_slew"]:
        bad.append(("max_slew", None, None, lim["max_transition_ns"]))
    for pin, v in L_["max_slew"].items():
        if v > float(lim["max_transition_ns"]) * (1 + REL):
            bad.append(("max_slew", pin, v, float(lim["max_transition_ns"])))
    return bad


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", SEQ or [None])
def test_pair_run_uses_spec_sdc_and_limits(cell, corner):
    assert cell, "no sequential cell in the library"
    res = pair(cell, corner)
    assert res["messages"] == [], res["log"]
    print("\n".join(res["readback"]["sdc_lines"]))
    print(res["limits"])
    assert sdc_mismatches(res, spec()["block_sdc"]) == []
    assert limit_mismatches(res, liberty_limits()) == []
    # every data and output pin of the pair was seen by the limit reports
    assert len(res["limits"]["max_capacitance"]) >= 3 and len(res["limits"]["max_slew"]) >= 3


@pytest.mark.parametrize("side", list(SIDES))
@pytest.mark.parametrize("item", SDC_ITEMS)
def test_sdc_check_catches_planted_value(item, side):
    """The pair run with an SDC written from a block_sdc whose item is 1 % off: what OpenSTA
    holds disagrees with SPEC on that item only."""
    corner, cell = CORNER_NAMES[0], (SEQ or [None])[0]
    assert cell, "no sequential cell in the library"
    sdc = dict(spec()["block_sdc"])
    sdc[item] = float(sdc[item]) * SIDES[side]
    res = register_pair({corner: committed(corner)}, corner, cell, sdc=sdc,
                        name=f"test_spec_sdc_{item}_{side}")
    bad = sdc_mismatches(res, spec()["block_sdc"])
    assert bad and {b[0] for b in bad} == {item}, bad


@pytest.mark.parametrize("side", list(SIDES))
@pytest.mark.parametrize("item", ["max_capacitance_pf", "min_capacitance_pf", "max_transition_ns"])
def test_limit_check_catches_planted_spec_value(item, side):
    corner, cell = CORNER_NAMES[0], (SEQ or [None])[0]
    assert cell, "no sequential cell in the library"
    lim = copy.deepcopy(liberty_limits())
    lim[item] = float(lim[item]) * SIDES[side]
    bad = limit_mismatches(pair(cell, corner), lim)
    if item == "max_transition_ns" and side == "high":
        assert bad == [], bad          # an upper bound: OpenSTA's limits below it are allowed
    else:
        assert bad, (item, side)


@pytest.mark.parametrize("side", list(SIDES))
@pytest.mark.parametrize("attr", ["max_capacitance", "min_capacitance", "max_transition"])
def test_limit_check_catches_planted_liberty_value(attr, side):
    """OpenSTA run on a Liberty copy whose register pin limit is 1 % off (output pin for the
    capacitances, data pin for max_transition)."""
    from onslew.library.cells import desc
    corner, cell = CORNER_NAMES[0], (SEQ or [None])[0]
    assert cell, "no sequential cell in the library"
    text = committed(corner).read_text()
    pin = desc(cell)["output" if "capacitance" in attr else "data"]
    c = group_span(text, "cell", cell)
    bad_text = _set_number(text, group_span(text, "pin", pin, *c), attr, SIDES[side])
    d = run_dir("test_spec", f"limit_{attr}_{side}")
    (d / "planted.lib").write_text(bad_text)
    res = register_pair({corner: d / "planted.lib"}, corner, cell, name=f"test_spec_limit_{attr}_{side}")
    bad = limit_mismatches(res, liberty_limits())
    if attr == "max_transition" and side == "low":
        assert bad == [], bad          # an upper bound: below it is allowed
    else:
        assert bad and all(b[0] == attr.replace("transition", "slew") for b in bad), bad

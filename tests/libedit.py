"""Edits of a Liberty file's text, one at a time, for the tests of the Liberty gate (the case
../shared/cases/c-libgate/, tests/test_libgate.py, tests/test_views_liberty.py).

An edit is a dict (an entry of the case's edits.yaml) that names where and what:
  cell                 the cell (required)
  pin                  a pin of the cell (optional: else the cell itself)
  timing_related_pin   the timing group of that pin with this related_pin (optional)
  timing_type          and/or with this timing_type (optional)
  attribute            the attribute to change: the target group's own, or else the one
                       occurrence of it anywhere under the target group (two or more: an error)
  from / to            its value before (checked) and after, as text
  scale                or: its number(s) multiplied by this (6 significant digits); where
                       `attribute` names a table group (cell_rise, rise_power, ...), every
                       entry of its values
  exchange_timing_type [a, b]: the timing_type of the pin's timing group that says a and of
                       the one that says b, written as each other
Everything else in the text stays byte for byte. An edit that names anything the file does not
hold (a cell, pin, timing group or attribute, a `from` that is not there) is an error: the case
does not fit the file, which is never a pass.

The text is scanned here (comments and strings skipped), not with onslew.pdk.liberty, so that
what is under test does not find its own way to the edit.

run_case(reference, rel, abs_ns) runs the case c-libgate (../shared/cases/c-libgate/edits.yaml,
read there on every run) against a reference Liberty file."""
import copy
import re

import yaml

from onslew import ROOT
from onslew.pdk import liberty as L
from onslew.pdk.spec import case_dir

KEYS = {"id", "cell", "pin", "timing_related_pin", "timing_type", "attribute", "from", "to", "scale",
        "exchange_timing_type"}


class EditError(ValueError):
    pass


def _code_mask(text):
    """A copy of text with comments and the insides of strings blanked (same length), so that
    braces, colons and semicolons are found only where they are Liberty's."""
    out = list(text)
    for m in re.finditer(r'/\*.*?\*/|//[^\n]*|"(?:[^"\\]|\\.)*"', text, re.S):
        a, b = m.span()
        if m.group().startswith('"'):
            a, b = a + 1, b - 1
        for i in range(a, b):
            if out[i] != "\n":
                out[i] = " "
    return "".join(out)


def _close(code, i):
    """Index of the '}' that closes the '{' at i."""
    depth = 0
    for j in range(i, len(code)):
        if code[j] == "{":
            depth += 1
        elif code[j] == "}":
            depth -= 1
            if depth == 0:
                return j
    raise EditError("unbalanced braces")


def group_span(text, kind, name=None, start=0, end=None):
    """(start, end) of the first group `kind (name) { ... }` in text[start:end], at any depth
    (braces matched; name None: any arguments)."""
    end = len(text) if end is None else end
    arg = r'[^)]*' if name is None else rf'\s*"?{re.escape(name)}"?\s*'
    m = re.compile(rf"\b{kind}\s*\({arg}\)\s*\{{").search(text, start, end)
    if not m:
        raise ValueError(f"no group {kind}({name}) in the text")
    return m.start(), _close(text, m.end() - 1) + 1


def groups(code, lo, hi, kind):
    """[(args, body start, body end)] of the groups `kind (args) {...}` directly inside the body
    lo..hi (not in nested groups)."""
    out = []
    i, depth = lo, 0
    pat = re.compile(rf"\b{re.escape(kind)}\s*\(([^)]*)\)\s*\{{")
    while i < hi:
        c = code[i]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
        elif depth == 0:
            m = pat.match(code, i)
            if m and (i == 0 or not (code[i - 1].isalnum() or code[i - 1] == "_")) and m.end() <= hi:
                b = m.end() - 1
                e = _close(code, b)
                out.append(([a.strip().strip('"') for a in m.group(1).split(",") if a.strip()], b + 1, e))
                i = e + 1
                continue
        i += 1
    return out


def _one(found, what):
    if len(found) != 1:
        raise EditError(f"{what}: {len(found)} found, one expected")
    return found[0]


def _statements(code, lo, hi, name, nested):
    """[(value start, value end, kind)] of `name : value ;` (kind 'simple') and `name (...)`
    (kind 'complex', the span inside the parentheses) in the body lo..hi: at depth 0 only, or
    at any depth with nested."""
    out = []
    pat = re.compile(rf"(?<![\w.]){re.escape(name)}\s*(:|\()")
    for m in pat.finditer(code, lo, hi):
        depth = code[lo:m.start()].count("{") - code[lo:m.start()].count("}")
        if depth and not nested:
            continue
        if m.group(1) == ":":
            end = code.index(";", m.end())
            out.append((m.end(), end, "simple"))
        else:
            end = code.index(")", m.end())
            if code[end + 1:].lstrip().startswith("{"):
                continue                # a group of that name, not an attribute
            out.append((m.end(), end, "complex"))
    return out


def target(text, edit):
    """(body start, body end) of the group the edit names."""
    code = _code_mask(text)
    lib = _one(groups(code, 0, len(code), "library"), "library group")
    cell = _one([g for g in groups(code, lib[1], lib[2], "cell") if g[0] == [edit["cell"]]],
                f"cell {edit['cell']}")
    g = cell
    if edit.get("pin") is not None:
        g = _one([p for p in groups(code, g[1], g[2], "pin") if p[0] == [edit["pin"]]],
                 f"{edit['cell']} pin {edit['pin']}")
    sel = {a: edit[k] for k, a in (("timing_related_pin", "related_pin"), ("timing_type", "timing_type"))
           if edit.get(k) is not None}
    if sel:
        def says(t, a):
            return [_value(text, s) for s in _statements(code, t[1], t[2], a, False)]
        g = _one([t for t in groups(code, g[1], g[2], "timing")
                  if all(says(t, a) == [str(v)] for a, v in sel.items())],
                 f"{edit['cell']}/{edit.get('pin')} timing group with {sel}")
    return code, g[1], g[2]


def _value(text, span):
    a, b, _ = span
    return text[a:b].strip().strip('"')


def _replace(text, span, new):
    """text with the value at span replaced by new, keeping its quotes."""
    a, b, _ = span
    old = text[a:b]
    lead = old[:len(old) - len(old.lstrip())]
    trail = old[len(old.rstrip()):]
    core = old.strip()
    if core.startswith('"') and core.endswith('"'):
        new = f'"{new}"'
    return text[:a] + lead + new + trail + text[b:]


def _scaled(s, k):
    return re.sub(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", lambda m: f"{float(m.group()) * k:.6g}", s)


def apply(text, edit):
    """The Liberty text with one edit applied (see the module docstring)."""
    unknown = set(edit) - KEYS
    if unknown or "cell" not in edit:
        raise EditError(f"edit {edit.get('id')}: unknown keys {sorted(unknown)} or no cell")
    code, lo, hi = target(text, edit)
    if "exchange_timing_type" in edit:
        a, b = edit["exchange_timing_type"]
        spans = {}
        for t in groups(code, lo, hi, "timing"):
            for s in _statements(code, t[1], t[2], "timing_type", False):
                spans.setdefault(_value(text, s), []).append(s)
        sa = _one(spans.get(a, []), f"{edit['cell']}/{edit.get('pin')} timing_type {a}")
        sb = _one(spans.get(b, []), f"{edit['cell']}/{edit.get('pin')} timing_type {b}")
        first, second = sorted([(sa, b), (sb, a)], key=lambda x: -x[0][0])   # the later one first
        text = _replace(text, first[0], first[1])
        return _replace(text, second[0], second[1])
    name = edit.get("attribute")
    if not name:
        raise EditError(f"edit {edit.get('id')}: no attribute and no exchange")
    spans = _statements(code, lo, hi, name, False) or _statements(code, lo, hi, name, True)
    if not spans and "scale" in edit:
        # a table (cell_rise, rise_power, ...) under the target: every number of its values
        found = [m for m in re.finditer(rf"(?<![\w.]){re.escape(name)}\s*\([^)]*\)\s*\{{", code[lo:hi])]
        g = _one(found, f"{edit['cell']}/{edit.get('pin') or ''} table {name}")
        b = lo + g.end() - 1
        spans = _statements(code, b + 1, _close(code, b), "values", False)
    span = _one(spans, f"{edit['cell']}/{edit.get('pin') or ''} attribute {name}")
    if "from" in edit and _value(text, span) != str(edit["from"]):
        raise EditError(f"edit {edit.get('id')}: {name} is {_value(text, span)!r}, not {edit['from']!r}")
    if "scale" in edit:
        a, b, kind = span
        old = text[a:b]
        new = _scaled(old, float(edit["scale"]))
        if new == old:
            raise EditError(f"edit {edit.get('id')}: {name} {old.strip()!r} holds no number to scale")
        return text[:a] + new + text[b:]
    if "to" not in edit:
        raise EditError(f"edit {edit.get('id')}: neither to, scale nor exchange")
    return _replace(text, span, str(edit["to"]))


def run_case(reference, rel, abs_ns):
    """The case c-libgate against `reference` (the regenerated typ Liberty): each edit of the
    case's edits.yaml on a fresh copy of its base file, and the unedited copy, through the gate.
    Returns [(id, expected verdict, verdict, [what is wrong with the result])], one per copy:
    the verdict is PASS or FAIL, the expected one the case's (`expected: {unedited, each_edit}`,
    or an edit's own `expected`); a FAIL must name the edited cell, pin and attribute and
    nothing outside that cell and pin."""
    doc = yaml.safe_load((case_dir("c-libgate") / "edits.yaml").read_text())
    exp = doc.get("expected") or {}
    if not doc.get("edits") or exp.get("unedited") not in ("PASS", "FAIL"):
        raise EditError("c-libgate/edits.yaml: no edits, or no expected verdict of the unedited copy")
    base = (ROOT / doc["base"]).read_text()
    ref = L.read(reference)
    bad = L.compare(L.parse(base), ref, rel, abs_ns)
    out = [("unedited", exp["unedited"], "FAIL" if bad else "PASS", [f"mismatches {bad[:5]}"] if bad else [])]
    for e in doc["edits"]:
        e = copy.deepcopy(e)
        want = e.pop("expected", exp.get("each_edit"))
        bad = L.compare(L.parse(apply(base, e)), ref, rel, abs_ns)
        where = f"{e['cell']}/{e['pin']}/" if e.get("pin") else f"{e['cell']}/"
        attr = e.get("attribute") or ("timing_type" if "exchange_timing_type" in e else None)
        wrong = [f"{b[0]} is not in {where}" for b in bad if not b[0].startswith(where)]
        if bad and not any(attr in [re.split(r"[\[(#]", seg)[0] for seg in b[0].split("/")] for b in bad):
            wrong.append(f"no mismatch names {attr}: {bad[:5]}")
        out.append((e.get("id"), want, "FAIL" if bad else "PASS", wrong))
    return out

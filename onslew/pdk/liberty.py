"""A small Liberty reader and the entry-by-entry comparison of two Liberty files (the gate
SPEC.yaml gates.committed_liberty_vs_regenerated).

parse(text) -> Group tree. A Group has .kind ('library', 'cell', 'pin', ...), .args (the words in
its parentheses), .attrs (simple attributes `name : value ;`, in order), .complex (complex
attributes `name (v, ...) ;`, in order) and .groups (sub-groups, in order).

entries(group) flattens a library into {path: (value, quantity)}: every simple and complex
attribute of every group, the header and templates included, numbers as floats ('time' or
'number') and everything else as text, keyed by a readable path such as
`<cell>/Y/timing(related_pin=A,timing_type=combinational)/cell_rise/values[3][2]` (a timing,
internal_power or leakage_power group is named by its related_pin, timing_type and when, and
is also listed by position: `<cell>/D/timing[0]/timing_type`).

compare(a, b) reports every entry of `a` that `b` lacks or that differs: text must be equal; a
number must lie within the relative tolerance of the regenerated one (1 % by default), a time
within that or the absolute floor (0.0005 ns = 0.5 ps by default), whichever is larger: the
floor is for times alone (callers pass SPEC.yaml's gate).
"""
import re
from pathlib import Path

_TOKEN = re.compile(r'''
    (?P<ws>\s+|\\\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.|\\\n)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"]+)
''', re.S | re.X)


class LibertyError(ValueError):
    pass


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs, self.complex, self.groups = [], [], []

    def attr(self, name, default=None):
        for k, v in self.attrs:
            if k == name:
                return v
        return default

    def cplx(self, name):
        for k, v in self.complex:
            if k == name:
                return v
        return None

    def sub(self, kind, name=None):
        """Sub-groups of a kind (and with first argument `name`, if given)."""
        return [g for g in self.groups
                if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        gs = self.sub(kind, name)
        if len(gs) != 1:
            raise LibertyError(f"{self.kind}({','.join(self.args)}): {len(gs)} groups {kind}({name})")
        return gs[0]

    def __repr__(self):
        return f"<{self.kind} ({', '.join(self.args)})>"


def _tokens(text):
    pos = 0
    line = 1
    out = []
    for m in _TOKEN.finditer(text):
        if m.start() != pos:
            raise LibertyError(f"line {line}: cannot read {text[pos:pos + 30]!r}")
        pos = m.end()
        kind = m.lastgroup
        s = m.group()
        if kind not in ("ws", "comment"):
            if kind == "string":
                s = s[1:-1].replace("\\\n", "")
            out.append((kind, s, line))
        line += m.group().count("\n")
    if pos != len(text):
        raise LibertyError(f"line {line}: cannot read {text[pos:pos + 30]!r}")
    return out


def parse(text):
    """Parse Liberty text; returns the top group (normally `library`)."""
    toks = _tokens(text)
    i = 0

    def expect(p):
        nonlocal i
        if i >= len(toks) or toks[i][1] != p or toks[i][0] != "punct":
            got = toks[i] if i < len(toks) else ("eof", "", -1)
            raise LibertyError(f"line {got[2]}: expected {p!r}, got {got[1]!r}")
        i += 1

    def statement(parent):
        nonlocal i
        kind, name, line = toks[i]
        if kind not in ("word", "string"):
            raise LibertyError(f"line {line}: unexpected {name!r}")
        i += 1
        if toks[i][1] == ":":
            i += 1
            val = []
            while toks[i][1] != ";":
                if toks[i][0] == "punct" and toks[i][1] in "{}:()":
                    raise LibertyError(f"line {toks[i][2]}: missing ';' after {name}")
                val.append(toks[i][1])
                i += 1
            i += 1
            parent.attrs.append((name, " ".join(val)))
            return
        expect("(")
        args = []
        while toks[i][1] != ")":
            if toks[i][1] != ",":
                args.append(toks[i][1])
            i += 1
        i += 1
        if i < len(toks) and toks[i][1] == "{":
            i += 1
            g = Group(name, args)
            while toks[i][1] != "}":
                statement(g)
            i += 1
            parent.groups.append(g)
        else:
            if i < len(toks) and toks[i][1] == ";":
                i += 1
            parent.complex.append((name, args))

    root = Group("<file>", [])
    try:
        while i < len(toks):
            statement(root)
    except IndexError:
        raise LibertyError("unexpected end of file (a group or statement not closed)") from None
    if len(root.groups) != 1:
        raise LibertyError(f"expected one top group, found {len(root.groups)}")
    return root.groups[0]


def fmt(x):
    """A number as the Liberty files, lib/onslew.v and lib/REPORT.md write it: 6 significant
    digits, never "-0"."""
    s = f"{x:.6g}"
    return "0" if s in ("-0", "0") else s


def read(path):
    return parse(Path(path).read_text())


def numbers(s):
    """The list of floats in a Liberty string such as "0.1, 0.2, 0.3"."""
    return [float(x) for x in s.replace(",", " ").split()]


def table(g):
    """(index_1, index_2, values as a list of rows) of a table group."""
    i1 = numbers(g.cplx("index_1")[0]) if g.cplx("index_1") else []
    i2 = numbers(g.cplx("index_2")[0]) if g.cplx("index_2") else []
    rows = [numbers(r) for r in (g.cplx("values") or [])]
    return i1, i2, rows


# What the gate compares (SPEC.yaml gates.committed_liberty_vs_regenerated): every attribute of
# every group of the file, the library's header and templates too. A number is within `rel` of
# the regenerated one, or within `abs_ns` where it is a time (the absolute floor is a time: a
# capacitance, energy, power or area has the relative limit alone); anything else is text and
# must be equal. These attributes are logic or names even where they read as a number ("1").
TEXT_ATTRS = {"function", "when", "next_state", "clocked_on", "clocked_on_also", "clear",
              "preset", "enable", "data_in", "three_state", "x_function", "state_function",
              "related_pin", "related_power_pin", "related_ground_pin", "related_output_pin",
              "internal_node", "clear_preset_var1", "clear_preset_var2"}
# Times: simple attributes, the tables of a timing group, and table indices whose template
# variable is a transition.
TIME_ATTRS = {"max_transition", "min_transition", "default_max_transition", "min_period",
              "min_pulse_width_high", "min_pulse_width_low", "intrinsic_rise", "intrinsic_fall"}
TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
               "fall_constraint", "retaining_rise", "retaining_fall", "retain_rise_slew",
               "retain_fall_slew"}
TIME_VARIABLES = {"input_net_transition", "input_transition_time", "related_pin_transition",
                  "constrained_pin_transition", "related_out_pin_transition"}
# Groups told apart by a name (their first argument) and groups told apart by attributes; the
# latter are also compared by position (the n-th timing group of a pin, say), so that two
# groups relabelled as each other fail on the relabelled attribute even where their tables
# happen to agree.
NAMED = ("cell", "pin", "pg_pin", "bus", "bundle")
IDENTITY = {"timing": ("related_pin", "timing_type", "when"),
            "internal_power": ("related_pin", "when"),
            "leakage_power": ("when",)}
TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


def _num(v):
    try:
        return float(v)
    except (TypeError, ValueError):
        return None


def _label(g):
    """A group's key among its siblings: its name, its identifying attributes, or kind(args)
    (a table: its kind alone; its template is compared as text)."""
    if g.kind in NAMED:
        return g.args[0] if g.args else f"{g.kind}()"
    if g.kind in IDENTITY:
        ids = [f"{a}={g.attr(a).strip()}" for a in IDENTITY[g.kind] if g.attr(a) is not None]
        return f"{g.kind}({','.join(ids)})"
    if g.cplx("values") is not None:
        return g.kind
    return f"{g.kind}({','.join(g.args)})"


def _templates(lib):
    """{template name: {1: variable_1, 2: variable_2, ...}} of a library's templates."""
    out = {}
    for t in lib.groups:
        if t.args and any(k.startswith("variable_") for k, _ in t.attrs):
            out[t.args[0]] = {k.split("_")[1]: v for k, v in t.attrs if k.startswith("variable_")}
    return out


def time_unit_ns(lib):
    """The library's time unit in ns (Liberty's default is 1ns); an unreadable one is an error."""
    s = (lib.attr("time_unit") or "1ns").replace(" ", "")
    m = re.fullmatch(r"([0-9.]+)(fs|ps|ns|us)", s)
    if not m:
        raise LibertyError(f"time_unit {s!r}: not a time")
    return float(m.group(1)) * TIME_UNITS_NS[m.group(2)]


def _unique(out, key):
    """key, or key#1, key#2, ... for an attribute given again in the same group."""
    n, k = 0, key
    while k in out:
        n += 1
        k = f"{key}#{n}"
    return k


def entries(g, prefix="", templates=None, parent=None):
    """{path: (value, quantity)} for everything under g: quantity 'time' or 'number' for a float,
    'text' for a string. Paths read like `<cell>/Y/timing(related_pin=A,timing_type=combinational)/
    cell_rise/values[3][2]`; `<cell>/D/timing[0]/timing_type` is the first timing group's
    attribute by position."""
    if templates is None:
        templates = _templates(g) if g.kind == "library" else {}
    out = {}
    table = g.cplx("values") is not None
    variables = templates.get(g.args[0], {}) if g.args and (table or g.kind.endswith("template")) else {}
    skip = IDENTITY.get(g.kind, ())
    for k, v in g.attrs:
        if k in skip:
            continue
        x = None if k in TEXT_ATTRS else _num(v)
        q = "text" if x is None else ("time" if k in TIME_ATTRS else "number")
        out[_unique(out, f"{prefix}{k}")] = (v if x is None else x, q)
    for k, args in g.complex:
        try:
            vals = [numbers(a) for a in args]
        except ValueError:
            out[_unique(out, f"{prefix}{k}")] = (", ".join(args), "text")
            continue
        if f"{prefix}{k}[0]" in out or f"{prefix}{k}[0][0]" in out:
            raise LibertyError(f"{prefix}{k}: given twice")
        if k == "values":
            q = "time" if g.kind in TIME_TABLES and parent == "timing" else "number"
            for r, row in enumerate(vals):
                for c, x in enumerate(row):
                    out[f"{prefix}values[{r}][{c}]"] = (x, q)
        else:
            n_var = k.split("_")[1] if k.startswith("index_") else None
            q = "time" if variables.get(n_var) in TIME_VARIABLES else "number"
            for n, x in enumerate(x for row in vals for x in row):
                out[f"{prefix}{k}[{n}]"] = (x, q)
    if table and g.args:
        out[f"{prefix}template"] = (", ".join(g.args), "text")
    counts, position = {}, {}
    for s in g.groups:
        lab = _label(s)
        n = counts.get(lab, 0)
        counts[lab] = n + 1
        if n:
            lab = f"{lab}#{n}"
        if s.kind in IDENTITY:
            i = position.get(s.kind, 0)
            position[s.kind] = i + 1
            for a in IDENTITY[s.kind]:
                out[f"{prefix}{s.kind}[{i}]/{a}"] = ((s.attr(a) or "").strip(), "text")
        out.update(entries(s, f"{prefix}{lab}/", templates, g.kind))
    return out


REL, ABS = 0.01, 0.0005


def close(a, b, rel=REL, abs_=ABS):
    """a within rel of b (the reference), or within abs_."""
    return abs(a - b) <= max(rel * abs(b), abs_)


def compare(committed, regenerated, rel=REL, abs_ns=ABS):
    """Compare two Liberty files (paths or parsed groups), every entry of each (entries()):
    text equal, numbers within rel of the regenerated one, times within rel or abs_ns (in ns,
    scaled to the library's time_unit). Returns a list of (path, committed value, regenerated
    value) for each entry that differs or that one file lacks (None stands for missing). Empty
    list: they agree. A file that cannot be read, or holds no cell, is an error, not a pass."""
    a = committed if isinstance(committed, Group) else read(committed)
    b = regenerated if isinstance(regenerated, Group) else read(regenerated)
    for name, g in (("committed", a), ("regenerated", b)):
        if g.kind != "library" or not g.sub("cell"):
            raise LibertyError(f"the {name} file is not a library of cells ({g!r})")
    floor = abs_ns / time_unit_ns(b)
    ea, eb = entries(a), entries(b)
    bad = []
    for k, (x, qa) in ea.items():
        y, qb = eb.get(k, (None, None))
        if y is None:
            bad.append((k, x, None))
        elif (qa == "text") != (qb == "text"):
            bad.append((k, x, y))
        elif qa == "text":
            if x != y:
                bad.append((k, x, y))
        elif not close(x, y, rel, floor if qb == "time" else 0.0):
            bad.append((k, x, y))
    for k, (y, _) in eb.items():
        if k not in ea:
            bad.append((k, None, y))
    return bad


def interp(i1, i2, rows, x1, x2):
    """Bilinear interpolation of a table at (x1, x2), inside the index range."""
    def seg(idx, x):
        for k in range(len(idx) - 1):
            if idx[k] <= x <= idx[k + 1]:
                return k, (x - idx[k]) / (idx[k + 1] - idx[k])
        raise ValueError(f"{x} outside {idx[0]}..{idx[-1]}")
    a, fa = seg(i1, x1)
    b, fb = seg(i2, x2)
    v00, v01 = rows[a][b], rows[a][b + 1]
    v10, v11 = rows[a + 1][b], rows[a + 1][b + 1]
    return (v00 * (1 - fa) * (1 - fb) + v01 * (1 - fa) * fb
            + v10 * fa * (1 - fb) + v11 * fa * fb)

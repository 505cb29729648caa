"""Hand-written CDL of the cells, and the small wrapper netlists the checks need."""
import re
from dataclasses import dataclass
from pathlib import Path

from onslew.library.loader import folder


def cell_file(cell, ext, what):
    """cells/<cell>/<cell>.<ext>, a hand-written source of the cell, or a clear error."""
    p = folder(cell) / f"{cell}.{ext}"
    if not p.exists():
        raise FileNotFoundError(f"no hand-written {what} for {cell}: {p}")
    return p


def cdl_path(cell):
    return cell_file(cell, "cdl", "CDL")


SUPPLIES = ("VDD", "VSS")


def pins(cell):
    """Pin names of the cell's .SUBCKT line in its hand CDL, in order."""
    return subckt_pins(cdl_path(cell), cell)


def model_ports(path, name):
    """The ports of `module name (...)` in a Verilog file, in order (comments skipped)."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", " ", Path(path).read_text(), flags=re.S)
    m = re.search(rf"\bmodule\s+{re.escape(name)}\s*\(([^)]*)\)\s*;", text)
    if not m:
        raise ValueError(f"{path} has no `module {name} (...);`")
    return [p.strip() for p in m.group(1).split(",") if p.strip()]


def ports(cell):
    """The cell's ports in the order a user instantiates it by position: the ports of its Verilog
    model (cells/<cell>/<cell>.v), then VDD and VSS: the order of lib/onslew_pwr.v's module and of
    the PINs of lib/onslew.lef. The LVS rows instantiate every cell in it (row_instance), so a
    CDL whose ports are swapped fails LVS; the hand CDL's .SUBCKT and *.PININFO lines must read
    the same (port_order_problems), and the extraction's wrapper and the benches, which take the
    hand CDL's order, agree with it because they do."""
    model = model_ports(cell_file(cell, "v", "Verilog model"), cell)
    if any(p in SUPPLIES for p in model):
        raise ValueError(f"{cell}: its Verilog model has a supply port ({model}): the models carry none")
    return model + list(SUPPLIES)


def port_order_problems(cell, cdl=None):
    """[message] where the port order of a CDL of the cell (default its hand CDL) is not
    ports(cell): its .SUBCKT line, its *.PININFO line."""
    cdl = Path(cdl or cdl_path(cell))
    want = ports(cell)
    out = []
    got = subckt_pins(cdl, cell)
    if got != want:
        out.append(f"{cdl}: .SUBCKT {cell} {' '.join(got)}, but the Verilog model and LEF order is "
                   f"{' '.join(want)}: a user who instantiates {cell} by position connects the wrong nets")
    info = list(read_pininfo(cdl))
    if info != want:
        out.append(f"{cdl}: *.PININFO of {cell} lists {' '.join(info)}, but the Verilog model and LEF order is "
                   f"{' '.join(want)}")
    return out


def subckt_pins(path, name):
    """Pins of `.SUBCKT name ...` in a CDL / SPICE file, in order."""
    for line in Path(path).read_text().splitlines():
        m = re.match(r"\s*\.SUBCKT\s+(\S+)\s+(.*)", line, re.I)
        if m and m.group(1) == name:
            return m.group(2).split()
    raise ValueError(f"{path} has no .SUBCKT {name}")


def row_cdl(cell, row, top, out, cell_cdl=None):
    """CDL of the row `row` (cell names left to right, None for `cell`), subcircuit `top` with
    the ports of `cell`, the cells' own CDL included (for `cell`: cell_cdl when given, e.g. a
    damaged copy). Every cell is instantiated by position in its ports() order, as a user of
    lib/onslew.cdl instantiates it, never in the order of the CDL's own .SUBCKT line: a CDL
    whose ports are swapped then fails LVS. The signal pins of the other cells in the row get nets of their own (they
    connect to nothing but their supplies)."""
    text = Path(cell_cdl or cdl_path(cell)).read_text() + "\n"
    for n in sorted({n for n in row if n and n != cell}):
        text += cdl_path(n).read_text() + "\n"
    text += f".SUBCKT {top} {' '.join(ports(cell))}\n"
    for i, n in enumerate(row):
        text += row_instance(i, n, cell) + "\n"
    out.write_text(text + ".ENDS\n")
    return out


def row_instance(i, n, cell):
    """The X line of place i of an LVS row: `cell` (n None) on the row's ports, another cell n
    with its signal pins on nets of their own; each by position in its ports() order."""
    if n is None:
        return f"X{i} {' '.join(ports(cell))} {cell}"
    conn = [p if p in SUPPLIES else f"{p.lower()}_{i}" for p in ports(n)]
    return f"X{i} {' '.join(conn)} {n}"


def subckt_body(lines, name):
    """(index, line) of every non-blank line between `.SUBCKT name ...` and its `.ENDS` in the
    lines of a CDL or SPICE file (the one walk over a subcircuit)."""
    inside = False
    for k, line in enumerate(lines):
        t = line.split()
        if not t:
            continue
        if t[0].upper() == ".SUBCKT":
            inside = len(t) > 1 and t[1] == name
        elif t[0].upper() == ".ENDS":
            inside = False
        elif inside:
            yield k, line


def has_devices(cell):
    """True when the subcircuit of the cell's hand CDL holds a device or instance line."""
    return any(line.strip()[0].upper() in "MXRCDQ"
               for _, line in subckt_body(cdl_path(cell).read_text().splitlines(), cell))


def device_lines(path, name):
    """The device lines of subcircuit `name` of a CDL, as sorted token lists."""
    return sorted(line.split() for _, line in subckt_body(Path(path).read_text().splitlines(), name)
                  if not line.split()[0].startswith("*"))


@dataclass(frozen=True)
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float     # um
    l: float     # um

    @property
    def nmos(self):
        return "nmos" in self.model


def size_um(v):
    """A CDL size (1.2u, 300.00n, 0.3e-6) in um."""
    m = re.fullmatch(r"([0-9.]+)\s*([unp]?)", v.strip().lower())
    if not m:
        raise ValueError(f"cannot read the size {v!r}")
    return round(float(m.group(1)) * {"u": 1.0, "n": 1e-3, "p": 1e-6, "": 1e6}[m.group(2)], 6)


def devices(cdl, cell):
    """{name: Device} of the M lines of `.SUBCKT cell` in the CDL file."""
    out = {}
    for _, line in subckt_body(Path(cdl).read_text().splitlines(), cell):
        t = line.strip()
        if t[:1].upper() == "M":
            f = t.split()
            kv = dict(x.split("=", 1) for x in f[6:] if "=" in x)
            if kv.get("ng", "1") != "1" or kv.get("m", "1") != "1":
                raise ValueError(f"{cdl}: {f[0]}: only single devices (m=1 ng=1) are drawn")
            out[f[0]] = Device(f[0], f[1], f[2], f[3], f[4], f[5], size_um(kv["w"]), size_um(kv["l"]))
    if not out:
        raise ValueError(f"{cdl} has no device lines in .SUBCKT {cell}")
    return out


def cdl_to_spice(cdl, out):
    """A CDL whose M device lines are made X lines (the kit's ngspice models are subcircuits):
    a netlist ngspice can simulate, e.g. a hand CDL as a schematic."""
    lines = []
    for line in Path(cdl).read_text().splitlines():
        lines.append("X" + line[1:] if re.match(r"M\S+\s", line) else line)
    Path(out).write_text("\n".join(lines) + "\n")
    return out


def pininfo(cell):
    """{pin: 'I'|'O'|'B'} from the `*.PININFO` line of the cell's hand CDL, in pin order."""
    return read_pininfo(cdl_path(cell))


def read_pininfo(path):
    """{pin: 'I'|'O'|'B'} from the `*.PININFO` line of a CDL, in its order."""
    text = Path(path).read_text()
    m = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"{path} has no *.PININFO line")
    out = {}
    for tok in m.group(1).split():
        pin, _, d = tok.partition(":")
        d = d.upper()
        if d not in ("I", "O", "B"):
            raise ValueError(f"{path}: pin {pin} has direction {d!r} (want I, O or B)")
        out[pin] = d
    return out

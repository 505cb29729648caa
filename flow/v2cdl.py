"""CDL of a flat structural Verilog netlist (OpenROAD's write_verilog -include_pwr_gnd), for LVS.

Each instance becomes an X line whose nets follow the pin order of the cell's .SUBCKT line in
its hand CDL (cells/<cell>/<cell>.cdl), which is included at the top. Only named port
connections (.PIN(net)) of scalar nets are understood; anything else is an error. An output pin
left unconnected (CTS's dummy loads leave theirs open) gets a net of its own, nc_<inst>_<pin>.

    python3 flow/v2cdl.py NETLIST.v OUT.cdl
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from onslew.library.netlist import cdl_path, pininfo, pins  # noqa: E402


def _strip(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def parse(text):
    """(module, [ports], [(cell, inst, {pin: net})])."""
    text = _strip(text)
    mods = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, flags=re.S)
    if len(mods) != 1:
        raise ValueError(f"want exactly one module, found {len(mods)}")
    name, ports, body = mods[0]
    ports = [p.strip() for p in ports.split(",") if p.strip()]
    insts = []
    for stmt in body.split(";"):
        s = " ".join(stmt.split())
        if not s or re.match(r"(input|output|inout|wire|assign)\b", s):
            if s.startswith("assign"):
                raise ValueError(f"assign is not supported: {s}")
            continue
        m = re.match(r"(\w+)\s+(\S+)\s*\((.*)\)$", s)
        if not m:
            raise ValueError(f"cannot read statement: {s}")
        cell, inst, conns = m.groups()
        pmap = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns):
            if not re.fullmatch(r"[\w$]+", net):
                raise ValueError(f"{inst}: pin {pin} on unsupported net '{net}'")
            pmap[pin] = net
        insts.append((cell, inst.lstrip("\\"), pmap))
    return name, ports, insts


def to_cdl(text):
    name, ports, insts = parse(text)
    cells = sorted({c for c, _, _ in insts})
    out = [f"* {name}: written by flow/v2cdl.py from a structural Verilog netlist", ""]
    for c in cells:
        out.append(cdl_path(c).read_text().rstrip() + "\n")
    out.append(f".SUBCKT {name} {' '.join(ports)}")
    for cell, inst, pmap in insts:
        order = pins(cell)
        pmap = {**{p: f"nc_{inst}_{p}" for p, k in pininfo(cell).items() if k == "O"}, **pmap}
        missing = [p for p in order if p not in pmap]
        extra = [p for p in pmap if p not in order]
        if missing or extra:
            raise ValueError(f"{inst} ({cell}): unconnected pins {missing}, unknown pins {extra}")
        out.append(f"X{inst} {' '.join(pmap[p] for p in order)} {cell}")
    out.append(".ENDS")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    Path(sys.argv[2]).write_text(to_cdl(Path(sys.argv[1]).read_text()))

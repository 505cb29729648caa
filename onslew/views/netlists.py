"""Whole-library netlists, for the people who take the library as a whole (`make` writes them; a
test holds the committed copies current):

    lib/onslew.cdl     the hand-written CDL of every cell (cells/<cell>/<cell>.cdl), in the views'
                       order: the netlist LVS compares a block with; each .SUBCKT lists its ports
                       in the order of the cell's Verilog model and LEF, or nothing is written
    lib/onslew.spice   the same with the M lines made X lines (the kit's ngspice models are
                       subcircuits): every cell simulatable as its schematic, with the kit's
                       .lib cornerMOSlv.lib section
    lib/onslew_pwr.v   lib/onslew.v with the supply ports VDD and VSS on every module (the tap and
                       the fillers hold only those): the models a netlist written with its power
                       pins (USE_POWER_PINS, OpenROAD's write_verilog -include_pwr_gnd) is
                       simulated with; lib/onslew.v stays the plain one

    python3 -m onslew.views.netlists [--out DIR]
"""
import argparse
import re
import sys
from pathlib import Path

from onslew import ROOT
from onslew.library.cells import view_order
from onslew.library.netlist import cdl_path, port_order_problems

SUPPLIES = ("VDD", "VSS")
FILES = ("onslew.cdl", "onslew.spice", "onslew_pwr.v")


def cdl_text():
    """lib/onslew.cdl. A cell whose hand CDL lists its ports in another order than its Verilog
    model and LEF (onslew.library.netlist.port_order_problems) is refused: a user instantiates
    a subcircuit of lib/onslew.cdl by position."""
    parts = ["* onslew.cdl: the hand-written CDL of every Onslew cell (cells/<cell>/<cell>.cdl),",
             "* gathered by `python3 -m onslew.views.netlists`; devices sg13_lv_nmos / sg13_lv_pmos.", ""]
    for cell in view_order():
        bad = port_order_problems(cell)
        if bad:
            raise ValueError(f"lib/onslew.cdl not written: {bad[0]}")
        parts.append(cdl_path(cell).read_text().rstrip() + "\n")
    return "\n".join(parts)


def spice_text():
    """lib/onslew.cdl with every M device line an X line (onslew.library.netlist.cdl_to_spice's rule)."""
    lines = ["* onslew.spice: lib/onslew.cdl for ngspice: every device an instance of the kit's",
             "* subcircuit model (include the kit's cornerMOSlv.lib section first);",
             "* gathered by `python3 -m onslew.views.netlists`."]
    for line in cdl_text().splitlines()[2:]:
        lines.append("X" + line[1:] if re.match(r"M\S+\s", line) else line)
    return "\n".join(lines) + "\n"


def pwr_text(plain):
    """The models of `plain` (lib/onslew.v's text) with VDD and VSS ports on every module."""
    head = ["// onslew_pwr.v: the models of lib/onslew.v with the supply ports VDD and VSS on every",
            "// module (for netlists written with their power pins: USE_POWER_PINS); written by",
            "// `python3 -m onslew.views.netlists` from lib/onslew.v. The supplies carry no logic.", ""]

    def port(m):
        ports = [p.strip() for p in m.group(2).split(",") if p.strip()]
        extra = [s for s in SUPPLIES if s not in ports]
        if len(extra) != len(SUPPLIES):
            raise ValueError(f"module {m.group(1)} of lib/onslew.v already has a supply port")
        return (f"module {m.group(1)} ({', '.join(ports + extra)});\n"
                f"  inout {', '.join(extra)};")
    text, n = re.subn(r"^module\s+(\w+)\s*\(([^)]*)\);", port, plain, flags=re.M)
    if n != len(view_order()):
        raise ValueError(f"lib/onslew.v holds {n} modules, the library {len(view_order())} cells")
    return "\n".join(head) + text


def texts(plain_v=None):
    plain = Path(plain_v or ROOT / "lib" / "onslew.v").read_text()
    return {"onslew.cdl": cdl_text(), "onslew.spice": spice_text(), "onslew_pwr.v": pwr_text(plain)}


def write(out=None, plain_v=None):
    out = Path(out or ROOT / "lib")
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts(plain_v).items():
        (out / name).write_text(text)
        paths.append(out / name)
    return paths


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m onslew.views.netlists", description=__doc__.split("\n")[0])
    ap.add_argument("--out", type=Path, default=None, help="folder (default lib/)")
    a = ap.parse_args(argv)
    try:
        paths = write(a.out)
    except ValueError as e:       # a hand CDL out of its port order: nothing is written
        print(f"netlists: error: {e}", file=sys.stderr)
        return 1
    for p in paths:
        print(f"netlists: {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

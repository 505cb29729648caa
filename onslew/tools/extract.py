"""Parasitic extraction with Magic (R and C: extresist, ext2spice cthresh 0).

The cell is extracted between two tap cells (a tapless cell alone has floating bulks), from a
flattened copy whose labels sit at the top, so the extracted subcircuit has the cell's pins.
The result is wrapped in a subcircuit named after the cell with the pins of its hand CDL, in
that order: benches instantiate `X... <pins of the CDL> <cell>`.
"""
import re
from pathlib import Path

import klayout.db as db

from onslew import BUILD
from onslew.layout.arrays import between_taps
from onslew.library.build import build
from onslew.library.cells import tap
from onslew.library.netlist import cdl_path, pins
from onslew.pdk.kit import kit_path, tool
from onslew.tools.runs import run, run_dir, ToolError

MAGIC_TCL = """\
gds read {gds}
load {top}
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice -o {top}.spice
quit -noprompt
"""


def flatten_gds(gds, top, out):
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise ToolError(f"{gds} has no cell {top}")
    c = ly.cell(top)
    c.flatten(-1, True)
    opt = db.SaveLayoutOptions()
    opt.add_cell(c.cell_index())
    ly.write(str(out), opt)
    return out


def between_taps_extracted(cell, name, built=None, out=None):
    """(spice path, built) of `cell` between two taps: the cells built from source unless
    `built` ({cell: (CellBuilder, gds)}) holds them, the row's GDS written to `out` (default
    build/gds/<cell>_taps.gds), Magic R+C extracted in the run folder `name`."""
    built = built if built is not None else build([tap(), cell])
    lib, top = between_taps(cell, built)
    gds = Path(out or BUILD / "gds") / f"{top}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(gds))
    return extract(gds, cell, name=name), built


def extract(gds, cell, top=None, name=None, row=None):
    """Extract `top` (default '<cell>_taps') of gds; returns the path of a SPICE file holding
    `.subckt <cell> <CDL pins>` around the extracted netlist.

    The extraction must hold as many devices of each model as the cell's hand CDL (the taps
    around it hold none): a poly that runs into an Activ without crossing it makes a sliver
    transistor (l of a few nm) that the kit's LVS lets through, and that ngspice cannot run.
    row: the cells of the extracted row when it holds more than taps and the cell (the
    checker's row for a cell without devices); their devices are counted too."""
    out = extract_top(gds, top or f"{cell}_taps", pins(cell), subckt=cell, name=name or cell)
    want = {}
    for c in row or [cell]:
        for k, v in device_counts(cdl_path(c), r"^M").items():
            want[k] = want.get(k, 0) + v
    got = device_counts(out, r"^X")
    if want != got:
        raise ToolError(f"extracted {cell} holds the devices {got}, its hand CDL {want}: a device "
                        f"the schematic does not have (a poly running into an Activ?), or one "
                        f"missing; see {out}")
    return out


def device_counts(path, first):
    """{model: count} of the sg13 device lines (starting with `first`) of a netlist."""
    out = {}
    for line in Path(path).read_text().splitlines():
        f = line.split()
        if re.match(first, line, re.I):
            for tok in f[1:]:
                if re.fullmatch(r"sg13_\w+", tok):
                    out[tok] = out.get(tok, 0) + 1
                    break
    return out


def extract_top(gds, top, want, subckt=None, name=None):
    """Extract cell `top` of any GDS (e.g. a kit cell, which holds its own bulk ties) alone.

    Same Magic R+C run as extract(), but the pin list is given (`want`, e.g. the .SUBCKT
    pins of the kit's CDL) instead of read from our hand CDL. Returns the path of a SPICE file
    holding `.subckt <subckt> <want>` (default name '<top>_rc', so that it does not clash
    with Magic's own `.subckt <top>`) around the extracted netlist."""
    subckt = subckt or f"{top}_rc"
    if subckt == top:
        raise ValueError(f"the wrapper may not be named {top}: Magic's subcircuit has that name")
    d = run_dir("ext", name or f"{top}_alone")
    flat = flatten_gds(gds, top, d / "flat.gds")
    (d / "ext.tcl").write_text(MAGIC_TCL.format(gds=flat.name, top=top))
    rc = run([tool("magic"), "-dnull", "-noconsole", "-rcfile",
              str(kit_path("libs.tech/magic/ihp-sg13g2.magicrc")), "ext.tcl"], d, "magic.log")[0]
    raw = d / f"{top}.spice"
    if not raw.exists():
        raise ToolError(f"Magic left no netlist for {top} (exit {rc}); see {d / 'magic.log'}")
    text = raw.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ToolError(f"{raw} has no .subckt {top}")
    ports = m.group(1).split()
    missing = [p for p in want if p not in ports]
    if missing:
        raise ToolError(f"extracted {top} lacks the pins {missing} (has {ports}); see {raw}")
    wrapped = d / f"{subckt}.spice"
    wrapped.write_text(
        f"* {subckt}: Magic R+C extraction of {top} from {Path(gds).name}\n"
        + text + "\n"
        + f".subckt {subckt} {' '.join(want)}\n"
        + f"Xext {' '.join(ports)} {top}\n"
        + ".ends\n")
    return wrapped

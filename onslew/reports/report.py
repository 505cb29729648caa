"""lib/REPORT.md: every combinational cell with a `compare_with` in its cell.yaml beside that
kit cell, read from both Liberty files; for the pairs whose compare_with says `calibrate: true`
(calibrated(): the library's inverter and the kit's) the calibration section "Same bench, same
extraction"; then the row cells' summary (row_cells_section: every combinational, tie and
filler cell with a compare_with, at typ and slow, and what the taller row does to each), and
the sequential cells' sections (sequential_sections()).

Same table point in both (both libraries share the kit's indices): the table centre,
index_1[3] / index_2[3] (onslew.views.verilog.POINT). Corners: typ_1p20V_25C and slow_1p08V_125C.

The sections come from: onslew.reports.pairs (the pairs' figures), calreport (the calibration,
from the committed lib/calibration.yaml that onslew.reports.calibrate writes: rendering reads
only committed files and the kit), rowreport (the row cells), dlyreport (the delay cells),
seqcmp, seqreport and seqcal (the sequential cells).

CLI: python3 -m onslew.reports.report [--lib DIR] [--out FILE] [--cal FILE]
"""
import argparse
import re
import sys
from pathlib import Path

from onslew import ROOT
from onslew.library.cells import compared as cells_compared
from onslew.pdk.spec import CORNERS
from onslew.reports import dlyreport, seqcal, seqcmp, seqreport
from onslew.reports.calreport import CAL_FILE, read_calibration, render_pair
from onslew.reports.pairs import compare, compared, pair_of, rows
from onslew.reports.rowreport import row_cells_section


def sequential_sections():
    """The lines of lib/REPORT.md's sections on the sequential cells, each beside its
    compare_with kit flip-flop: clock to output after extraction of both, area, device count,
    from the committed lib/sequential.yaml (onslew.reports.seqcmp). The Liberty figures of these cells
    join them once the cells are characterised."""
    if not seqcmp.cells():
        return []
    return seqcmp.render(seqcmp.read())


def compare_all(lib_dir=None):
    """{our cell: compare()} for every pair."""
    return {p.ours: compare(lib_dir, p) for p in compared()}


def render(data=None, cal=None, lib_dir=None):
    """REPORT.md's text: every pair of compared() (data {cell: compare()}, cal {cell: its
    calibration document}, or no calibration section when cal is None), then the sequential
    cells' sections."""
    data = compare_all(lib_dir) if data is None else data
    lines = []
    for p in compared():
        lines += render_pair(p, data[p.ours], None if cal is None else cal.get(p.ours))
    lines += row_cells_section(lib_dir)
    lines += dlyreport.render(lib_dir)
    lines += sequential_sections()
    if cells_compared("sequential"):
        lines += seqreport.render(lib_dir)
        lines += seqcal.render()
    return "\n".join(lines)


def write(lib_dir=None, out=None, cal=None):
    """Render REPORT.md from our Liberty files, the committed calibration file and the kit."""
    out = Path(out or ROOT / "lib" / "REPORT.md")
    cal = Path(cal or CAL_FILE)
    if not cal.exists():
        raise FileNotFoundError(f"{cal} missing: run `make calibrate`")
    out.write_text(render(compare_all(lib_dir), read_calibration(cal)))
    return out


def read_report(path):
    """{(our cell, corner, figure label): (ours, kit)} from a REPORT.md (the Liberty tables
    under each "# <cell> beside the kit's <kit cell>")."""
    res, corner, cell, labels = {}, None, None, set()
    for line in Path(path).read_text().splitlines():
        m = re.match(r"# (\S+) beside the kit's (\S+)$", line)
        if m:
            cell, corner = m.group(1), None
            labels = {r[0] for r in rows(pair_of(cell).inp)}
        if line.startswith("## "):
            corner = line[3:].strip()
            corner = corner if corner in CORNERS else None
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cell and corner and len(cells) == 5 and cells[0] in labels:
            res[(cell, corner, cells[0])] = (float(cells[2]), float(cells[3]))
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m onslew.reports.report")
    ap.add_argument("--lib", type=Path, default=None, help="folder of our Liberty files (lib/)")
    ap.add_argument("--out", type=Path, default=None, help="output (lib/REPORT.md)")
    ap.add_argument("--cal", type=Path, default=None, help="calibration file (lib/calibration.yaml)")
    a = ap.parse_args(argv)
    print(f"report: {write(a.lib, a.out, a.cal)}")


if __name__ == "__main__":
    sys.exit(main())

"""Onslew: a 12-track standard-cell library on IHP SG13G2.

The code lives in packages by activity. Each imports only the packages before it in PACKAGES
(and the modules of its own package, without a circle); README's "What is here" shows them,
and tests/test_imports.py holds every module to it.
"""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# Every run writes under BUILD. Tests give each pytest worker its own (ONSLEW_BUILD).
BUILD = Path(os.environ.get("ONSLEW_BUILD", ROOT / "build")).resolve()

# The packages, each importing only those before it (and this module's ROOT and BUILD).
PACKAGES = (
    "pdk",        # the kit and our rules of it: kit paths, SPEC.yaml, rule table, template, the
                  # kit Liberty's conventions, the Liberty reader
    "library",    # the cells: cell.yaml, hand CDL, building the GDS, planted faults
    "layout",     # drawing: the cell builder, columns, the delay-chain and SDFF layouts,
                  # arrays of cells, pictures
    "tools",      # running the tools: run folders, kit DRC and LVS, Magic extraction, XOR
    "sim",        # ngspice: decks, waveforms, the functional benches by kind, clk->Q
    "char",       # characterisation: the process pool, the combinational and register benches
    "views",      # the views written from it: Liberty, LEF, Verilog; OpenSTA
    "reports",    # lib/REPORT.md and the figures it renders: calibration, registers, delay cells
    "pipeline",   # what is run: make, the checker, the lab grader, the block, benches, UNMET.md
)
MAX_LINES = 600   # no module longer

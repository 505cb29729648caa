"""Onslew: a 12-track standard-cell library on IHP SG13G2."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# Every run writes under BUILD. Tests give each pytest worker its own (ONSLEW_BUILD).
BUILD = Path(os.environ.get("ONSLEW_BUILD", ROOT / "build")).resolve()

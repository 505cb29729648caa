"""Onslew: a 12-track standard-cell library on IHP SG13G2."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"

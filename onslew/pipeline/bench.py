"""`make bench`: characterise the whole library at every corner on `nproc` processes and say
how long it took and how many simulations each cell and corner needed. Not a test (it times
wall-clock); the Liberty files go to build/bench/lib, never into lib/.

Target (issue 6): the whole library at three corners in under BENCH_TARGET_MIN minutes on 8 cores.

CLI: python3 -m onslew.pipeline.bench [--jobs N]
"""
import argparse
import sys

from onslew import BUILD
from onslew.char.pool import workers
from onslew.library.cells import kind
from onslew.pdk.spec import CORNERS
from onslew.views.libwriter import generate

BENCH_TARGET_MIN = 10


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m onslew.pipeline.bench", description=__doc__.split("\n")[0])
    ap.add_argument("--jobs", type=int, default=None, help="processes (default: nproc)")
    a = ap.parse_args(argv)
    jobs = a.jobs or workers()
    counts = {}
    paths, dt = generate(tuple(CORNERS), BUILD / "bench" / "lib", jobs, counts)
    cells = sorted({c for _, c in counts}, key=lambda c: (kind(c), c))
    corners = list(CORNERS)
    w = max(len(c) for c in cells) if cells else 4
    print(f"{'cell':<{w}}  {'kind':<13} " + " ".join(f"{c:>16}" for c in corners) + f" {'total':>8}")
    for cell in cells:
        row = [counts.get((c, cell), 0) for c in corners]
        print(f"{cell:<{w}}  {kind(cell):<13} " + " ".join(f"{n:>16}" for n in row) + f" {sum(row):>8}")
    per_corner = [sum(n for (c, _), n in counts.items() if c == corner) for corner in corners]
    total = sum(per_corner)
    print(f"{'all':<{w}}  {'':<13} " + " ".join(f"{n:>16}" for n in per_corner) + f" {total:>8}")
    print(f"bench: {total} simulations, {dt:.1f} s wall on {jobs} processes "
          f"({total / dt if dt else 0:.1f} simulations/s); target: under {BENCH_TARGET_MIN} min "
          f"on 8 cores: {'met' if dt < 60 * BENCH_TARGET_MIN else 'NOT met'}"
          + ("" if jobs == 8 else f" (this run: {jobs} processes)"))
    for c, p in paths.items():
        print(f"bench {c}: {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

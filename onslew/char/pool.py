"""One process pool for work items: every characterisation row, register item, calibration
point is a work item (key, fn, args); run_items runs them on nproc processes (fork), prints
progress to stderr at every tenth of the work and counts the ngspice runs of each."""
import multiprocessing as mp
import os
import sys
import time

from onslew.sim import spice


def workers():
    """Processes for the parallel work (characterisation, `make`'s steps): what `nproc` says
    (the CPUs this process may use)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:          # not on Linux
        return max(1, os.cpu_count() or 1)


def call(item):
    """Run one work item (fn, args) in a worker; returns (result, simulations it ran)."""
    fn, args = item
    n0 = spice.RUNS
    return fn(*args), spice.RUNS - n0


def run_items(items, jobs=None, label="charlib"):
    """Run [(key, fn, args)] on a pool of `jobs` processes (default nproc), printing progress
    to stderr at every tenth of the work. Returns ({key: result}, {key: simulations})."""
    jobs = max(1, jobs or workers())
    out, sims = {}, {}
    t0 = time.time()
    n = len(items)
    step = max(1, n // 10)

    def note(k):
        if k % step == 0 or k == n:
            print(f"{label}: {k}/{n} work items, {sum(sims.values())} simulations, "
                  f"{time.time() - t0:.0f} s", file=sys.stderr, flush=True)
    if jobs > 1 and n > 1:
        with mp.get_context("fork").Pool(min(jobs, n)) as pool:
            it = pool.imap(call, [(fn, args) for _, fn, args in items], chunksize=1)
            for k, ((key, _, _), (r, c)) in enumerate(zip(items, it), 1):
                out[key], sims[key] = r, c
                note(k)
    else:
        for k, (key, fn, args) in enumerate(items, 1):
            out[key], sims[key] = call((fn, args))
            note(k)
    return out, sims

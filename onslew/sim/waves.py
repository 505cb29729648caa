"""Waveform text and waveform reading shared by the benches: PWL source text, ngspice `wrdata`
files, level crossings, values between samples, and the transient lines that stop short of
ngspice's last step."""
from pathlib import Path

from onslew.sim.spice import TSTEP_MAX

TAIL_NS = 0.1        # tstop this far past the last time the bench reads (see tran_lines)


def pwl_text(pts):
    """PWL source points [(t ns, V)] as ngspice text."""
    return " ".join(f"{t:.6f}n {v:.6g}" for t, v in pts)


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames:
    returns (times, {name: values})."""
    lines = Path(path).read_text().split("\n")
    rows = [l.split() for l in lines[1:] if l.strip()]
    t = [float(r[0]) for r in rows]
    cols = {n: [float(r[i + 1]) for r in rows] for i, n in enumerate(names)}
    return t, cols


def crossings(t, v, level):
    """[(time, 'rise'|'fall')] of every crossing of `level` by the waveform (linear
    interpolation between points). A touch without crossing is not counted."""
    out = []
    above = v[0] > level
    for i in range(1, len(v)):
        now = v[i] > level
        if now != above:
            t0, t1, v0, v1 = t[i - 1], t[i], v[i - 1], v[i]
            out.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), "rise" if now else "fall"))
            above = now
    return out


def tran_lines(stop_ns):
    """.control lines of a transient to stop_ns that never takes ngspice's final step: on the
    Magic R+C netlists (milliohm resistors) the step that lands on tstop can shrink to ~1e-24 s
    and abort with "Timestep too small" at tstop, depending on the step history (seen on the
    kit's sg13g2_dfrbp_1 extracted, typ: tstop 6.45-7 ns failed, 6.3 and 8 ns passed). The run is
    halted by `stop when` just past stop_ns, before a tstop TAIL_NS further on."""
    return [f"stop when time > {stop_ns:.6f}n",
            f"tran 1p {stop_ns + TAIL_NS:.6f}n 0 {TSTEP_MAX}"]


def value_at(t, v, at):
    """v (sampled at times t) at time `at`, linearly interpolated; held at the ends."""
    if at <= t[0]:
        return v[0]
    for i in range(1, len(t)):
        if t[i] >= at:
            t0, t1 = t[i - 1], t[i]
            return v[i - 1] + (v[i] - v[i - 1]) * (at - t0) / (t1 - t0) if t1 > t0 else v[i]
    return v[-1]

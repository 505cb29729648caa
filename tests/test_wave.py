"""The bench input waveform (onslew/sim/driver.py, lib/driver_waveform.yaml) and the ngspice retry.

(a) the committed waveform is what the driver gives now (within twice the thinning tolerance);
    a copy with one point moved just past that, or a corner missing, is caught;
(b) onslew.sim.driver.pwl's edges, read here by linear interpolation, cross the delay threshold at
    the time asked and take the table transition from the lower to the upper threshold, at
    every corner, both edges, the smallest and largest table transitions (0.3 % of the
    transition); an edge stretched just past that, either way, fails the check;
(c) the waveform runs from one rail to the other, monotonically;
(d) onslew.sim.spice moves the stop time of a deck's tran and `stop when` lines for its retries.
"""
import copy

import pytest

from onslew.sim import driver as wave
from onslew.pdk.conventions import conventions
from onslew.sim.spice import shift_stop
from onslew.pdk.spec import CORNERS

TOL = 0.003


@pytest.fixture(scope="module")
def fresh():
    return wave.make()


def test_committed_waveform_is_the_driver(fresh):
    committed = wave.read_file(str(wave.WAVE_FILE))
    assert set(committed) == set(CORNERS)
    assert wave.mismatches(committed, fresh) == []
    bad = copy.deepcopy(committed)
    c = next(iter(bad))
    pts = bad[c]["rise"]
    k = len(pts) // 2
    pts[k] = (pts[k][0], pts[k][1] + 1.01 * 2 * wave.THIN)      # just past mismatches' tolerance
    assert [m[:2] for m in wave.mismatches(bad, fresh)] == [(c, "rise")]
    del bad[c]
    assert (c, "rise", "missing") in wave.mismatches(bad, fresh)


def crossing(pts, level, rising):
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"no crossing of {level}")


def edge_errors(pts, corner, edge, slew, t_mid):
    """(delay-threshold time error, transition error), both relative to slew."""
    conv = conventions(corner)
    vdd = CORNERS[corner]["vdd"]
    rising = edge == "rise"
    lo = vdd * conv[f"slew_lower_threshold_pct_{edge}"] / 100
    hi = vdd * conv[f"slew_upper_threshold_pct_{edge}"] / 100
    mid = vdd * conv[f"input_threshold_pct_{edge}"] / 100
    a, b = (lo, hi) if rising else (hi, lo)
    tr = crossing(pts, b, rising) - crossing(pts, a, rising)
    return ((crossing(pts, mid, rising) - t_mid) / slew,
            tr / (slew * conv["slew_derate_from_library"]) - 1)


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("edge", wave.EDGES)
def test_pwl_crossings(corner, edge):
    conv = conventions(corner)
    vdd = CORNERS[corner]["vdd"]
    for slew in (conv["index_1"][0], conv["index_1"][-1]):
        t_mid = 3.0
        pts = wave.pwl(corner, edge, slew, t_mid)
        dt, dtr = edge_errors(pts, corner, edge, slew, t_mid)
        assert abs(dt) < TOL and abs(dtr) < TOL, (corner, edge, slew, dt, dtr)
        before, after = wave.extent(corner, edge, slew)
        assert pts[0][0] == pytest.approx(t_mid - before) and pts[-1][0] == pytest.approx(t_mid + after)
        vs = [v for _, v in pts]
        assert vs[0] == pytest.approx(0 if edge == "rise" else vdd)
        assert vs[-1] == pytest.approx(vdd if edge == "rise" else 0)
        assert all((b >= a) if edge == "rise" else (b <= a) for a, b in zip(vs, vs[1:]))
        # an edge stretched or squeezed about t_mid so that its transition is 1.01 x TOL off,
        # either way, fails the transition check
        for f in ((1 + 1.01 * TOL) / (1 + dtr), (1 - 1.01 * TOL) / (1 + dtr)):
            bad = [(t_mid + (t - t_mid) * f, v) for t, v in pts]
            assert abs(edge_errors(bad, corner, edge, slew, t_mid)[1]) > TOL


@pytest.mark.kitfree
def test_unknown_corner_is_a_clear_error(tmp_path):
    with pytest.raises(KeyError, match="no waveform for"):
        wave.shape("nosuch_corner", "rise")
    with pytest.raises(FileNotFoundError, match="onslew.sim.driver"):
        wave.shape(next(iter(CORNERS)), "rise", path=tmp_path / "none.yaml")


@pytest.mark.kitfree
def test_retry_moves_the_stop_time():
    deck = "* x\n.control\nstop when time > 5.5n\ntran 1p 6.0n 0 2p\nmeas tran a find v(x) at=5n\n.endc\n"
    out = shift_stop(deck, 0.1)
    assert "stop when time > 5.600000n" in out and "tran 1p 6.100000n 0 2p" in out
    assert "at=5n" in out      # measurements stay where they were

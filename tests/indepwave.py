"""Readings of a sampled waveform for the tests' independent benches (tests/test_liberty_independent.py,
tests/test_seqcmp_independent.py): written here, shared with no code of onslew/. Times and values
as lists, linear between samples."""


def value_at(t, y, at):
    """y at time `at` (the last sample after the end)."""
    for k in range(1, len(t)):
        if t[k] >= at:
            if t[k] == t[k - 1]:
                return y[k]
            return y[k - 1] + (y[k] - y[k - 1]) * (at - t[k - 1]) / (t[k] - t[k - 1])
    return y[-1]


def crossings(t, y, level):
    """[(t, 'rise'|'fall')] of every crossing of level."""
    out = []
    for k in range(1, len(t)):
        a, b = y[k - 1] - level, y[k] - level
        if (a < 0 <= b) or (a >= 0 > b):
            out.append((t[k - 1] + (t[k] - t[k - 1]) * (-a) / (b - a), "rise" if b >= 0 else "fall"))
    return out

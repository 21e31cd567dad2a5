"""Reading of a node's settled level at the end of each phase (conv: vicm1_low_v, vicm1_high_v)."""

import numpy as np
import pytest

from tempbridge.phaseends import PhaseEndError, extremes, levels

T = 500e-9
RISES = 1.5e-6 + T * np.arange(6)


def clocked(p1_levels, p2_levels, spike=2.0, step=1e-9):
    """A node that sits at p1_levels[k] through p1 of clock k and p2_levels[k] through p2 (p2 from 250 ns after the
    rise), with a spike of `spike` V for 3 ns at each phase edge and a settling tail after it."""
    t = np.arange(1.0e-6, RISES[-1] + T + 50e-9, step)
    v = np.full_like(t, np.nan)
    for k, rise in enumerate(RISES):
        for a, b, level in ((rise, rise + 250e-9, p1_levels[k]), (rise + 250e-9, rise + T, p2_levels[k])):
            inside = (t >= a) & (t < b)
            v[inside] = level + spike * ((t[inside] - a) < 3e-9) + 0.05 * np.exp(-(t[inside] - a) / 20e-9)
    v[np.isnan(v)] = 1.3
    return t, v


def test_each_phase_reads_its_own_level():
    p1 = [1.30, 1.31, 1.32, 1.33, 1.34, 1.35]
    p2 = [1.20, 1.21, 1.22, 1.23, 1.24, 1.25]
    t, v = clocked(p1, p2)
    read = levels(t, v, RISES)
    assert [phase for _, phase, _ in read] == ["p1", "p2"] * 6
    got = [level for _, _, level in read]
    want = [x for pair in zip(p1, p2) for x in pair]
    assert got == pytest.approx(want, abs=1e-4)


def test_extremes_in_both_orders():
    """The lowest in p2 and the highest in p1 of another clock, then the other way round."""
    p1 = [1.3, 1.3, 1.9, 1.3, 1.3, 1.3]
    p2 = [1.3, 1.3, 1.3, 1.3, 0.7, 1.3]
    t, v = clocked(p1, p2)
    e = extremes(t, v, RISES)
    assert e["high"][:2] == (pytest.approx(1.9, abs=1e-4), "p1") and e["high"][2] == pytest.approx(RISES[2])
    assert e["low"][:2] == (pytest.approx(0.7, abs=1e-4), "p2") and e["low"][2] == pytest.approx(RISES[4])
    t, v = clocked(p2, p1)
    e = extremes(t, v, RISES)
    assert e["high"][:2] == (pytest.approx(1.9, abs=1e-4), "p2") and e["high"][2] == pytest.approx(RISES[2])
    assert e["low"][:2] == (pytest.approx(0.7, abs=1e-4), "p1") and e["low"][2] == pytest.approx(RISES[4])


def test_the_edges_spikes_are_not_read():
    t, v = clocked([1.3] * 6, [1.3] * 6, spike=5.0)
    e = extremes(t, v, RISES)
    assert e["high"][0] == pytest.approx(1.3, abs=1e-4) and e["low"][0] == pytest.approx(1.3, abs=1e-4)


@pytest.mark.parametrize("case", ["short", "nan", "shape", "no_rises", "sparse", "backwards"])
def test_garbled_input_fails(case):
    t, v = clocked([1.3] * 6, [1.3] * 6)
    rises = RISES
    if case == "short":
        t, v = t[: len(t) // 2], v[: len(v) // 2]
    elif case == "nan":
        v = v.copy()
        v[len(v) // 2] = np.nan
    elif case == "shape":
        v = v[:-1]
    elif case == "no_rises":
        rises = []
    elif case == "sparse":
        t, v = clocked([1.3] * 6, [1.3] * 6, step=5e-9)
    elif case == "backwards":
        t = t[::-1]
    with pytest.raises(PhaseEndError):
        levels(t, v, rises)

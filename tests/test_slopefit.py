"""Offset from the slope of x1 (review R8)."""

import math

import pytest

from tempbridge.slopefit import SlopeFitError, fit_slope, offsets, synthetic_x1, vos

N = 16  # samples a state, as the offset bench takes them


def _run(c1, u_a, u_b, a0=math.inf):
    return offsets(synthetic_x1(N, c1, u_a, a0=a0), synthetic_x1(N, c1, u_b, a0=a0), c1)


@pytest.mark.parametrize("c1", [0.4, 0.5])
def test_input_signal_reads_as_cancelled(c1):
    r = _run(c1, +100e-6, -100e-6)  # +100 uV differential input: flips with pol
    assert r["cancelled"] == pytest.approx(100e-6, abs=5e-6)
    assert r["vos_a"] == pytest.approx(100e-6, abs=5e-6)
    assert r["vos_b"] == pytest.approx(-100e-6, abs=5e-6)
    r2 = _run(c1, +200e-6, -200e-6)
    assert r2["cancelled"] == pytest.approx(200e-6, abs=10e-6)
    assert r2["cancelled"] / r["cancelled"] == pytest.approx(2.0, rel=0.02)


def test_state_order_matters():
    r = _run(0.4, -100e-6, +100e-6)
    assert r["cancelled"] == pytest.approx(-100e-6, abs=5e-6)


def test_offset_after_cross_over_cancels():
    r = _run(0.4, 300e-6, 300e-6)
    assert abs(r["cancelled"]) < 5e-6
    assert r["uncancelled"] == pytest.approx(300e-6, abs=5e-6)
    mixed = _run(0.4, 1e-3 + 100e-6, 1e-3 - 100e-6)
    assert mixed["cancelled"] == pytest.approx(100e-6, abs=5e-6)
    assert mixed["uncancelled"] == pytest.approx(1.1e-3, abs=10e-6)


def test_slope_known_answer():
    # x1 drifts by c1*u each clock: c1 = 0.5, u = 1 mV -> 0.5 mV a clock
    assert fit_slope(synthetic_x1(N, 0.5, 1e-3)) == pytest.approx(0.5e-3, rel=1e-6)


def test_finite_gain_leak_adds_no_drift_with_1001():
    r = _run(0.4, 0.0, 0.0, a0=1000.0)  # 60 dB
    assert abs(r["vos_a"]) < 5e-6 and abs(r["vos_b"]) < 5e-6
    assert abs(r["cancelled"]) < 5e-6


def test_alternating_pattern_would_show_the_leak():
    # R8's case: d = 1,0,1,0 leaves x1 at mean -c1/2 and drifts like 0.5/A0 = 500 uV of offset
    # per Vref (fitted with a period-4 pattern, which contains the period-2 one)
    x = synthetic_x1(N, 0.4, 0.0, a0=1000.0, pattern=(1, 0))
    assert abs(vos(x, 0.4)) > 100e-6


def test_bad_samples_fail():
    with pytest.raises(SlopeFitError):
        vos(synthetic_x1(7, 0.4, 0.0), 0.4)
    x = synthetic_x1(N, 0.4, 0.0)
    x[5] = float("nan")
    with pytest.raises(SlopeFitError, match="sample 5"):
        vos(x, 0.4)
    with pytest.raises(SlopeFitError):
        vos(synthetic_x1(N, 0.4, 0.0), 0.0)
    with pytest.raises(SlopeFitError):
        vos(["a"] * N, 0.4)
    with pytest.raises(SlopeFitError):
        vos([], 0.4)

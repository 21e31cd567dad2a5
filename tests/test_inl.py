"""Known answers of the fit-line INL (python/tempbridge/inl.py) that the model bench prints as inl_lsb."""

import numpy as np
import pytest

from tempbridge.inl import InlError, fit_line_inl

LSB = 0.8 / 8192
X = np.linspace(-0.4, 0.4, 401)


def test_ideal_straight_transfer_reads_zero():
    r = fit_line_inl(X, X)
    assert r.inl_lsb == pytest.approx(0.0, abs=1e-9)
    assert r.gain == pytest.approx(1.0)
    assert r.lsb == pytest.approx(97.65625e-6)


def test_gain_and_offset_are_not_nonlinearity():
    r = fit_line_inl(X, 1.01 * X + 250e-6)
    assert r.inl_lsb == pytest.approx(0.0, abs=1e-9)
    assert r.gain == pytest.approx(1.01)
    assert r.offset == pytest.approx(250e-6)


def test_planted_bow_of_three_lsb():
    # vout = vin + B*(vin/0.4)^2: the fit takes out the mean of the parabola, (N+1)/(3(N-1)) of B at N points,
    # so the ends read B*(1 - that) = 1.995 LSB for B = 3 LSB at 401 points (a factor of 2 in the LSB reads 1.0 or 4.0)
    n = len(X)
    r = fit_line_inl(X, X + 3 * LSB * (X / 0.4) ** 2)
    assert r.inl_lsb == pytest.approx(3 * (1 - (n + 1) / (3 * (n - 1))), rel=1e-6)
    assert r.inl_lsb == pytest.approx(1.995, abs=1e-3)
    assert abs(r.worst_vin) == pytest.approx(0.4)
    assert r.worst_signed_lsb > 0


def test_worst_point_found_on_either_side():
    # a cubic plus a larger bump near +0.3 V, then the same mirrored: the worst moves to -0.3 V with it
    bump = 2.5 * LSB * np.exp(-((X - 0.3) / 0.02) ** 2)
    right = fit_line_inl(X, X + bump)
    left = fit_line_inl(X, X + bump[::-1])
    assert right.worst_vin == pytest.approx(0.3, abs=1e-9)
    assert left.worst_vin == pytest.approx(-0.3, abs=1e-9)
    assert right.inl_lsb == pytest.approx(left.inl_lsb)
    assert 2.0 < right.inl_lsb < 2.5


def test_swapped_gain_sign_fails():
    with pytest.raises(InlError, match="gain"):
        fit_line_inl(X, -X)


def test_missing_or_garbled_input_fails():
    with pytest.raises(InlError):
        fit_line_inl([], [])
    with pytest.raises(InlError):
        fit_line_inl(X, X[:-1])
    y = X.copy()
    y[7] = np.nan
    with pytest.raises(InlError):
        fit_line_inl(X, y)
    with pytest.raises(InlError):
        fit_line_inl(X[::-1], X[::-1])
    with pytest.raises(InlError):
        fit_line_inl([0.0, 0.1, 0.1, 0.2], [0.0, 0.1, 0.1, 0.2])

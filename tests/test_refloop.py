"""Reference loop and filter (architecture, section "Loop and filter"; review R1, R2)."""

import numpy as np
import pytest

from tempbridge import refloop as r


@pytest.mark.parametrize("m", [2, 64, 512])
def test_full_scale_codes_have_the_right_sign(m):
    # R1: all ones in A and all zeros in B is +full scale; swapped is -full scale.
    assert r.filter([1] * m, [0] * m) == m * (m - 1)
    assert r.filter([0] * m, [1] * m) == -m * (m - 1)
    assert r.code_to_vin(r.filter([1] * m, [0] * m), m) == pytest.approx(1.0)


def test_weights_are_m_minus_1_minus_k():
    # R2: a single 1 at clock k of half A moves S by M-1-k (code by twice that).
    m = 64
    base = r.filter([0] * m, [1] * m)
    for k in (0, 1, 2, 10, m - 2, m - 1):
        a = [0] * m
        a[k] = 1
        assert (r.filter(a, [1] * m) - base) // 2 == m - 1 - k
    # and in half B a 0 (complemented to 1) at clock k weighs the same
    b = [1] * m
    b[5] = 0
    assert (r.filter([0] * m, b) - base) // 2 == m - 1 - 5


def test_accumulator_order_acc2_first():
    # acc2 += acc1 before acc1 += b: bits 1,0,0 give acc2 = 0+1+1 = 2 (not 3).
    assert r.accumulate([1, 0, 0], 0) == 2
    assert r.accumulate([0, 1, 1], 1) == 2


def test_first_decisions_known_answer():
    # Worked by hand at u = +0.32, c1 = c2 = 0.5, a1 = a2 = 4:
    # y = 0.32, -1.04, 0.92, 0.20, -1.20 -> b = 1, 0, 1, 1, 0
    assert r.loop(0.32, 5, 0.5, 0.5, 4, 4) == [1, 0, 1, 1, 0]
    assert r.loop(-0.32, 5, 0.5, 0.5, 4, 4) == [0, 1, 0, 0, 1]


def test_y_zero_decides_zero():
    assert r.loop(0.0, 2)[0] == 0


@pytest.mark.parametrize("m,bound", [(64, 1.27e-3), (512, 20e-6)])
def test_ideal_loop_within_error_bound(m, bound):
    worst = 0.0
    for vin in np.linspace(-0.4, 0.4, 81):
        worst = max(worst, abs(r.convert(vin, m) - vin))
    assert worst <= bound
    assert worst > bound / 4  # the sweep does reach the quantisation error, not a trivial zero


def test_scaled_coefficients_keep_the_bound():
    # the error bound does not depend on c1, c2 (scaling.py's realised set)
    for vin in np.linspace(-0.4, 0.4, 41):
        assert abs(r.convert(vin, 64, 0.4, 0.625, 5, 4) - vin) <= 1.27e-3


def test_sign_and_offset_cancellation():
    est = r.convert(0.32, 64)
    assert abs(est - 0.32) < 1.27e-3
    assert abs(r.convert(-0.32, 64) + 0.32) < 1.27e-3
    # an offset after the cross-over (same sign in both halves) cancels ...
    assert abs(r.convert(0.1, 512, offset=0.01) - 0.1) < 20e-6
    # ... while one half alone would carry it
    bits = r.loop(0.11, 512)
    half_a = r.code_to_vin(2 * (2 * r.accumulate(bits, 0)) - 512 * 511, 512)
    assert abs(half_a - 0.11) < 20e-6


def test_over_range():
    m = 64
    assert not r.over_range(int(0.4 * m * (m - 1)), m)
    assert r.over_range(int(0.4 * m * (m - 1)) + 1, m)
    assert r.over_range(-int(0.4 * m * (m - 1)) - 1, m)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        r.filter([1, 0, 2], [0, 0, 0])
    with pytest.raises(ValueError):
        r.filter([1, 0, 1], [0, 0])
    with pytest.raises(ValueError):
        r.filter([1], [0])
    with pytest.raises(ValueError):
        r.loop(float("nan"), 64)
    with pytest.raises(ValueError):
        r.loop(0.1, 0)

"""Coefficient scaling (the paper, section III, steps 1 to 5)."""

import pytest

from tempbridge import scaling as s


def test_max_swings_known_answer():
    # u = +-0.3, c1 = c2 = 0.5, two clocks by hand: x1 = -0.35 then +0.30, x2 = 0 then -0.175
    x1, x2 = s.max_swings(0.5, 0.5, 2, umax=0.3, n_inputs=2)
    assert x1 == pytest.approx(0.35)
    assert x2 == pytest.approx(0.175)


def test_swings_scale_with_c1_and_c1c2():
    x1a, x2a = s.max_swings(1.0, 1.0, 128)
    x1b, x2b = s.max_swings(0.5, 0.5, 128)
    assert x1b == pytest.approx(x1a * 0.5)
    assert x2b == pytest.approx(x2a * 0.25)


def test_clocks_for_bits_known_answer():
    # c1*c2 = 0.25, X2 = 0.9, 13 bits over 0.8 Vref: M*(M-1) >= 147456 -> M = 385
    assert s.clocks_for_bits(0.25, 0.9) == 385
    # twice c1*c2 needs M*(M-1) >= 73728 -> M = 273 (272*271 = 73712)
    assert s.clocks_for_bits(0.5, 0.9) == 273
    with pytest.raises(ValueError):
        s.clocks_for_bits(0.0, 0.9)


def test_procedure_keeps_ntf_and_swing():
    r = s.procedure()
    assert r["a1"] * r["c1"] == pytest.approx(2.0)
    assert r["a2"] * r["c1"] * r["c2"] == pytest.approx(1.0)
    assert isinstance(r["a1"], int) and isinstance(r["a2"], int)
    assert r["x1_max"] <= s.SWING_LIMIT and r["x2_max"] <= s.SWING_LIMIT
    assert r["m_bits"] <= s.M_PRODUCT
    # the swings are not wasted: each within 30% of the limit
    assert r["x1_max"] > 0.7 * s.SWING_LIMIT and r["x2_max"] > 0.7 * s.SWING_LIMIT


def test_first_cut_x1_is_over_the_limit():
    # c1 = 0.5 peaks at about 0.92 V near the edge of the input range on a fine grid
    x1, _ = s.max_swings(0.5, 0.5, 512)
    assert 0.9 < x1 < 1.0


def test_bad_input_fails():
    with pytest.raises(ValueError):
        s.max_swings(0.0, 0.5, 64)


def test_worst_swings_take_the_larger_of_either_offset_sign():
    c1, c2 = 0.4, 0.625
    yos = (1 + 5 + 4) * s.COMP_OFFSET
    plus = s.max_swings(c1, c2, 256, y_offset=+yos)
    minus = s.max_swings(c1, c2, 256, y_offset=-yos)
    none = s.max_swings(c1, c2, 256)
    w = s.worst_swings(c1, c2, 256)
    assert w[0] == max(plus[0], minus[0], none[0])
    assert w[1] == max(plus[1], minus[1], none[1])
    assert w[1] > none[1]  # the offset does widen x2

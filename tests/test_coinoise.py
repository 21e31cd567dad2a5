"""Noise through the two-half CoI filter (python/tempbridge/coinoise.py; review R14)."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from tempbridge import coinoise as cn
from tempbridge import scaling

FCLK = cn.CLOCK_HZ
T = 1.0 / FCLK


def brute_force(f_lo, f_hi, density, m, chopped, per_feature=20):
    """integral S |H|^2 df by the trapezoid rule on a grid that resolves |H|^2 (its features are fclk/(2M+2) wide,
    per_feature points each), |H|^2 summed directly from the impulse response: independent of the lag sums in
    coinoise.variance."""
    lo = np.geomspace(f_lo, min(f_hi, 2e3), 4000)
    step = FCLK / (2 * m + cn.RESET_CLOCKS) / per_feature
    hi = np.arange(lo[-1], f_hi, step)
    f = np.unique(np.concatenate([lo, hi, [f_hi]]))
    h = cn.impulse_response(m, chopped)
    n = np.arange(h.size)
    h2 = np.empty(f.size)
    for k in range(0, f.size, 2000):
        h2[k:k + 2000] = np.abs((np.exp(-2j * np.pi * np.outer(f[k:k + 2000] * T, n)) * h).sum(axis=1)) ** 2
    return float(np.trapezoid(density(f) * h2, f))


# ---- the impulse response and |H|^2 ----

@pytest.mark.parametrize("m", [2, 64, 512])
def test_dc_input_reads_itself_ahead_of_the_cross_over_and_zero_after(m):
    assert cn.impulse_response(m, False).sum() == pytest.approx(1.0, abs=1e-12)
    assert cn.impulse_response(m, True).sum() == pytest.approx(0.0, abs=1e-12)
    assert cn.response(0.0, m, False) == pytest.approx(1.0, abs=1e-12)
    assert cn.response(0.0, m, True) == pytest.approx(0.0, abs=1e-20)
    # periodic in fclk: a DC-like alias at every multiple of the clock
    assert cn.response(3 * FCLK, m, False) == pytest.approx(1.0, abs=1e-9)


def test_weights_are_refloops_triangle_in_both_halves():
    # M = 4: half A weighs 3, 2, 1, 0 over M(M-1) = 12; two reset clocks; half B the same (+) or negated (-)
    h = cn.impulse_response(4, False)
    assert np.allclose(h * 12, [3, 2, 1, 0, 0, 0, 3, 2, 1, 0])
    assert np.allclose(cn.impulse_response(4, True) * 12, [3, 2, 1, 0, 0, 0, -3, -2, -1, 0])


@pytest.mark.parametrize("m", [64, 512])
def test_noise_gain_is_the_architectures_4_over_3m_a_half_halved(m):
    g = cn.noise_gain(m)
    assert g == pytest.approx((2 * m - 1) / (3 * m * (m - 1)), rel=1e-12)
    assert g == pytest.approx(4 / (3 * m) / 2, rel=0.01)
    # Parseval: the mean of |H|^2 over one clock period is sum h^2, in both sign cases
    f = (np.arange(20000) + 0.5) / 20000 * FCLK
    assert cn.response(f, m, False).mean() == pytest.approx(g, rel=1e-6)
    assert cn.response(f, m, True).mean() == pytest.approx(g, rel=1e-6)


# ---- white spectra: the closed form sum h^2 / (sum h)^2 times the sampling bandwidth ----

@pytest.mark.parametrize("m", [64, 512])
@pytest.mark.parametrize("chopped", [False, True])
@pytest.mark.parametrize("bandwidth", [FCLK / 2, 5 * FCLK])
def test_white_density_gives_the_rms_of_the_weights(m, chopped, bandwidth):
    # white from 0 to a multiple of fclk/2: samples are uncorrelated with variance S*B
    s0 = 4e-17  # V^2/Hz
    var = cn.variance([0.0, bandwidth], [s0, s0], m, chopped)
    h = cn.impulse_response(m, False)
    closed = s0 * bandwidth * np.sum(h ** 2) / np.sum(h) ** 2
    assert var == pytest.approx(closed, rel=1e-9)
    # a factor of 2 in the density or in the bandwidth shows
    assert cn.variance([0.0, bandwidth], [2 * s0, 2 * s0], m, chopped) == pytest.approx(2 * closed, rel=1e-9)


@pytest.mark.parametrize("chopped", [False, True])
def test_kt_over_c_of_an_rc_sampler(chopped):
    # R = 1 kOhm on C = 0.5 pF: S = 4kTR/(1 + (2 pi f RC)^2) holds kT/C; tau = 0.5 ns << T, so the samples are
    # uncorrelated and the code's variance is kT/C * sum h^2; the table runs 40 points a decade to 10^5/tau
    kt = cn.BOLTZMANN * 300.0
    r, c = 1e3, 0.5e-12
    f = np.concatenate([[0.0], np.geomspace(0.1, 1e5 / (2 * np.pi * r * c), 40 * 15 + 1)])
    s = 4 * kt * r / (1 + (2 * np.pi * f * r * c) ** 2)
    var = cn.variance(f, s, 512, chopped)
    assert var == pytest.approx(kt / c * cn.noise_gain(512), rel=2e-3)


@pytest.mark.parametrize("chopped", [False, True])
def test_correlated_samples_of_a_slow_rc(chopped):
    # tau = 2T: R(nT) = (kT/C) exp(-n/2), so var = (kT/C) * sum_jk h_j h_k exp(-|j-k|/2), a closed sum
    kt = cn.BOLTZMANN * 300.0
    c = 1e-12
    tau = 2 * T
    f = np.concatenate([[0.0], np.geomspace(1.0, 1e5 / (2 * np.pi * tau), 40 * 10 + 1)])
    s = 4 * kt * (tau / c) / (1 + (2 * np.pi * f * tau) ** 2)
    m = 64
    h = cn.impulse_response(m, chopped)
    n = np.arange(h.size)
    closed = kt / c * float(h @ np.exp(-np.abs(n[:, None] - n[None, :]) * T / tau) @ h)
    assert cn.variance(f, s, m, chopped) == pytest.approx(closed, rel=3e-3)
    # and it is not the uncorrelated answer: the weighting does see the correlation
    assert abs(closed - kt / c * cn.noise_gain(m)) > 0.2 * closed


# ---- 1/f spectra ----

@pytest.mark.parametrize("m", [64, 512])
def test_low_band_flicker_closed_forms(m):
    # K/f from 1 mHz to 1 Hz, far below 1/T_conversion: |H|^2 = 1 unchopped, so var = K ln(1000); chopped
    # |H|^2 = (pi f (M+2) T)^2 (half A against half B delayed by M+2 clocks), so var = K pi^2 (M+2)^2 T^2 f^2/2
    k = 1e-12  # V^2
    f = np.geomspace(1e-3, 1.0, 40 * 3 + 1)
    s = k / f
    # the table is linear between its points: its own integral is the exact reference
    table = float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(f)))
    assert table == pytest.approx(k * math.log(1000.0), rel=3e-3)
    assert cn.variance(f, s, m, False) == pytest.approx(table, rel=1e-5)
    d = (m + cn.RESET_CLOCKS) * T
    chopped_closed = k * math.pi ** 2 * d ** 2 * (1.0 - 1e-6) / 2
    assert cn.variance(f, s, m, True) == pytest.approx(chopped_closed, rel=3e-3)


@pytest.mark.parametrize("m", [64, 512])
@pytest.mark.parametrize("chopped", [False, True])
def test_flicker_over_the_whole_band_against_brute_force(m, chopped):
    # K/f from 10 Hz to 4 MHz (twice the clock: one alias band), tabulated at 20 points a decade
    k = 1e-12
    f = np.geomspace(10.0, 4e6, 20 * 6 + 1)
    ours = cn.variance(f, k / f, m, chopped)
    ref = brute_force(10.0, 4e6, lambda x: k / x, m, chopped)
    assert ours == pytest.approx(ref, rel=0.01)


@pytest.mark.parametrize("m", [64, 512])
def test_chopping_rejects_flicker_by_orders_of_magnitude(m):
    # K/f from 10 mHz to 100 Hz: the chopped weighting leaves less than 1/1000 of the unchopped variance
    k = 1e-12
    f = np.geomspace(0.01, 100.0, 20 * 4 + 1)
    plain = cn.variance(f, k / f, m, False)
    chopped = cn.variance(f, k / f, m, True)
    assert chopped < 1e-3 * plain
    assert chopped > 0.0


def test_rms_and_a_shifted_band():
    # rms is the root of the variance; white noise in the band 1..2 x fclk/2 reads as white from 0 (alias)
    s0 = 1e-16
    assert cn.rms([0.0, FCLK / 2], [s0, s0], 64, False) ** 2 == pytest.approx(
        cn.variance([0.0, FCLK / 2], [s0, s0], 64, False), rel=1e-12)
    assert cn.variance([FCLK / 2, FCLK], [s0, s0], 64, False) == pytest.approx(
        cn.variance([0.0, FCLK / 2], [s0, s0], 64, False), rel=1e-9)


def test_ktc_hand_figure_of_the_architecture():
    # Cs1 = 0.5 pF at 27 C, 1024-clock conversion: about 7 uVrms (architecture, section Budgets)
    v = math.sqrt(cn.ktc_variance(0.5e-12, 512, 27.0))
    assert v == pytest.approx(6.57e-6, rel=0.01)
    assert math.sqrt(cn.ktc_variance(1.0e-12, 512, 27.0)) == pytest.approx(v / math.sqrt(2), rel=1e-12)


# ---- missing or garbled input fails loudly ----

GOOD_F = [1.0, 10.0, 100.0]
GOOD_S = [1e-15, 1e-16, 1e-17]


@pytest.mark.parametrize("freqs,density,what", [
    ([], [], "at least two"),
    ([1.0], [1e-15], "at least two"),
    (GOOD_F, [1e-15, float("nan"), 1e-17], "not finite"),
    (GOOD_F, [1e-15, float("inf"), 1e-17], "not finite"),
    (GOOD_F, [1e-15, -1e-16, 1e-17], "negative density"),
    ([1.0, 10.0, 10.0], GOOD_S, "do not increase"),
    ([1.0, 100.0, 10.0], GOOD_S, "do not increase"),
    ([-1.0, 10.0, 100.0], GOOD_S, "negative frequency"),
    ([1.0, float("nan"), 100.0], GOOD_S, "frequency that is not finite"),
    (GOOD_F, GOOD_S[:2], "3 frequencies but 2"),
    ([[1.0, 10.0]], [[1e-15, 1e-16]], "1-D"),
    (GOOD_F, ["a", "b", "c"], "not numeric"),
])
def test_garbled_spectrum_fails(freqs, density, what):
    with pytest.raises(ValueError, match=what):
        cn.variance(freqs, density, 64, False)


@pytest.mark.parametrize("m", [1, 0, 2.5, True, "64"])
def test_bad_m_fails(m):
    with pytest.raises(ValueError, match="M must be"):
        cn.variance(GOOD_F, GOOD_S, m, False)


def test_bad_sign_case_and_clock_fail():
    with pytest.raises(ValueError, match="chopped"):
        cn.variance(GOOD_F, GOOD_S, 64, 1)
    with pytest.raises(ValueError, match="fclk"):
        cn.variance(GOOD_F, GOOD_S, 64, False, fclk=0.0)
    with pytest.raises(ValueError, match="capacitance"):
        cn.ktc_variance(-1e-12, 512, 27.0)


# ---- the noise bench's own readers and its sum (benches/noise.py) ----

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_reads_c1_from_the_cell_and_it_is_the_scalings(bench):
    c1, n_cs, unit = bench.netlist_c1(ROOT / "cells" / "int1_sc.spice")
    assert (c1, n_cs) == (pytest.approx(0.4), 10)
    assert unit == "c.xi.xsc.xcs1p0.c1"
    assert c1 == pytest.approx(scaling.procedure()["c1"], rel=1e-3)


def test_bench_c1_check_fails_on_unequal_units_or_no_cell(bench, tmp_path):
    with pytest.raises(ValueError, match="differ in size"):
        bench.netlist_c1(CASES / "noise_int1_sc_unequal.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    with pytest.raises(ValueError, match="no int1_sc"):
        bench.netlist_c1(empty)


def test_bench_reads_an_ascii_raw_file(bench):
    vectors = bench.read_ascii_raw(CASES / "noise_raw_good.txt")
    assert set(vectors) == {"time", "v(x1p)", "v(xi.cm1)"}
    assert vectors["v(x1p)"].tolist() == [1.4024, 1.41]
    assert vectors["v(xi.cm1)"].tolist() == [0.8164, 0.82]


def test_bench_raw_reader_fails_on_a_truncated_file(bench, tmp_path):
    with pytest.raises(ValueError, match="holds 7 numbers, expected 8"):
        bench.read_ascii_raw(CASES / "noise_raw_truncated.txt")
    bad = tmp_path / "bad.raw"
    bad.write_text((CASES / "noise_raw_good.txt").read_text().replace("1.410000000000000e+00", "nan"))
    with pytest.raises(ValueError, match="not finite"):
        bench.read_ascii_raw(bad)
    with pytest.raises(ValueError, match="no values"):
        bench.read_ascii_raw(CASES / "record_garbled.txt")


def test_bench_nodesets_start_from_the_free_point_but_the_held_nodes(bench):
    free = {"x1p": 1.11, "x1n": 1.12, "xi.cm1": 0.93, "xi.vgp": 1.06, "xi.vgn": 1.07, "xi.xota.tail": 1.915,
            "vcmo": 1.274, "n2": 0.0, "xbias.nc": 0.89}
    lines = bench.nodeset_text(free).splitlines()
    assert lines == [".nodeset v(vcmo)=1.274", ".nodeset v(xi.xota.tail)=1.915"]


def test_bench_nodesets_fail_on_an_empty_or_broken_point(bench):
    with pytest.raises(ValueError, match="no node"):
        bench.nodeset_text({"x1p": 1.1, "xbias.nc": 0.9})
    with pytest.raises(ValueError, match="v\\(vcmo\\) = nan"):
        bench.nodeset_text({"vcmo": float("nan"), "vcmi": 1.2})


def test_bench_sum_weighs_each_part_in_its_own_sign_case(bench):
    m, s0 = 512, 1e-16
    f = np.geomspace(0.1, 1e10, 20 * 11 + 1)
    zero = np.zeros(f.size)
    white = np.full(f.size, s0)
    flicker = np.where(f <= 100.0, 1e-12 / f, 0.0)   # 1/f up to 100 Hz
    g = cn.noise_gain(m)
    # white over 10 GHz, all in the bridge: S*B*sum h^2, nothing in the chopped part
    parts = bench.estimate(f, white, white, zero, 0.0, 0.4, m)
    assert parts["bridge"] == pytest.approx(s0 * (f[-1] - f[0]) * g, rel=1e-3)
    assert parts["p1_after"] == 0.0 and parts["p2"] == 0.0 and parts["leak"] == 0.0
    assert parts["total"] == pytest.approx(parts["bridge"], rel=1e-12)
    # low-frequency 1/f ahead of the cross-over is kept, after it (p1's rest or p2) chopped away: a swapped case shows
    ahead = bench.estimate(f, flicker, flicker, zero, 0.0, 0.4, m)["total"]
    after = bench.estimate(f, flicker, zero, zero, 0.0, 0.4, m)["total"]
    in_p2 = bench.estimate(f, zero, zero, flicker, 0.0, 0.4, m)["total"]
    assert after < 1e-2 * ahead
    assert in_p2 == pytest.approx(after, rel=1e-9)


def test_bench_leak_bound_known_answer(bench):
    # shot noise of 100 pA into each virtual ground: S_I = 2qI a side, twice that across the pair; on Ci1 = 1.25 pF
    # it reads S_I/(w Ci1)^2; one clock adds S_I*T/2 of charge variance, /Cs1^2 input-referred, Cs1 = c1*Ci1
    c1, ci1, s_i = 0.4, 1.25e-12, 2 * 2 * 1.602e-19 * 100e-12
    f = np.geomspace(0.1, 1e10, 20 * 11 + 1)
    zero = np.zeros(f.size)
    at_f0 = s_i / (2 * np.pi * f[0] * ci1) ** 2
    leak = bench.estimate(f, zero, zero, zero, at_f0, c1, 512)["leak"]
    assert leak == pytest.approx(s_i * T / 2 / (c1 * ci1) ** 2 * cn.noise_gain(512), rel=1e-9)


def test_bench_sum_fails_on_garbled_spectra(bench):
    f = np.geomspace(0.1, 1e10, 20 * 11 + 1)
    zero = np.zeros(f.size)
    white = np.full(f.size, 1e-16)
    with pytest.raises(ValueError, match="exceeds the whole"):
        bench.estimate(f, white, 2 * white, zero, 0.0, 0.4, 512)
    with pytest.raises(ValueError, match="not finite"):
        bench.estimate(f, white, white, np.full(f.size, np.nan), 0.0, 0.4, 512)
    with pytest.raises(ValueError, match="lowest frequency"):
        bench.estimate(f, white, white, zero, float("nan"), 0.4, 512)
    with pytest.raises(ValueError, match="c1"):
        bench.estimate(f, white, white, zero, 0.0, 0.0, 512)

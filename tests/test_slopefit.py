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


def test_planted_drift_reads_at_each_window_and_flips_with_order():
    # A level still settling after the wake (review R19): an error that moves by g = 2 uV a clock and keeps its
    # sign in both states, beside a +100 uV input signal (flips with pol). The deck's windows: the first state
    # over clocks 15..30, the second over 33..48 (16 each). Each state reads its offset at its clock start + 8:
    # vos_A = u + 23 g = 146 uV, vos_B = -u + 41 g = -18 uV, cancelled (vos_A - vos_B)/2 = u - 9 g = 82 uV.
    c1, u, g = 0.4, 100e-6, 2e-6
    a = synthetic_x1(N, c1, u, drift=g, start=15)
    b = synthetic_x1(N, c1, -u, drift=g, start=33)
    r = offsets(a, b, c1)
    assert r["vos_a"] == pytest.approx(146e-6, abs=0.05e-6)
    assert r["vos_b"] == pytest.approx(-18e-6, abs=0.05e-6)
    assert r["cancelled"] == pytest.approx(82e-6, abs=0.05e-6)
    assert r["uncancelled"] == pytest.approx(146e-6, abs=0.05e-6)
    # the states in the other order (B over 15..30, A over 33..48): the drift's share of the cancelled figure
    # changes sign (u + 9 g = 118 uV), the input's does not; the mean of both orders is the input alone.
    # vos_A = u + 41 g = 182 uV, vos_B = -u + 23 g = -54 uV
    a2 = synthetic_x1(N, c1, u, drift=g, start=33)
    b2 = synthetic_x1(N, c1, -u, drift=g, start=15)
    r2 = offsets(a2, b2, c1)
    assert r2["vos_a"] == pytest.approx(182e-6, abs=0.05e-6)
    assert r2["vos_b"] == pytest.approx(-54e-6, abs=0.05e-6)
    assert r2["cancelled"] == pytest.approx(118e-6, abs=0.05e-6)
    assert (r["cancelled"] + r2["cancelled"]) / 2 == pytest.approx(u, abs=0.05e-6)
    # a drift of the other sign moves the reading the other way, by the same 18 uV
    r3 = offsets(synthetic_x1(N, c1, u, drift=-g, start=15), synthetic_x1(N, c1, -u, drift=-g, start=33), c1)
    assert r3["cancelled"] == pytest.approx(118e-6, abs=0.05e-6)


def test_drift_alone_reads_as_the_offset_at_mid_window():
    # no offset, drift only: one state's reading is drift*(start + n/2), with n = 16
    assert vos(synthetic_x1(N, 0.4, 0.0, drift=1e-6, start=0), 0.4) == pytest.approx(8e-6, abs=0.02e-6)
    assert vos(synthetic_x1(N, 0.4, 0.0, drift=1e-6, start=10), 0.4) == pytest.approx(18e-6, abs=0.02e-6)


# ---- the offset bench's post script (benches/offset_post.py) on records written here ----

import importlib.util  # noqa: E402
from pathlib import Path  # noqa: E402

_POST = Path(__file__).resolve().parents[1] / "benches" / "offset_post.py"


def _post():
    spec = importlib.util.spec_from_file_location("offset_post", _POST)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _record(path, u_a, u_b, order=0, c1=0.4, vdd=3.3, drop_state=False):
    """A record as benches/offset.sp writes it: t x1 t pol t rst, the deck's clocks (wake, idle and reset 0..14,
    first state 15..30, reset 31..32, second state 33..48), x1 from synthetic_x1 after each clock's p2, 0 in reset."""
    first, second = (u_a, u_b) if order == 0 else (u_b, u_a)
    xs = {}
    for k0, u in ((15, first), (33, second)):
        for i, x in enumerate(synthetic_x1(N, c1, u)):
            xs[k0 + i] = x
    rows = []
    prev = 0.0
    for k in range(49):
        state = 0 if k < 15 else 1 if k < 31 else 0 if k < 33 else 2
        if drop_state and state == 2:
            state = 0
        pol_high = (state == 2) != (order == 1) if state else (k >= 32) != (order == 1)
        x_end = xs.get(k, 0.0) if state else 0.0
        for dt, x in ((10e-9, prev), (250e-9, prev), (485e-9, x_end), (495e-9, x_end)):
            rows.append((k * 500e-9 + dt, x, vdd if pol_high else 0.0, 0.0 if state else vdd))
        prev = x_end
    with open(path, "w") as f:
        for t, x, p, r in rows:
            f.write(f"{t:.10e} {x:.12e} {t:.10e} {p:.6e} {t:.10e} {r:.6e}\n")


def test_post_reads_the_planted_input_in_either_order(tmp_path):
    post = _post()
    for order in (0, 1):
        _record(tmp_path / "x1.txt", 100e-6, -100e-6, order=order)
        r = post.measure(tmp_path / "x1.txt")
        assert r["first"] == ("a" if order == 0 else "b")
        assert r["c1"] == pytest.approx(0.4, rel=0.01)
        assert r["vos_a"] == pytest.approx(100e-6, abs=0.5e-6)
        assert r["vos_b"] == pytest.approx(-100e-6, abs=0.5e-6)
        assert r["cancelled"] == pytest.approx(100e-6, abs=0.5e-6)
    _record(tmp_path / "x1.txt", 300e-6, 300e-6)  # after the cross-over: cancels, stays in vos_a
    r = post.measure(tmp_path / "x1.txt")
    assert abs(r["cancelled"]) < 0.5e-6 and r["uncancelled"] == pytest.approx(300e-6, abs=0.5e-6)


def test_post_fails_on_a_bad_record(tmp_path):
    post = _post()
    with pytest.raises(SystemExit, match="missing"):
        post.measure(tmp_path / "x1.txt")
    (tmp_path / "x1.txt").write_text("0 1 0 0 0 x\n" * 200)
    with pytest.raises(SystemExit, match="garbled"):
        post.measure(tmp_path / "x1.txt")
    _record(tmp_path / "x1.txt", 100e-6, -100e-6)
    lines = (tmp_path / "x1.txt").read_text().splitlines()
    (tmp_path / "x1.txt").write_text("\n".join(lines[:100]) + "\n")  # stops in the first state
    with pytest.raises(SystemExit):
        post.measure(tmp_path / "x1.txt")
    (tmp_path / "x1.txt").write_text("\n".join(" ".join(l.split()[:2]) for l in lines) + "\n")  # x1 alone
    with pytest.raises(SystemExit, match="columns"):
        post.measure(tmp_path / "x1.txt")
    _record(tmp_path / "x1.txt", 100e-6, -100e-6, drop_state=True)  # the second state never leaves reset
    with pytest.raises(SystemExit, match="runs"):
        post.measure(tmp_path / "x1.txt")


def test_post_reads_the_run_cost(tmp_path):
    post = _post()
    (tmp_path / "rusage.txt").write_text("Transient iterations = 120345\n\nTransient timepoints = 30001\n\n"
                                         "Transient analysis time = 95.5\n")
    assert post.read_cost(tmp_path / "rusage.txt") == {"tran_iterations": 120345, "tran_points": 30001,
                                                       "tran_cpu_s": 95.5}
    (tmp_path / "rusage.txt").write_text("Transient iterations = 120345\n")
    with pytest.raises(SystemExit, match="lacks"):
        post.read_cost(tmp_path / "rusage.txt")
    (tmp_path / "rusage.txt").write_text("Transient iterations = many\n")
    with pytest.raises(SystemExit, match="garbled"):
        post.read_cost(tmp_path / "rusage.txt")
    with pytest.raises(SystemExit, match="missing"):
        post.read_cost(tmp_path / "none.txt")

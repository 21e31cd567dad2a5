"""Noise through the two-half CoI filter of tempbridge (architecture, section "Loop and filter").

A noise voltage n(t) that adds to the input of the loop is sampled once a clock, at t_k = k*T (T = 1/fclk), and the
decimated result of one conversion is the weighted sum

    e = sum_k h[k] * n(t_k)

over the clocks of the conversion, counted from clock 0 of half A: M clocks of half A, the reset clocks before
half B (weight 0), M clocks of half B. Each half estimates u as sum_k (M-1-k)*v[k] / (M*(M-1)/2) (refloop's triangular,
second-order CoI weight), and the code is the mean of half A's estimate and the negated estimate of half B:

    h[k]               = (M-1-k) / (M*(M-1))        k = 0 .. M-1   (half A)
    h[M + R + k]       = +-(M-1-k) / (M*(M-1))      k = 0 .. M-1   (half B, R reset clocks between the halves)

Noise that enters ahead of the polarity cross-over is inverted with the input in half B, and the code's negation
of half B turns it back: it keeps its sign in both halves (+, not cancelled; the bridge's own resistance is such a
source). Noise that enters after the cross-over keeps its sign while the input turns over, so the code takes it
with the opposite sign in half B (-, chopped; the OTA, the switches after the cross-over, the references). A DC
input ahead of the cross-over reads itself (sum h = 1); after it, a DC input reads 0.

For a stationary noise of one-sided density S(f) (V^2/Hz) the variance of e is

    var = integral S(f) |H(f)|^2 df,      H(f) = sum_n h[n] exp(-j 2 pi f n T)
        = c[0] R(0) + 2 sum_{n>0} c[n] R(nT),      c[n] = sum_k h[k] h[k+n],   R(tau) = integral S(f) cos(2 pi f tau) df

The second form is how it is computed: S is taken as linear in f between its tabulated points (a noise table of
20 points a decade keeps a 1/f density within 0.3 %), and R(nT) is then exact panel by panel, however many times
cos(2 pi f n T) turns inside a panel, so the aliasing of noise far above fclk is counted exactly and needs no
grid finer than the table. |H|^2 is periodic in fclk with mean sum h^2 (Parseval): white noise of any bandwidth B
that is a multiple of fclk/2 gives var = S*B*sum(h^2), which for one half is the architecture's CoI noise gain
4/(3M) and for the two-half code half of it, (2M-1)/(3M(M-1)).

The integral runs over the table's own span and nothing outside it: a 1/f density tabulated from f1 has no
variance below f1. Through the chopped weighting that is harmless (|H|^2 falls as f^2 toward DC); through the
unchopped one it is the tabulated span that bounds the figure.
"""

from __future__ import annotations

import math

import numpy as np

CLOCK_HZ = 2.0e6       # the converter clock (specification, section Supplies and environment)
RESET_CLOCKS = 2       # reset clocks between half A and half B (rtl/sequencer.sv, RESET_B)
BOLTZMANN = 1.380649e-23


def _check_m(m) -> int:
    if isinstance(m, bool) or not isinstance(m, (int, np.integer)) or m < 2:
        raise ValueError(f"M must be an integer of at least 2, got {m!r}")
    return int(m)


def _check_chopped(chopped) -> bool:
    if not isinstance(chopped, (bool, np.bool_)):
        raise ValueError(f"chopped must be True or False, got {chopped!r}")
    return bool(chopped)


def _check_positive(name: str, value) -> float:
    value = float(value)
    if not (math.isfinite(value) and value > 0.0):
        raise ValueError(f"{name} must be finite and positive, got {value!r}")
    return value


def _check_reset(reset_clocks) -> int:
    if isinstance(reset_clocks, bool) or not isinstance(reset_clocks, (int, np.integer)) or reset_clocks < 0:
        raise ValueError(f"reset_clocks must be an integer of at least 0, got {reset_clocks!r}")
    return int(reset_clocks)


def impulse_response(m: int, chopped: bool, reset_clocks: int = RESET_CLOCKS) -> np.ndarray:
    """h[n] of the two-half code, n = 0 .. 2M + reset_clocks - 1 clocks from clock 0 of half A.

    chopped = False: a source ahead of the cross-over (same sign in both halves, sum h = 1).
    chopped = True: a source after it (half B negated, sum h = 0).
    """
    m = _check_m(m)
    chopped = _check_chopped(chopped)
    reset_clocks = _check_reset(reset_clocks)
    half = (m - 1 - np.arange(m, dtype=float)) / (m * (m - 1))
    h = np.zeros(2 * m + reset_clocks)
    h[:m] = half
    h[m + reset_clocks:] = -half if chopped else half
    return h


def noise_gain(m: int, reset_clocks: int = RESET_CLOCKS) -> float:
    """sum h^2 = the mean of |H(f)|^2 over one period fclk, the same in both sign cases: (2M-1)/(3M(M-1))."""
    return float(np.sum(impulse_response(m, False, reset_clocks) ** 2))


def response(freqs, m: int, chopped: bool, fclk: float = CLOCK_HZ, reset_clocks: int = RESET_CLOCKS) -> np.ndarray:
    """|H(f)|^2 of the two-half code at the frequencies given (Hz), referred to the input (|H(0)|^2 = 1 unchopped)."""
    f = np.asarray(freqs, dtype=float)
    if f.ndim > 1 or f.size == 0 or not np.all(np.isfinite(f)):
        raise ValueError("frequencies must be a non-empty 1-D list of finite values")
    fclk = _check_positive("fclk", fclk)
    h = impulse_response(m, chopped, reset_clocks)
    n = np.arange(h.size)
    out = np.empty(np.atleast_1d(f).size)
    flat = np.atleast_1d(f)
    for start in range(0, flat.size, 512):
        phase = np.exp(-2j * np.pi * np.outer(flat[start:start + 512] / fclk, n))
        out[start:start + 512] = np.abs((phase * h).sum(axis=1)) ** 2   # elementwise: no threaded BLAS
    return out if f.ndim else out[0]


def check_spectrum(freqs, density) -> tuple[np.ndarray, np.ndarray]:
    """The table as float arrays, or ValueError: at least two points, finite, frequencies >= 0 and strictly
    increasing, densities >= 0."""
    try:
        f = np.asarray(freqs, dtype=float)
        s = np.asarray(density, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"spectrum is not numeric: {error}") from None
    if f.ndim != 1 or s.ndim != 1:
        raise ValueError(f"spectrum must be two 1-D lists, got shapes {f.shape} and {s.shape}")
    if f.size != s.size:
        raise ValueError(f"spectrum has {f.size} frequencies but {s.size} densities")
    if f.size < 2:
        raise ValueError(f"spectrum needs at least two points, got {f.size}")
    if not np.all(np.isfinite(f)):
        raise ValueError("spectrum has a frequency that is not finite")
    if not np.all(np.isfinite(s)):
        raise ValueError("spectrum has a density that is not finite (NaN or inf)")
    if f[0] < 0.0:
        raise ValueError(f"spectrum starts at a negative frequency, {f[0]} Hz")
    if np.any(np.diff(f) <= 0.0):
        k = int(np.flatnonzero(np.diff(f) <= 0.0)[0])
        raise ValueError(f"spectrum frequencies do not increase at point {k + 1}: {f[k]} then {f[k + 1]} Hz")
    if np.any(s < 0.0):
        k = int(np.flatnonzero(s < 0.0)[0])
        raise ValueError(f"spectrum has a negative density at {f[k]} Hz: {s[k]}")
    return f, s


def _j1_over(x: np.ndarray) -> np.ndarray:
    """(sin x - x cos x) / x^2, with its series near 0 (x/3 - x^3/30 + x^5/840)."""
    out = np.empty_like(x)
    small = np.abs(x) < 1e-2
    xs = x[small]
    out[small] = xs / 3.0 - xs ** 3 / 30.0 + xs ** 5 / 840.0
    xl = x[~small]
    out[~small] = (np.sin(xl) - xl * np.cos(xl)) / xl ** 2
    return out


def autocorrelation(freqs, density, lags_s) -> np.ndarray:
    """R(tau) = integral S(f) cos(2 pi f tau) df over the table, S linear between its points, at each lag (s).

    Panel [a, b], mid-point c = (a+b)/2, half-width d, S = S_c + s*(f - c):
        integral = 2 d [S_c cos(w c) sin(w d)/(w d) - s d sin(w c) j(w d)],  j(x) = (sin x - x cos x)/x^2
    which stays exact for any w*d and has no cancellation as w -> 0.
    """
    f, s = check_spectrum(freqs, density)
    lags = np.atleast_1d(np.asarray(lags_s, dtype=float))
    if not np.all(np.isfinite(lags)):
        raise ValueError("lags must be finite")
    c = 0.5 * (f[1:] + f[:-1])
    d = 0.5 * (f[1:] - f[:-1])
    sc = 0.5 * (s[1:] + s[:-1])
    slope = (s[1:] - s[:-1]) / (f[1:] - f[:-1])
    out = np.empty(lags.size)
    for i, tau in enumerate(lags):
        w = 2.0 * np.pi * tau
        x = w * d
        even = sc * np.cos(w * c) * np.sinc(x / np.pi)
        odd = slope * d * np.sin(w * c) * _j1_over(x)
        out[i] = float(np.sum(2.0 * d * (even - odd)))
    return out


def variance(freqs, density, m: int, chopped: bool, fclk: float = CLOCK_HZ,
             reset_clocks: int = RESET_CLOCKS) -> float:
    """integral S(f) |H(f)|^2 df (V^2): the code's variance, referred to the input, from a one-sided input-referred
    density S (V^2/Hz) tabulated at freqs (Hz). chopped as in impulse_response."""
    f, s = check_spectrum(freqs, density)
    fclk = _check_positive("fclk", fclk)
    h = impulse_response(m, chopped, reset_clocks)
    c = np.correlate(h, h, mode="full")[h.size - 1:]       # c[n] = sum_k h[k] h[k+n], n >= 0
    r = autocorrelation(f, s, np.arange(h.size) / fclk)
    var = c[0] * r[0] + 2.0 * float(np.dot(c[1:], r[1:]))
    # |H|^2 >= 0 and S >= 0, so var >= 0: a negative sum can only be rounding of a figure that is 0 to working
    # precision, and anything beyond that is an error
    scale = abs(c[0] * r[0]) + 2.0 * float(np.dot(np.abs(c[1:]), np.abs(r[1:])))
    if var < -1e-9 * scale:
        raise ArithmeticError(f"weighted variance came out negative ({var:.3e} against terms of {scale:.3e})")
    return max(var, 0.0)


def rms(freqs, density, m: int, chopped: bool, fclk: float = CLOCK_HZ, reset_clocks: int = RESET_CLOCKS) -> float:
    """sqrt(variance): the rms of the code's error in volts, referred to the input."""
    return math.sqrt(variance(freqs, density, m, chopped, fclk, reset_clocks))


def ktc_variance(capacitance_f: float, m: int, temp_c: float, reset_clocks: int = RESET_CLOCKS) -> float:
    """The architecture's hand figure for sampling noise (its section Budgets): 4kT/Cs a clock, input-referred
    (kT/C on each of the two sampling capacitors, in the sampling phase and again in the transfer phase), white,
    through the code's noise gain sum h^2."""
    capacitance_f = _check_positive("capacitance", capacitance_f)
    kelvin = float(temp_c) + 273.15
    if not (math.isfinite(kelvin) and kelvin > 0.0):
        raise ValueError(f"temperature must be above absolute zero, got {temp_c!r} C")
    return 4.0 * BOLTZMANN * kelvin / capacitance_f * noise_gain(m, reset_clocks)

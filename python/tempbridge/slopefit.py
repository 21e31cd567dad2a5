"""Input offset from the drift of integrator 1 (the offset bench, design review R8).

With the input shorted and the decisions forced to d = 1, 0, 0, 1 repeated (v = +1, -1, -1, +1), each
p2 moves x1 by c1*(u - v): the reference steps -c1, +c1, +c1, -c1 sum to zero over four clocks and
leave x1 at mean 0 in both polarity states (so a finite-gain leak x1/A0 adds no drift), and what
remains is the drift c1*u of the input-referred offset u. x1 (volts, differential) is sampled at the
end of each clock of one polarity state; a least-squares fit

    x1[n] = x0 + slope*n + p[n mod 4]      (p a 4-periodic pattern, p[0] = 0)

takes the slope (volts a clock) free of the reference pattern, and vos = slope/c1 (c1 = Cs1/Ci1,
Vref units cancel because u is in volts here).

vos_A comes from pol = 0 and vos_B from pol = 1. Half B's estimate is -u_B, so the converter's zero
reading is (vos_A - vos_B)/2: an input-side signal (ahead of the cross-over) flips sign with pol and
stays, an offset after the cross-over keeps its sign and cancels. The uncancelled offset is vos_A.
"""

from __future__ import annotations

import math
from typing import Sequence

import numpy as np

PERIOD = 4          # d = 1, 0, 0, 1
MIN_SAMPLES = 8     # two periods: the fit has PERIOD + 1 unknowns and needs a check on them


class SlopeFitError(ValueError):
    """Too few or non-finite samples, or a bad c1."""


def _samples(name: str, x) -> np.ndarray:
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as e:
        raise SlopeFitError(f"{name}: samples are not numbers: {e}") from None
    if a.ndim != 1:
        raise SlopeFitError(f"{name}: expected a 1-D list of samples, got shape {a.shape}")
    if a.size < MIN_SAMPLES:
        raise SlopeFitError(f"{name}: {a.size} samples; at least {MIN_SAMPLES} are needed")
    bad = np.flatnonzero(~np.isfinite(a))
    if bad.size:
        raise SlopeFitError(f"{name}: sample {int(bad[0])} is {a[bad[0]]!r}")
    return a


def fit_slope(x1: Sequence[float], period: int = PERIOD, name: str = "x1") -> float:
    """Least-squares drift slope of x1 (units a clock) with a period-`period` pattern removed."""
    a = _samples(name, x1)
    if period < 1 or a.size < 2 * period:
        raise SlopeFitError(f"{name}: {a.size} samples are fewer than two periods of {period}")
    n = np.arange(a.size, dtype=float)
    cols = [np.ones_like(n), n]
    cols += [(np.arange(a.size) % period == j).astype(float) for j in range(1, period)]
    design = np.column_stack(cols)
    coef, *_ = np.linalg.lstsq(design, a, rcond=None)
    slope = float(coef[1])
    if not math.isfinite(slope):
        raise SlopeFitError(f"{name}: the fit gave no finite slope")
    return slope


def vos(x1: Sequence[float], c1: float, name: str = "x1") -> float:
    """Input-referred offset (volts) of one polarity state: slope/c1."""
    if not (isinstance(c1, (int, float)) and math.isfinite(c1) and c1 > 0):
        raise SlopeFitError(f"c1 must be a positive number, got {c1!r}")
    return fit_slope(x1, name=name) / c1


def offsets(x1_a: Sequence[float], x1_b: Sequence[float], c1: float) -> dict:
    """vos_A (pol = 0), vos_B (pol = 1), cancelled (vos_A - vos_B)/2 and uncancelled vos_A, volts."""
    va = vos(x1_a, c1, "x1 at pol = 0")
    vb = vos(x1_b, c1, "x1 at pol = 1")
    return {"vos_a": va, "vos_b": vb, "cancelled": (va - vb) / 2.0, "uncancelled": va}


def synthetic_x1(n: int, c1: float, u: float, vref: float = 1.0, a0: float = math.inf,
                 pattern=(1, 0, 0, 1), drift: float = 0.0, start: int = 0) -> list[float]:
    """x1 at the end of clocks 0..n-1 from reset: x1 += c1*(u_k - v) - x1/a0, d = pattern repeated.

    The known-answer source of the tests; u and vref in volts, v = +vref when d = 1. u_k = u + drift*(start + k)
    plants an input-referred error that moves by `drift` volts a clock, counted from a clock `start` clocks before
    the state's first (a level still settling after the wake: the same sign in both polarity states). Over n
    clocks (n a multiple of the pattern's 4) the fit reads u + drift*(start + n/2): x1 after clock k holds the
    increments of clocks 0..k, so the slope of drift*k(k+1)/2 is drift*n/2.
    """
    x = 0.0
    out = []
    leak = 0.0 if math.isinf(a0) else 1.0 / a0
    for k in range(n):
        v = vref if pattern[k % len(pattern)] else -vref
        x = x - x * leak + c1 * (u + drift * (start + k) - v)
        out.append(x)
    return out

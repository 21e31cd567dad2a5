"""A node's settled level at the end of each phase of each clock (conv: OTA1's input common mode, review R12).

The chip's clock rises at known times (the bench's clock source); p1 holds for the first half of each clock and p2
for the second, each a few ns later than the clock (clkgen's level shifters and latch). A node's settled level in
a phase is its mean over a short window just before that phase ends, clear of the edges' spikes:

    p1: from P1_END - WINDOW to P1_END after the clock's rise (p1e falls 250.7 to 251.5 ns after it, review R20)
    p2: from P2_END - WINDOW to P2_END after the clock's rise (before the next rise at 500 ns)

extremes(...) returns the lowest and the highest of those means over the clocks given, with the phase and the
clock each comes from. Missing, garbled or too short waveforms raise PhaseEndError.
"""

from __future__ import annotations

import numpy as np

P1_END = 235e-9
P2_END = 490e-9
WINDOW = 10e-9
MIN_POINTS = 5   # fewest time points in a window (the conv bench's step is at most 1 ns: about 10)


class PhaseEndError(ValueError):
    """Waveforms from which no phase-end level can be read."""


def levels(t, v, clock_rises, p1_end: float = P1_END, p2_end: float = P2_END, window: float = WINDOW) -> list:
    """[(clock rise, 'p1' or 'p2', mean of v over the window before that phase's end), ...] in time order."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    rises = np.asarray(clock_rises, dtype=float)
    if t.ndim != 1 or t.size < 2 or v.shape != t.shape:
        raise PhaseEndError(f"time has shape {t.shape} and the node {v.shape}: no waveform to read")
    if np.any(np.diff(t) <= 0):
        raise PhaseEndError("time does not increase")
    if not np.all(np.isfinite(v)):
        raise PhaseEndError("the node's waveform is not finite")
    if rises.ndim != 1 or rises.size == 0:
        raise PhaseEndError("no clock rise to read at")
    if not 0 < window < p1_end < p2_end:
        raise PhaseEndError(f"window {window}, p1 end {p1_end} and p2 end {p2_end} are not in that order")
    out = []
    for rise in rises:
        for phase, end in (("p1", p1_end), ("p2", p2_end)):
            a, b = rise + end - window, rise + end
            if a < t[0] or b > t[-1]:
                raise PhaseEndError(f"the waveform spans {t[0]:.4g} to {t[-1]:.4g} s, not {a:.4g} to {b:.4g} s")
            inside = (t >= a) & (t <= b)
            if np.count_nonzero(inside) < MIN_POINTS:
                raise PhaseEndError(f"only {np.count_nonzero(inside)} time points between {a:.4g} and {b:.4g} s")
            tw, vw = t[inside], v[inside]
            out.append((float(rise), phase, float(np.trapezoid(vw, tw) / (tw[-1] - tw[0]))))
    return out


def extremes(t, v, clock_rises, **kw) -> dict:
    """{'low': (level, phase, clock rise), 'high': (level, phase, clock rise)} over every phase end read."""
    read = levels(t, v, clock_rises, **kw)
    low = min(read, key=lambda r: r[2])
    high = max(read, key=lambda r: r[2])
    return {"low": (low[2], low[1], low[0]), "high": (high[2], high[1], high[0])}

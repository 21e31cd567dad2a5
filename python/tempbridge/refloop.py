"""Reference loop and decimation filter of tempbridge (architecture, section "Loop and filter").

Second-order CIFF loop, both integrators delaying, single-bit quantizer, reset before each half.
Signals are in units of Vref (1.0 V differential); v = +1 when the comparator decides d = 1:

    y[n]    = u + a1*x1[n] + a2*x2[n]      v[n] = +1 if y[n] > 0 else -1
    x1[n+1] = x1[n] + c1*(u - v[n])
    x2[n+1] = x2[n] + c2*x1[n]             (the old x1: both integrators delaying)

y == 0 exactly decides v = -1 (d = 0). It happens on the first clock of a half at u = 0, where the
reset leaves x1 = x2 = 0; any decision there is equally right for the filter, and this one matches
the comparator's rule d = 1 only when sp > sn.

Bits b[k] in {0, 1}, b = 1 when v = +1; clock 0 of a half is the first clock after the reset. Half A
runs at u = +vin, half B at u = -vin (the polarity cross-over), and an offset after the cross-over
keeps its sign in both halves. The filter complements half B, b'[k] = b[k] XOR pol, and in each half
starts acc1 = acc2 = 0 and on every clock does acc2 += acc1 first, then acc1 += b', so that b'[k]
weighs M-1-k. With S = acc2(A) + acc2(B):

    code = 2*S - M*(M-1)      Vin = Vref*code/(M*(M-1))      over-range: |code| > 0.4*M*(M-1)

Why it holds: x2[M] = c1*c2*(u*M*(M-1)/2 - sum_k (M-1-k)*v[k]), so each half's estimate is
u_est = 2*sum_k (M-1-k)*v[k]/(M*(M-1)), off by at most 2*max|x2|/(c1*c2*M*(M-1)); the two halves'
mean (u_A - u_B)/2 is the code above, and an offset that keeps its sign cancels in it.
"""

from __future__ import annotations

from typing import Sequence

# The coefficients the cells use: the values of the coefficient scaling (scaling.py, the paper's
# section III, steps 1 to 5), rounded to whole 50 fF summer units: Cs1/Ci1 = 0.5/1.25 pF,
# Cs2/Ci2 = 0.25/0.4 pF, summer 1 : 5 : 4. The plan's first cut was c1 = c2 = 0.5, a1 = a2 = 4.
C1 = 0.4
C2 = 0.625
A1 = 5.0
A2 = 4.0
VREF = 1.0
OVER_RANGE_FRACTION = 0.4


def _check_m(m: int) -> int:
    if isinstance(m, bool) or not isinstance(m, int) or m < 2:
        raise ValueError(f"M must be an integer of at least 2, got {m!r}")
    return m


def _check_finite(name: str, value: float) -> float:
    value = float(value)
    if value != value or value in (float("inf"), float("-inf")):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def loop_states(u: float, m: int, c1: float = C1, c2: float = C2, a1: float = A1, a2: float = A2,
                offset: float = 0.0):
    """Run one half of M clocks from reset; return (bits, x1, x2).

    x1[n], x2[n] are the integrator outputs that the comparator sees on clock n (x1[0] = x2[0] = 0),
    followed by the state after the last clock, so each list has M+1 entries.
    """
    m = _check_m(m)
    uu = _check_finite("u", u) + _check_finite("offset", offset)
    x1 = x2 = 0.0
    bits: list[int] = []
    xs1 = [x1]
    xs2 = [x2]
    for _ in range(m):
        y = uu + a1 * x1 + a2 * x2
        v = 1.0 if y > 0.0 else -1.0
        bits.append(1 if v > 0 else 0)
        x1, x2 = x1 + c1 * (uu - v), x2 + c2 * x1
        xs1.append(x1)
        xs2.append(x2)
    return bits, xs1, xs2


def loop(u: float, m: int, c1: float = C1, c2: float = C2, a1: float = A1, a2: float = A2,
         offset: float = 0.0) -> list[int]:
    """Decisions b[0..M-1] (1 when v = +1) of one half at input u (Vref units) plus offset."""
    return loop_states(u, m, c1, c2, a1, a2, offset)[0]


def _check_bits(name: str, bits: Sequence[int]) -> list[int]:
    out = []
    for k, b in enumerate(bits):
        if isinstance(b, bool) or b not in (0, 1):
            raise ValueError(f"{name}[{k}] is {b!r}, not 0 or 1")
        out.append(int(b))
    return out


def accumulate(bits: Sequence[int], pol: int) -> int:
    """acc2 of one half: acc1 = acc2 = 0, then per clock acc2 += acc1, acc1 += b XOR pol."""
    if pol not in (0, 1):
        raise ValueError(f"pol must be 0 or 1, got {pol!r}")
    acc1 = acc2 = 0
    for b in bits:
        acc2 += acc1
        acc1 += b ^ pol
    return acc2


def filter(bits_a: Sequence[int], bits_b: Sequence[int]) -> int:  # noqa: A001 (the plan's name)
    """Two-half code 2*S - M*(M-1) from half A's (pol = 0) and half B's (pol = 1) decisions."""
    a = _check_bits("bits_A", bits_a)
    b = _check_bits("bits_B", bits_b)
    if len(a) != len(b):
        raise ValueError(f"halves differ in length: A has {len(a)} bits, B has {len(b)}")
    m = _check_m(len(a))
    s = accumulate(a, 0) + accumulate(b, 1)
    return 2 * s - m * (m - 1)


def code_to_vin(code: int, m: int, vref: float = VREF) -> float:
    """Vin = Vref*code/(M*(M-1))."""
    m = _check_m(m)
    return vref * code / (m * (m - 1))


def over_range(code: int, m: int) -> bool:
    """True when |code| > 0.4*M*(M-1)."""
    m = _check_m(m)
    return abs(code) > OVER_RANGE_FRACTION * m * (m - 1)


def convert(vin: float, m: int, c1: float = C1, c2: float = C2, a1: float = A1, a2: float = A2,
            offset: float = 0.0, vref: float = VREF) -> float:
    """Estimate of vin (volts) from an ideal two-half conversion of M clocks a half.

    vin and offset are in volts; offset sits after the cross-over and keeps its sign in both halves.
    """
    u = _check_finite("vin", vin) / vref
    off = _check_finite("offset", offset) / vref
    bits_a = loop(u, m, c1, c2, a1, a2, off)
    bits_b = loop(-u, m, c1, c2, a1, a2, off)
    return code_to_vin(filter(bits_a, bits_b), m, vref)


def error_bound(m: int, x2_max: float, c1: float = C1, c2: float = C2, vref: float = VREF) -> float:
    """Largest error of one half (and so of the two-half mean), 2*max|x2|/(c1*c2*M*(M-1)), volts."""
    m = _check_m(m)
    return 2.0 * x2_max * vref / (c1 * c2 * m * (m - 1))

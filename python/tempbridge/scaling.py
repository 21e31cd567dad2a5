"""Coefficient scaling of the second-order CIFF loop (Markus, Silva and Temes, "Theory and
Applications of Incremental Delta-Sigma Converters", section III, steps 1 to 5).

The loop is refloop's: y = u + a1*x1 + a2*x2, x1 += c1*(u - v), x2 += c2*x1, in Vref units
(Vref = 1.0 V differential), with a1*c1 = 2 and a2*c1*c2 = 1 so that NTF = (1 - z^-1)^2 whatever
the scale factors. x1 scales with c1 and x2 with c1*c2; the decisions do not change.

Resolution (the paper's equations for the estimate, its error and the number of bits, restated for
two integrators): after M clocks from reset

    x2[M] = c1*c2*(u*M*(M-1)/2 - sum_k (M-1-k)*v[k])
    |u - u_est| <= 2*X2/(c1*c2*M*(M-1))            with |x2| <= X2 (the paper takes X2 = Vref)

and an ideal converter's error is half an LSB. Here the 13 bits span the specification's input
range, 2*Umax = 0.8 Vref, so LSB = 0.8/2^13 and M is the smallest with 2*X2/(c1*c2*M*(M-1)) <= LSB/2.

Steps, as the paper gives them:
  1. maximum input Umax = 0.4 Vref (the specification's +-400 mV), plus the measured uncancelled offset;
  2. a first M from the resolution formula for the unscaled loop (c1 = c2 = 1, a1 = 2, a2 = 1);
  3. simulate M clocks over the input range and scale c1 and c1*c2 so that the largest |x1| and |x2|
     meet the swing limit;
  4. a new M from the formula with the new scale factors;
  5. repeat 3 and 4 until neither changes (two or three rounds).

Swing limit: the OTA is linear to +-0.5 V a side at 3.0 V, 1.0 V differential; the limit is 0.9 V,
10% under it for the settling overshoot and the output common-mode error. The simulation carries the
comparator's offset budget (20 mV at the comparator, which the passive summer's gain 1/(1+a1+a2)
refers to y as (1+a1+a2)*20 mV) in both signs. The capacitors then round the scale factors down to
what the cells realise: summer weights 1 : a1 : a2 in whole 50 fF units, so a1 and a2 are integers,
c1 = 2/a1 (Cs1/Ci1) and c2 = a1/(2*a2) (Cs2/Ci2).

The product runs M = 512 a half (the specification's model row: 1024 clocks a conversion); the
transistor benches run M = 64. `python -m tempbridge.scaling` prints the result.
"""

from __future__ import annotations

import argparse
import math

import numpy as np

UMAX = 0.4             # step 1: +-400 mV in Vref units
# Uncancelled input offset that widens the range (step 1): the 3-sigma figure of one polarity state on the extracted
# front end, vos_uncancelled_uv of the offset bench over 16 mismatch samples, -7868 uV at tt in the whole run of
# commit a82b33b (review R24; the first cut used 5.2 mV, the schematic's). At 5.2 and at 7.9 mV the procedure gives
# the same realised c1, c2, a1, a2 (`python -m tempbridge.scaling`: x1_max 0.736 and 0.738 V, x2_max 0.700 and
# 0.696 V at M = 512, against the 0.9 V limit).
OFFSET_BUDGET = 0.0079
SWING_LIMIT = 0.9      # V differential, 10% under the OTA's linear 1.0 V at 3.0 V
COMP_OFFSET = 0.020    # V at the comparator input (architecture, budgets)
BITS = 13
UNIT_FF = 50.0         # summer unit capacitor
M_PRODUCT = 512        # specification's model row, 1024 clocks a conversion
M_SHORT = 64           # transistor benches, 128 clocks a conversion
N_INPUTS = 4001        # input grid of the swing simulation (801 points miss the x1 peak by 0.05 V)


def max_swings(c1: float, c2: float, m: int, umax: float = UMAX + OFFSET_BUDGET,
               y_offset: float = 0.0, n_inputs: int = N_INPUTS) -> tuple[float, float]:
    """Largest |x1| and |x2| (Vref units) of the loop over n_inputs dc inputs in [-umax, umax].

    The quantizer decides on y + y_offset (a comparator offset referred to y). Every state the
    comparator sees, and the state after the last clock, is included.
    """
    if m < 2 or n_inputs < 2 or not (c1 > 0 and c2 > 0):
        raise ValueError(f"bad scaling input: c1={c1}, c2={c2}, M={m}, inputs={n_inputs}")
    a1, a2 = 2.0 / c1, 1.0 / (c1 * c2)
    u = np.linspace(-umax, umax, n_inputs)
    x1 = np.zeros_like(u)
    x2 = np.zeros_like(u)
    mx1 = mx2 = 0.0
    for _ in range(m):
        v = np.where(u + a1 * x1 + a2 * x2 + y_offset > 0.0, 1.0, -1.0)
        x1, x2 = x1 + c1 * (u - v), x2 + c2 * x1
        mx1 = max(mx1, float(np.max(np.abs(x1))))
        mx2 = max(mx2, float(np.max(np.abs(x2))))
    return mx1, mx2


def worst_swings(c1: float, c2: float, m: int) -> tuple[float, float]:
    """max_swings over the comparator's offset budget: none, +, - (referred to y)."""
    a1, a2 = 2.0 / c1, 1.0 / (c1 * c2)
    yos = (1.0 + a1 + a2) * COMP_OFFSET
    runs = [max_swings(c1, c2, m, y_offset=s * yos) for s in (0.0, 1.0, -1.0)]
    return max(r[0] for r in runs), max(r[1] for r in runs)


def clocks_for_bits(c1c2: float, x2_bound: float, bits: int = BITS, umax: float = UMAX) -> int:
    """Smallest M with 2*x2_bound/(c1*c2*M*(M-1)) <= LSB/2, LSB = 2*umax/2^bits (Vref units)."""
    if c1c2 <= 0 or x2_bound <= 0:
        raise ValueError("c1*c2 and the x2 bound must be positive")
    lsb = 2.0 * umax / 2**bits
    need = 2.0 * x2_bound / (c1c2 * lsb / 2.0)  # M*(M-1) >= need
    m = max(2, math.ceil((1.0 + math.sqrt(1.0 + 4.0 * need)) / 2.0))
    while m * (m - 1) < need:
        m += 1
    while m > 2 and (m - 1) * (m - 2) >= need:
        m -= 1
    return m


def realise(c1: float, c1c2: float, limit: float = SWING_LIMIT) -> tuple[int, int]:
    """Integer summer weights a1 >= 2/c1, a2 >= 1/(c1*c2) (scale factors rounded down), each raised
    further while the realised loop's worst swing at M_PRODUCT is over the limit."""
    a1 = math.ceil(2.0 / c1 - 1e-9)
    a2 = math.ceil(1.0 / c1c2 - 1e-9)
    for _ in range(20):
        s1, s2 = worst_swings(2.0 / a1, a1 / (2.0 * a2), M_PRODUCT)
        if s1 <= limit and s2 <= limit:
            return a1, a2
        if s1 > limit:
            a1 += 1
        else:
            a2 += 1
    raise RuntimeError(f"no integer weights keep the swings under {limit} V")


def procedure(limit: float = SWING_LIMIT, rounds: int = 5, verbose: bool = False) -> dict:
    """Steps 1 to 5; returns the continuous and the realised coefficients and M."""
    c1, c2 = 1.0, 1.0                                  # step 2: unscaled loop
    m = clocks_for_bits(c1 * c2, limit)
    history = [(c1, c2, m)]
    for _ in range(rounds):                            # steps 3 to 5
        s1, s2 = worst_swings(c1, c2, m)
        c1n = c1 * limit / s1
        c1c2n = c1 * c2 * limit / s2
        c2n = c1c2n / c1n
        mn = clocks_for_bits(c1c2n, limit)
        converged = abs(c1n - c1) < 1e-3 * c1 and abs(c2n - c2) < 1e-3 * c2 and mn == m
        c1, c2, m = c1n, c2n, mn
        history.append((c1, c2, m))
        if verbose:
            print(f"  round: c1 = {c1:.4f}  c2 = {c2:.4f}  M = {m}")
        if converged:
            break
    a1, a2 = realise(c1, c1 * c2, limit)
    c1r, c2r = 2.0 / a1, a1 / (2.0 * a2)
    m_r = clocks_for_bits(c1r * c2r, limit)
    s1, s2 = worst_swings(c1r, c2r, M_PRODUCT)
    i1, i2 = max_swings(c1r, c2r, M_PRODUCT)
    if s1 > limit or s2 > limit:
        raise RuntimeError(f"realised loop swings {s1:.3f}, {s2:.3f} over the {limit} V limit")
    return {
        "continuous": (c1, c2), "history": history,
        "c1": c1r, "c2": c2r, "a1": a1, "a2": a2, "m_bits": m_r,
        "x1_max": s1, "x2_max": s2, "x1_max_ideal": i1, "x2_max_ideal": i2,
    }


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--limit", type=float, default=SWING_LIMIT,
                    help="swing limit of |x1| and |x2|, V differential (default %(default)s)")
    args = ap.parse_args(argv)
    r = procedure(args.limit, verbose=True)
    c1, c2, a1, a2 = r["c1"], r["c2"], r["a1"], r["a2"]
    from tempbridge.refloop import error_bound
    print(f"steps 1-5 (limit {args.limit} V, input +-{UMAX} Vref, comparator offset "
          f"{COMP_OFFSET * 1e3:.0f} mV): c1 = {r['continuous'][0]:.4f}, c2 = {r['continuous'][1]:.4f}"
          " before rounding")
    print(f"c1 = {c1:.4f}")
    print(f"c2 = {c2:.4f}")
    print(f"a1 = {a1}")
    print(f"a2 = {a2}")
    print(f"a1*c1 = {a1 * c1:.4f}   a2*c1*c2 = {a2 * c1 * c2:.4f}")
    print(f"x1_max = {r['x1_max']:.3f}   (ideal comparator {r['x1_max_ideal']:.3f}), V differential, M = {M_PRODUCT}")
    print(f"x2_max = {r['x2_max']:.3f}   (ideal comparator {r['x2_max_ideal']:.3f}), V differential, M = {M_PRODUCT}")
    print(f"M_13bit = {r['m_bits']}   (used: M = {M_PRODUCT} a half in the product, {M_SHORT} in transistor benches)")
    for m in (M_SHORT, M_PRODUCT):
        print(f"error_bound_M{m}_uv = {error_bound(m, r['x2_max_ideal'], c1, c2) * 1e6:.1f}")
    f1, f2 = worst_swings(0.5, 0.5, M_PRODUCT)
    print(f"first cut c1 = c2 = 0.5, a1 = a2 = 4 for comparison: x1_max = {f1:.3f}, x2_max = {f2:.3f}")
    print(f"Cs1/Ci1 = {c1:.4f}   (e.g. Cs1 0.5 pF, Ci1 {0.5 / c1:.3f} pF a side)")
    print(f"Cs2/Ci2 = {c2:.4f}   (e.g. Cs2 0.25 pF, Ci2 {0.25 / c2:.3f} pF a side)")
    print(f"summer 1 : {a1} : {a2} = {UNIT_FF:.0f} : {a1 * UNIT_FF:.0f} : {a2 * UNIT_FF:.0f} fF a side")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

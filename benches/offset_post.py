"""Post script of the offset bench: input offset from the drift of x1 in each polarity state.

Reads x1.txt, which benches/offset.sp writes into the run folder ($SIGNOFF_DIR): time from T0, x1, pol and rst
(ngspice's wrdata repeats the time before each column). A clock k (starting at k*500 ns) belongs to a state when
rst is low at its middle; the states are the two runs of such clocks, one at pol = 0 (A) and one at pol = 1 (B),
in either order (the deck's `order`). x1 is sampled late in p2 of each clock (485 ns into it: x1 settled, before
the sequencer's rst and the falls of p2e and p2), the drift of each state is fitted with
python/tempbridge/slopefit.py and vos_cancelled_uv, vos_uncancelled_uv, vos_a_uv, vos_b_uv and c1_eff are printed,
with the run's cost from the deck's rusage.txt (tran_points, tran_iterations, tran_cpu_s: ngspice's transient time).
c1 is taken from the circuit itself: the mean step of x1 under the 1,0,0,1 decisions is c1*Vref, Vref being the
1.0 V reference of the deck. Any missing, short or garbled record, or states that are not one run of each polarity,
stops with an error, so the run fails.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from tempbridge import slopefit, spicerun  # noqa: E402

T = 500e-9             # clock period of the deck
VREF = 1.0             # refp - refn of the deck, volts
SAMPLE = 485e-9        # into each clock: late in p2 (p2e falls at 491 ns, p2 at 496 ns; rst changes at 490 ns)
MIDDLE = 250e-9        # where a clock's rst and pol are read
MIN_CLOCKS = 12        # clocks a state must have (the deck gives 16)


class PostError(SystemExit):
    pass


def read_wave(path):
    """t, x1, pol, rst from the deck's wrdata file (columns t x1 t pol t rst)."""
    if not path.is_file():
        raise PostError(f"offset_post: {path} is missing (the deck wrote no x1)")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise PostError(f"offset_post: {path} is garbled: {error}") from None
    if data.ndim != 2 or data.shape[1] != 6 or data.shape[0] < 100:
        raise PostError(f"offset_post: {path} holds {data.shape} values, not the deck's six columns")
    if not np.all(np.isfinite(data)):
        raise PostError(f"offset_post: {path} holds values that are not finite")
    t = data[:, 0]
    if not (np.array_equal(t, data[:, 2]) and np.array_equal(t, data[:, 4])) or np.any(np.diff(t) <= 0):
        raise PostError(f"offset_post: {path}: the time columns disagree or do not rise")
    return t, data[:, 1], data[:, 3], data[:, 5]


def read_cost(path):
    """The run's cost (python/tempbridge/spicerun.py, read_cost); anything missing or garbled stops the post."""
    try:
        return spicerun.read_cost(path)
    except spicerun.SpiceError as error:
        raise PostError(f"offset_post: {error}") from None


def states(t, pol, rst):
    """Clock lists of state A (pol low) and state B (pol high): the runs of clocks with rst low at their middle."""
    nclk = int(np.floor((t[-1] - SAMPLE) / T)) + 1
    if nclk < 2 * MIN_CLOCKS:
        raise PostError(f"offset_post: the record ends at {t[-1]:.4g} s, {nclk} clocks")
    mid = np.arange(nclk) * T + MIDDLE
    vdd = float(np.max(rst))
    if not vdd > 1.0:
        raise PostError(f"offset_post: rst never rises above 1 V (max {vdd:.3g} V)")
    low = np.interp(mid, t, rst) < vdd / 2
    high_pol = np.interp(mid, t, pol) > vdd / 2
    runs = []
    k = 0
    while k < nclk:
        if low[k]:
            j = k
            while j + 1 < nclk and low[j + 1]:
                j += 1
            runs.append(list(range(k, j + 1)))
            k = j + 1
        else:
            k += 1
    if len(runs) != 2:
        raise PostError(f"offset_post: {len(runs)} runs of clocks with rst low, not 2")
    found = {}
    for run in runs:
        p = set(bool(high_pol[k]) for k in run)
        if len(p) != 1:
            raise PostError(f"offset_post: pol changes inside clocks {run[0]}..{run[-1]}")
        if len(run) < MIN_CLOCKS:
            raise PostError(f"offset_post: clocks {run[0]}..{run[-1]} are fewer than {MIN_CLOCKS}")
        found["b" if p.pop() else "a"] = run
    if set(found) != {"a", "b"}:
        raise PostError("offset_post: both states have the same pol")
    return found["a"], found["b"]


def samples(t, x, clocks):
    return np.interp([k * T + SAMPLE for k in clocks], t, x)


def measure(path):
    t, x, pol, rst = read_wave(path)
    ca, cb = states(t, pol, rst)
    xa, xb = samples(t, x, ca), samples(t, x, cb)
    steps = np.abs(np.diff(np.concatenate([[0.0], xa])))
    c1 = float(np.mean(steps)) / VREF
    if not 0.2 < c1 < 1.0:
        raise PostError(f"offset_post: x1 steps give c1 = {c1:.4g}; the integrator is not integrating")
    found = slopefit.offsets(xa, xb, c1)
    found["c1"] = c1
    found["first"] = "a" if ca[0] < cb[0] else "b"
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = measure(folder / "x1.txt")
    except slopefit.SlopeFitError as error:
        raise PostError(f"offset_post: {error}") from None
    print(f"c1_eff = {found['c1']:.6g}")
    print(f"vos_a_uv = {found['vos_a'] * 1e6:.4f}")
    print(f"vos_b_uv = {found['vos_b'] * 1e6:.4f}")
    print(f"vos_cancelled_uv = {found['cancelled'] * 1e6:.4f}")
    print(f"vos_uncancelled_uv = {found['uncancelled'] * 1e6:.4f}")
    print("\n".join(spicerun.cost_lines(read_cost(folder / "rusage.txt"))))


if __name__ == "__main__":
    main()

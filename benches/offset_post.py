"""Post script of the offset bench: input offset from the drift of x1 in each polarity state.

Reads x1.txt, which benches/offset.sp writes into the run folder ($SIGNOFF_DIR), samples x1 at the end of each
clock (3 ns before the next p1e rises), fits the drift of each state with python/tempbridge/slopefit.py and prints
vos_cancelled_uv, vos_uncancelled_uv (and vos_a_uv, vos_b_uv, c1_eff). c1 is taken from the circuit itself: the mean
step of x1 under the 1,0,0,1 decisions is c1*Vref, Vref being the 1.0 V reference of the deck. Any missing or short
record stops with an error, so the run fails.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from tempbridge import slopefit  # noqa: E402

T = 500e-9             # clock period of the deck
STATE_A = range(4, 20)  # clocks of pol = 0 (offset.sp)
STATE_B = range(22, 38)  # clocks of pol = 1
VREF = 1.0             # refp - refn of the deck, volts
SAMPLE = 497e-9         # into each clock: after p2e and p2 fell, before the next p1e


def read_wave(path):
    if not path.is_file():
        raise SystemExit(f"offset_post: {path} is missing (the deck wrote no x1)")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise SystemExit(f"offset_post: {path} is garbled: {error}") from None
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[0] < 100:
        raise SystemExit(f"offset_post: {path} holds {data.shape} values, not a waveform")
    t, x = data[:, 0], data[:, 1]
    if t[-1] < (STATE_B[-1] * T + SAMPLE):
        raise SystemExit(f"offset_post: {path} ends at {t[-1]:.3g} s, before the last sample")
    return t, x


def samples(t, x, clocks):
    return np.interp([k * T + SAMPLE for k in clocks], t, x)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    t, x = read_wave(folder / "x1.txt")
    xa, xb = samples(t, x, STATE_A), samples(t, x, STATE_B)
    steps = np.abs(np.diff(np.concatenate([[0.0], xa])))
    c1 = float(np.mean(steps)) / VREF
    if not 0.2 < c1 < 1.0:
        raise SystemExit(f"offset_post: x1 steps give c1 = {c1:.4g}; the integrator is not integrating")
    found = slopefit.offsets(xa, xb, c1)
    print(f"c1_eff = {c1:.6g}")
    print(f"vos_a_uv = {found['vos_a'] * 1e6:.4f}")
    print(f"vos_b_uv = {found['vos_b'] * 1e6:.4f}")
    print(f"vos_cancelled_uv = {found['cancelled'] * 1e6:.4f}")
    print(f"vos_uncancelled_uv = {found['uncancelled'] * 1e6:.4f}")


if __name__ == "__main__":
    main()

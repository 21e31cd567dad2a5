"""Integral nonlinearity of a converter's transfer, against its least-squares fit line (the model bench's inl_lsb).

The transfer is a list of inputs vin (volts, at least MIN_POINTS distinct values, increasing) and the converter's
estimates vout (volts: Vref*code/(M(M-1)) for tempbridge). A straight line vout = gain*vin + offset is fitted by
least squares over all points; the INL at each point is its residual from that line, in LSB:

    LSB = full_scale / 2**bits          13 bits over the specification's +-400 mV: 0.8 V / 8192 = 97.66 uV
    inl_lsb = max |vout - (gain*vin + offset)| / LSB

Gain and offset errors are left out by the fit (they are the model's gain and offset rows, not linearity). The
transfer must rise: a gain outside 0.5 to 2 (a swapped sign, a lost factor) raises InlError, as does a missing,
non-finite, unsorted or repeated input.
"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Sequence

import numpy as np

FULL_SCALE = 0.8     # V, the specification's +-400 mV input range
BITS = 13
MIN_POINTS = 3
GAIN_RANGE = (0.5, 2.0)


class InlError(ValueError):
    """The transfer can't be judged: missing, garbled or not a rising converter transfer."""


@dataclass
class Inl:
    inl_lsb: float          # largest |residual| from the fit line, LSB
    worst_vin: float        # input where it occurs, V
    worst_signed_lsb: float  # the residual there, signed, LSB
    gain: float             # fit line's slope (1 for an ideal converter)
    offset: float           # fit line's value at vin = 0, V
    lsb: float              # V
    residual_lsb: np.ndarray


def fit_line_inl(vin: Sequence[float], vout: Sequence[float], full_scale: float = FULL_SCALE,
                 bits: int = BITS, min_points: int = MIN_POINTS) -> Inl:
    """Fit-line INL of the transfer vout(vin); see the module docstring."""
    x = np.asarray(vin, dtype=float)
    y = np.asarray(vout, dtype=float)
    if x.ndim != 1 or y.ndim != 1:
        raise InlError("vin and vout must be flat lists")
    if len(x) != len(y):
        raise InlError(f"{len(x)} inputs but {len(y)} results")
    if len(x) < min_points:
        raise InlError(f"{len(x)} points; at least {min_points} are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise InlError("an input or a result is not a finite number")
    if np.any(np.diff(x) <= 0):
        raise InlError("inputs must rise strictly (sorted, no repeats)")
    if not (full_scale > 0 and isinstance(bits, int) and bits > 0):
        raise InlError(f"full scale {full_scale!r} V and {bits!r} bits do not give an LSB")
    gain, offset = np.polyfit(x, y, 1)
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise InlError(f"fit-line gain {gain:.4g} is outside {GAIN_RANGE[0]} to {GAIN_RANGE[1]}: "
                       "not a rising transfer of this converter (swapped sign or scale?)")
    lsb = full_scale / 2 ** bits
    residual = (y - (gain * x + offset)) / lsb
    k = int(np.argmax(np.abs(residual)))
    return Inl(inl_lsb=float(abs(residual[k])), worst_vin=float(x[k]), worst_signed_lsb=float(residual[k]),
               gain=float(gain), offset=float(offset), lsb=lsb, residual_lsb=residual)

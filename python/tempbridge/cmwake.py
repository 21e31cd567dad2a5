"""The bias cell's common-mode levels at the end of reset A (review R15 and R17).

The bias cell (cells/bias.spice) makes vcmc, vcmo and vcmi from one string of 40 equal rppd units; each level's
ratio to vdda is the string's count of units below its tap over 40 (RATIOS). The conv bench reads each level at
the end of reset A (the falling edge of rsth that starts half A): its error is the level less its ratio times
vdda, averaged over the last clock of reset A, so that the ripple the switched capacitors put on a level in each
phase averages out and what is left is the level the next half starts from. vcm_wake_mv is the largest |error|.

level_errors(...) takes the waveforms and returns the errors in mV; any missing, garbled or too short input
raises CmWakeError. string_taps(text) reads the divider string of the bias subcircuit from a netlist and returns
each tap's units below it over the string's total, so that a test holds RATIOS to the cell.
"""

from __future__ import annotations

import re

import numpy as np

# Units of the string below each tap, over its 40 (cells/bias.spice: vcmc 20, vcmo 17, vcmi 16)
STRING_UNITS = 40
UNITS_BELOW = {"vcmc": 20, "vcmo": 17, "vcmi": 16}
RATIOS = {name: units / STRING_UNITS for name, units in UNITS_BELOW.items()}
# Fewest time points over the averaging window for a reading (the conv bench's step is at most 1 ns: 500 a clock)
MIN_POINTS = 20


class CmWakeError(ValueError):
    """Waveforms or a netlist from which no level error can be read."""


def level_errors(t, levels: dict, vdda, t_end: float, period: float, ratios: dict = RATIOS) -> dict:
    """Errors in mV of each level against ratio * vdda, averaged over [t_end - period, t_end].

    t, vdda and each entry of levels are arrays of one length; levels must hold every name of ratios. Returns
    {'<name>_wake_mv': signed error, ..., 'vcm_wake_mv': largest |error|}."""
    t = np.asarray(t, dtype=float)
    vdda = np.asarray(vdda, dtype=float)
    if t.ndim != 1 or len(t) < 2 or vdda.shape != t.shape:
        raise CmWakeError(f"time has shape {t.shape} and vdda {vdda.shape}: no waveform to read")
    if not period > 0:
        raise CmWakeError(f"averaging period {period} is not positive")
    start = t_end - period
    if t[0] > start or t[-1] < t_end:
        raise CmWakeError(f"the waveforms span {t[0]:.4g} to {t[-1]:.4g} s, not the window {start:.4g} to "
                          f"{t_end:.4g} s")
    window = (t >= start) & (t <= t_end)
    if np.count_nonzero(window) < MIN_POINTS:
        raise CmWakeError(f"only {np.count_nonzero(window)} time points between {start:.4g} and {t_end:.4g} s")
    tw = t[window]
    errors = {}
    for name, ratio in ratios.items():
        if name not in levels:
            raise CmWakeError(f"no waveform of {name}")
        v = np.asarray(levels[name], dtype=float)
        if v.shape != t.shape:
            raise CmWakeError(f"{name} has shape {v.shape}, time {t.shape}")
        e = v[window] - ratio * vdda[window]
        if not np.all(np.isfinite(e)):
            raise CmWakeError(f"{name} or vdda is not finite between {start:.4g} and {t_end:.4g} s")
        errors[f"{name}_wake_mv"] = float(np.trapezoid(e, tw) / (tw[-1] - tw[0])) * 1e3
    errors["vcm_wake_mv"] = max(abs(x) for x in errors.values())
    return errors


def _subckt(text: str, name: str) -> list[list[str]]:
    """Device lines (continuations joined, comments dropped) of subcircuit name in a netlist."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = found = True
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            if words[0].startswith("+"):
                if not lines:
                    raise CmWakeError(f"subcircuit {name} opens with a continuation line")
                lines[-1] += [w for w in (" ".join(words)[1:]).split()]
            else:
                lines.append(words)
    if not found:
        raise CmWakeError(f"no subcircuit {name} in the netlist")
    if inside:
        raise CmWakeError(f"subcircuit {name} has no .ends")
    return lines


def string_taps(text: str, subckt: str = "bias", top: str = "vdda", bottom: str = "vss") -> dict:
    """Each inner node of the rppd string from top to bottom with its units below it over the string's total.

    The string is the chain of rppd instances from top to bottom, one resistor at each step; a resistor of b
    meanders is b + 1 units. Every resistor of the chain must have the same w and l (equal units), and the chain
    must not branch."""
    rppd = []
    for words in _subckt(text, subckt.lower()):
        if len(words) >= 5 and words[4].lower() == "rppd":
            params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(words[5:]).lower()))
            rppd.append((words[0], words[1].lower(), words[2].lower(), params))
    chain, node, used = [], top, set()
    while node != bottom:
        step = [r for r in rppd if r[0] not in used and node in (r[1], r[2])]
        if len(step) != 1:
            raise CmWakeError(f"the string at node {node} has {len(step)} rppd resistors onward, not one")
        name, a, b, params = step[0]
        used.add(name)
        if params.get("m", "1") != "1":
            raise CmWakeError(f"{name} has m = {params['m']}: the string's units are single resistors")
        node = b if a == node else a
        chain.append((name, params.get("w"), params.get("l"), int(params.get("b", "0")) + 1, node))
    if len({(w, l) for _, w, l, _, _ in chain}) != 1:
        raise CmWakeError(f"the string's resistors differ in w or l: {[(n, w, l) for n, w, l, _, _ in chain]}")
    total = sum(units for _, _, _, units, _ in chain)
    taps, below = {}, total
    for _, _, _, units, lower in chain[:-1]:
        below -= units
        taps[lower] = (below, total)
    return taps

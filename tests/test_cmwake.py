"""Reading of the bias cell's CM levels at the end of reset A (conv, first10: vcm_wake_mv)."""

from pathlib import Path

import numpy as np
import pytest

from tempbridge.cmwake import RATIOS, CmWakeError, level_errors, string_taps

ROOT = Path(__file__).resolve().parents[1]
T = 500e-9
END = 5.5e-6


def synthetic(offsets_mv, n=20001):
    """Levels at their ratio of a 1 us supply ramp to 3.3 V, plus a known offset each, a 40 mV clock-rate ripple
    (a whole number of periods in the last clock, so it averages out) and, for vcmc, a slow exponential."""
    t = np.linspace(0, 6e-6, n)
    vdda = np.interp(t, [0, 1e-6, 1], [0, 3.3, 3.3])
    ripple = 0.04 * np.sin(2 * np.pi * t / T)
    levels = {name: ratio * vdda + offsets_mv[name] * 1e-3 + ripple for name, ratio in RATIOS.items()}
    levels["vcmc"] = levels["vcmc"] + 0.1 * np.exp(-t / 1e-6)
    return t, levels, vdda


def test_known_offsets():
    t, levels, vdda = synthetic({"vcmi": 12.0, "vcmo": -7.0, "vcmc": 3.0})
    e = level_errors(t, levels, vdda, END, T)
    # vcmc also carries 100 mV * exp(-t / 1 us), averaged over 5.0 to 5.5 us: 100 * (e^-5 - e^-5.5) / 0.5 mV
    tail = 100.0 * (np.exp(-5.0) - np.exp(-5.5)) / 0.5
    assert e["vcmi_wake_mv"] == pytest.approx(12.0, abs=0.05)
    assert e["vcmo_wake_mv"] == pytest.approx(-7.0, abs=0.05)
    assert e["vcmc_wake_mv"] == pytest.approx(3.0 + tail, abs=0.05)
    assert e["vcm_wake_mv"] == pytest.approx(12.0, abs=0.05)


def test_largest_error_is_the_magnitude_of_a_negative_one():
    t, levels, vdda = synthetic({"vcmi": 2.0, "vcmo": -25.0, "vcmc": 0.0})
    e = level_errors(t, levels, vdda, END, T)
    assert e["vcmo_wake_mv"] == pytest.approx(-25.0, abs=0.05)
    assert e["vcm_wake_mv"] == pytest.approx(25.0, abs=0.05)


def test_ratios_are_the_cells_string():
    """RATIOS hold the string of cells/bias.spice, whose taps vcmct, vcmot and vcmit feed the buffers that
    drive vcmc, vcmo and vcmi."""
    taps = string_taps((ROOT / "cells" / "bias.spice").read_text())
    assert taps == {"vcmct": (20, 40), "vcmot": (17, 40), "vcmit": (16, 40)}
    assert RATIOS == {"vcmc": 0.5, "vcmo": 0.425, "vcmi": 0.4}


def test_string_reading_of_a_known_netlist():
    text = """* a string of 10 units
.subckt bias vdda vss a b
xr1 vdda a vss rppd w=1u l=10u b=6
xr2 b a vss rppd w=1u
+ l=10u b=1
xr3 b vss vss rppd w=1u l=10u
xother a b vss rppd w=1u l=3u
.ends bias
"""
    with pytest.raises(CmWakeError, match="onward"):
        string_taps(text)   # xother makes the chain branch at a
    taps = string_taps(text.replace("xother a b vss rppd w=1u l=3u\n", ""))
    assert taps == {"a": (3, 10), "b": (1, 10)}


@pytest.mark.parametrize("text,what", [
    ("* nothing\n", "no subcircuit bias"),
    (".subckt bias vdda vss a\nxr1 vdda a vss rppd w=1u l=1u\nxr2 a vss vss rppd w=1u l=2u\n.ends\n",
     "differ in w or l"),
    (".subckt bias vdda vss a\nxr1 vdda a vss rppd w=1u l=1u\n.ends\n", "0 rppd"),
    (".subckt bias vdda vss a\nxr1 vdda a vss rppd w=1u l=1u\nxr2 a vss vss rppd w=1u l=1u\n", "no .ends"),
])
def test_garbled_netlists_fail(text, what):
    with pytest.raises(CmWakeError, match=what):
        string_taps(text)


def test_missing_level_fails():
    t, levels, vdda = synthetic({"vcmi": 0.0, "vcmo": 0.0, "vcmc": 0.0})
    del levels["vcmo"]
    with pytest.raises(CmWakeError, match="no waveform of vcmo"):
        level_errors(t, levels, vdda, END, T)


def test_window_outside_the_waveforms_fails():
    t, levels, vdda = synthetic({"vcmi": 0.0, "vcmo": 0.0, "vcmc": 0.0})
    with pytest.raises(CmWakeError, match="span"):
        level_errors(t, levels, vdda, 6.2e-6, T)


@pytest.mark.parametrize("spoil,what", [
    (lambda t, lv, v: (t, {**lv, "vcmi": lv["vcmi"][:-1]}, v), "shape"),
    (lambda t, lv, v: (t, {**lv, "vcmc": np.where(t > 5.2e-6, np.nan, lv["vcmc"])}, v), "not finite"),
    (lambda t, lv, v: (t[::2000], {k: x[::2000] for k, x in lv.items()}, v[::2000]), "time points"),
    (lambda t, lv, v: (t, lv, v[:10]), "shape"),
])
def test_garbled_waveforms_fail(spoil, what):
    t, levels, vdda = spoil(*synthetic({"vcmi": 0.0, "vcmo": 0.0, "vcmc": 0.0}))
    with pytest.raises(CmWakeError, match=what):
        level_errors(t, levels, vdda, END, T)

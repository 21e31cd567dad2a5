"""The loop model's parameters from short block runs at the bench's own corner (review R9).

model/loop_model.sv takes c1, c2, a1, a2, ksum, a_ota1, a_ota2, vos1, vos2, vos_cmp, xsw1 and xsw2 as plusargs. A
command bench (conv, model, blockruns) calls measure() with its own $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the drawn
ota and int1_sc extracted), so the model runs on this corner's blocks; benches share no results. Three ngspice decks,
each a template in benches/blocks/ that says what it does and why:

  ota_dc.sp   each OTA in its own integrator (phase 2 held, its own bias lines, its next stage as load), DC sweep of
              its differential input:   a_ota = -dx/dvid at x = 0,  xsw where -dx/dvid = a_ota/2,  and the OTA's
              own offset vid at x = 0 (a check)
  ints.sp     bias, int1 loaded by int2 and the summer, int2 loaded by the summer, the summer by the comparator, at
              2 MHz: one clock with d held 0 and one with d held 1 at u = +0.2 V (c1, vos1), x2's steps for the held
              x1 of those clocks (c2, vos2)
  summer.sp   the summer loaded by the comparator, u, x1, x2 each alone in both signs (ksum, a1, a2); then a
              bisection of u alone for the comparator's trip point (vos_cmp = ksum * u_trip)

The arithmetic that turns each deck's output into parameters is in the functions below, each checked by
tests/test_blockruns.py. Units: volts, and plain ratios for gains and weights. Signs are the model's:

  y  = ksum*(u + a1*x1 + a2*x2),  d = 1 when y > vos_cmp
  x1 <= p1*x1 + c1*(u - v + vos1),  x2 <= p2*x2 + c2*(x1 + vos2),  p = (1 + 1/A)/(1 + (1 + c)/A)

c1, c2, vos1 and vos2 are solved from the ints deck's two clocks through that update, with p from the DC deck's
gains, so the model with these values repeats those clocks. vos1 and vos2 are thus each integrator's offset a clock,
referred to its input: the OTA's own offset times a factor above 1, with the switches' charge injection. In a hand
run at tt a 1 mV source in series with the OTA's input moved vos1 by 1.39 mV and vos2 by 1.03 mV (charge on
parasitic capacitance of the sampling capacitor's top plate, which sits on vcmi in p1 and joins the virtual ground
in p2: the extracted int1_sc gives Cs1's top plate about 118 fF to nodes other than the virtual ground, a factor of
about 1.24 of the 1.39), and with no mismatch vos1 reads +256 uV and vos2 -112 uV where the OTAs' own offsets are
zero. That is what the model's x1 += c1*(u - v + vos1) means (the kind of offset the offset bench reads from x1's
slope in one polarity). The OTAs' own DC offsets (vos1_ota, vos2_ota) are returned only as checks, through
measure()'s `checks`.

Left out, to keep the three runs to some 40 s a corner on one core: clkgen (the phases are bench pulses at the
plan's timing; the settle bench covers clkgen's window); the common-mode crossings (bridge and reference sit at
vdda/2 here, whatever dcm_in and dcm_ref a conv run has; the bias current does follow SIGNOFF_IB); the comparator's
dependence on its previous decision (each bisection run starts its latch from the operating point); and x1's start
after the reset opens (-0.48 mV at tt from the reset switches' charge), which the model, starting from 0, lacks.

Anything that fails (ngspice's own errors, a missing or garbled figure, a sign against the architecture, a sweep
or a bisection that does not bracket what it looks for) raises spicerun.SpiceError or BlockRunError: no default
ever stands in for a measured value.
"""

from __future__ import annotations

import math
import os
import re
from pathlib import Path

import numpy as np

from . import spicerun

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "benches" / "blocks"

# the model's plusargs (model/loop_model.sv), in its order
NAMES = ("c1", "c2", "a1", "a2", "ksum", "a_ota1", "a_ota2", "vos1", "vos2", "vos_cmp", "xsw1", "xsw2")

VREF = 1.0          # the decks' reference, V differential (the model's vref)
U_INTS = 0.2        # u in the ints deck, V
U_SUMMER = 0.2      # |u| in the summer deck's weights run, V
X_SUMMER = 0.2      # |x1| and |x2| there, V
IB = 10e-6          # the bias cell's input current unless the bench gives another (the ibias crossings)


class BlockRunError(RuntimeError):
    """A block run gave a figure that is missing, garbled or against the architecture's signs."""


# ---------------------------------------------------------------------------------------------------------------
# arithmetic: deck output -> parameters


def leak(c: float, a: float) -> float:
    """The model's leak of a switched-capacitor integrator whose OTA has DC gain a (model/loop_model.sv)."""
    return (1.0 + 1.0 / a) / (1.0 + (1.0 + c) / a)


def ota_figures(vid, x, name: str = "ota") -> dict:
    """a_ota, vos and xsw from an OTA's DC transfer x(vid), x falling as vid rises (the integrators' crossed outputs).

    Slopes are taken between neighbouring points, at their midpoints. a_ota is -dx/dvid interpolated to x = 0; vos
    is vid at x = 0; xsw is the smaller |x| on either side of x = 0 where -dx/dvid first falls to a_ota/2."""
    vid = np.asarray(vid, dtype=float)
    x = np.asarray(x, dtype=float)
    if vid.ndim != 1 or vid.shape != x.shape or len(vid) < 10:
        raise BlockRunError(f"{name}: DC sweep of {vid.shape} and {x.shape} points")
    if not (np.all(np.isfinite(vid)) and np.all(np.isfinite(x))):
        raise BlockRunError(f"{name}: DC sweep holds a value that is not a number")
    if not np.all(np.diff(vid) > 0):
        raise BlockRunError(f"{name}: DC sweep's input is not rising")
    slope = -np.diff(x) / np.diff(vid)
    xm = 0.5 * (x[1:] + x[:-1])
    # the one crossing of x = 0, falling
    sign = np.sign(x)
    cross = np.flatnonzero((sign[:-1] > 0) & (sign[1:] <= 0))
    rising = np.flatnonzero((sign[:-1] < 0) & (sign[1:] >= 0))
    if len(cross) != 1 or len(rising) != 0:
        raise BlockRunError(f"{name}: x crosses 0 falling {len(cross)} times and rising {len(rising)} times "
                            f"over vid {vid[0] * 1e3:+.3f} to {vid[-1] * 1e3:+.3f} mV (once falling expected: "
                            f"the sweep misses the offset, or the output is not the integrator's crossed one)")
    i = int(cross[0])
    vos = float(vid[i] + x[i] * (vid[i + 1] - vid[i]) / (x[i] - x[i + 1]))
    # the gain at x = 0, linear between the two midpoints either side of it (x falls with the index)
    j = i if xm[i] >= 0 else i - 1
    if j < 0 or j + 1 >= len(xm) or not xm[j] > xm[j + 1]:
        raise BlockRunError(f"{name}: x = 0 lies at the end of the sweep")
    a0 = float(slope[j] + (slope[j + 1] - slope[j]) * xm[j] / (xm[j] - xm[j + 1]))
    if not a0 > 1.0:
        raise BlockRunError(f"{name}: DC gain {a0:.4g} at x = 0 (above 1 expected)")
    half = 0.5 * a0

    def edge(indices):
        """|x| where the slope first falls to half along the given midpoints, walking away from x = 0."""
        prev = None
        for k in indices:
            if slope[k] <= half:
                if prev is None:
                    return abs(float(xm[k]))
                # linear in the slope between the last midpoint above half and this one
                f = (slope[prev] - half) / (slope[prev] - slope[k])
                return abs(float(xm[prev] + f * (xm[k] - xm[prev])))
            prev = k
        return None

    pos = edge(range(i, -1, -1))        # towards lower vid: x positive
    neg = edge(range(i, len(slope)))    # towards higher vid: x negative
    if pos is None or neg is None:
        side = "positive" if pos is None else "negative"
        raise BlockRunError(f"{name}: the gain does not fall to half of {a0:.4g} on the {side} side within the "
                            f"sweep (vid {vid[0] * 1e3:+.3f} to {vid[-1] * 1e3:+.3f} mV)")
    return {"a_ota": a0, "vos": vos, "xsw": min(pos, neg), "xsw_pos": pos, "xsw_neg": neg}


def _need(figures: dict, names, deck: str) -> list:
    """The named figures, each present and a finite number, or BlockRunError."""
    found = []
    for name in names:
        value = figures.get(name)
        if value is None:
            raise BlockRunError(f"{deck}: figure {name} is missing")
        if not math.isfinite(value):
            raise BlockRunError(f"{deck}: figure {name} = {value} is not a number")
        found.append(float(value))
    return found


def integrator_figures(figures: dict, a_ota1: float, a_ota2: float, vref: float = VREF, u: float = U_INTS) -> dict:
    """c1, c2, vos1 and vos2 from the ints deck's held values x1h_1..3 and x2h_1..3, through the model's update.

    Clock 1 (d = 0) takes x1 from x1h_1 to x1h_2, clock 2 (d = 1) from x1h_2 to x1h_3:
      s_d0 = x1h_2 - p1*x1h_1 = c1*(u + vref + vos1),   s_d1 = x1h_3 - p1*x1h_2 = c1*(u - vref + vos1)
      c1 = (s_d0 - s_d1)/(2 vref),   vos1 = (s_d0 + s_d1)/(2 c1) - u
    x2 steps on the x1 held in each of those clocks:
      s_a = x2h_2 - p2*x2h_1 = c2*(x1h_1 + vos2),   s_b = x2h_3 - p2*x2h_2 = c2*(x1h_2 + vos2)
      c2 = (s_b - s_a)/(x1h_2 - x1h_1),   vos2 = s_a/c2 - x1h_1
    p depends on c (the model's leak), so c is solved by iteration from p = 1."""
    x1h1, x1h2, x1h3, x2h1, x2h2, x2h3 = _need(
        figures, ["x1h_1", "x1h_2", "x1h_3", "x2h_1", "x2h_2", "x2h_3"], "ints")
    if not (a_ota1 > 1 and a_ota2 > 1):
        raise BlockRunError(f"ints: OTA gains {a_ota1:.4g} and {a_ota2:.4g} (above 1 expected)")
    # the architecture's signs (section Signs): d = 0 raises x1, d = 1 lowers it at u = +0.2 V
    if not (x1h2 - x1h1 > 0 and x1h3 - x1h2 < 0):
        raise BlockRunError(f"ints: x1 stepped {x1h2 - x1h1:+.4f} V with d = 0 and {x1h3 - x1h2:+.4f} V with d = 1 "
                            f"(rising, then falling expected)")
    dx1 = x1h2 - x1h1
    c1 = ((x1h2 - x1h1) - (x1h3 - x1h2)) / (2 * vref)
    c2 = ((x2h3 - x2h2) - (x2h2 - x2h1)) / dx1
    for _ in range(4):
        p1 = leak(c1, a_ota1)
        p2 = leak(c2, a_ota2)
        s_d0 = x1h2 - p1 * x1h1
        s_d1 = x1h3 - p1 * x1h2
        c1 = (s_d0 - s_d1) / (2 * vref)
        s_a = x2h2 - p2 * x2h1
        s_b = x2h3 - p2 * x2h2
        c2 = (s_b - s_a) / dx1
    if not (c1 > 0 and c2 > 0):
        raise BlockRunError(f"ints: c1 = {c1:.5g}, c2 = {c2:.5g} (both positive expected)")
    return {"c1": c1, "c2": c2, "vos1": (s_d0 + s_d1) / (2 * c1) - u, "vos2": s_a / c2 - x1h1}


def summer_figures(figures: dict, u: float = U_SUMMER, x: float = X_SUMMER) -> dict:
    """ksum, a1 and a2 from the summer deck's y_0..y_6 (none; u = +u, -u; x1 = +x, -x; x2 = +x, -x)."""
    y0, y1, y2, y3, y4, y5, y6 = _need(figures, [f"y_{m}" for m in range(7)], "summer")
    ksum = (y1 - y2) / (2 * u)
    if not ksum > 0:
        raise BlockRunError(f"summer: sp - sn moved {y1 - y2:+.4g} V for u from -{u} to +{u} V "
                            f"(the summer puts up on sp: positive expected)")
    a1 = (y3 - y4) / (2 * x * ksum)
    a2 = (y5 - y6) / (2 * x * ksum)
    if not (a1 > 0 and a2 > 0):
        raise BlockRunError(f"summer: a1 = {a1:.4g}, a2 = {a2:.4g} (x1p and x2p go on sp: positive expected)")
    return {"ksum": ksum, "a1": a1, "a2": a2, "y_offset": y0}


_TRIP = re.compile(r"(?m)^\s*trip\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def trip_point(log: str, vdd: float, runs: int = 16) -> float:
    """u at which the comparator switches, from the summer deck's "trip k u d" lines.

    The first two runs must bracket the trip (d = 0 at the lowest u, 1 at the highest); every d must be a logic level
    (more than 0.3 vdd from vdd/2). The trip lies between the largest u that gave 0 and the smallest that gave 1;
    a u that gave 0 above one that gave 1 (a comparator that does not decide by its input's sign) raises."""
    rows = _TRIP.findall(log)
    if len(rows) != runs:
        raise BlockRunError(f"summer: {len(rows)} trip lines ({runs} expected)")
    us, ds = [], []
    for k, (index, u_text, d_text) in enumerate(rows):
        try:
            index_value, u_value, d_value = int(float(index)), float(u_text), float(d_text)
        except ValueError:
            raise BlockRunError(f"summer: trip line {k} is garbled: {index} {u_text} {d_text}") from None
        if index_value != k or not (math.isfinite(u_value) and math.isfinite(d_value)):
            raise BlockRunError(f"summer: trip line {k} is garbled: {index} {u_text} {d_text}")
        if abs(d_value - vdd / 2) < 0.3 * vdd:
            raise BlockRunError(f"summer: d = {d_value:.4g} V at u = {u_value:+.6f} V is not a logic level")
        us.append(u_value)
        ds.append(int(d_value > vdd / 2))
    if not (ds[0] == 0 and ds[1] == 1 and us[0] < us[1]):
        raise BlockRunError(f"summer: d = {ds[0]} at u = {us[0]:+.4f} V and d = {ds[1]} at u = {us[1]:+.4f} V: "
                            f"the search range does not hold the comparator's trip point")
    low = max(u for u, d in zip(us, ds) if d == 0)
    high = min(u for u, d in zip(us, ds) if d == 1)
    if not low < high:
        raise BlockRunError(f"summer: d = 0 at u = {low:+.6f} V but d = 1 at u = {high:+.6f} V below it")
    return 0.5 * (low + high)


# ---------------------------------------------------------------------------------------------------------------
# the runs


def _bias_current(env: dict) -> float:
    """env['ib'] if the bench gave one, else SIGNOFF_IB (the ibias crossings, as benches/conv.py reads it), else
    10 uA."""
    value = env.get("ib")
    if value is None:
        value = os.environ.get("SIGNOFF_IB", "") or IB
    try:
        value = float(value)
    except ValueError:
        raise BlockRunError(f"bias current {value!r} is not a plain number") from None
    if not 1e-6 <= value <= 50e-6:
        raise BlockRunError(f"bias current {value:g} A is outside 1 to 50 uA")
    return value


def write_deck(template: str, env: dict, folder: Path) -> Path:
    """benches/blocks/TEMPLATE with its @HEADER@, @NETLIST@, @ROOT@ and @IB@ filled in, written to folder."""
    text = (TEMPLATES / template).read_text()
    fields = {"@HEADER@": str(env["header"]), "@NETLIST@": str(env["netlist"]), "@ROOT@": str(ROOT),
              "@IB@": f"{_bias_current(env):.6g}"}
    for key, value in fields.items():
        text = text.replace(key, value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BlockRunError(f"{template}: fields {sorted(set(left))} left unfilled")
    path = Path(folder) / template
    path.write_text(text)
    return path


def run_ota_dc(env: dict, folder: Path) -> dict:
    spicerun.run(write_deck("ota_dc.sp", env, folder))
    sweep = spicerun.read_wrdata(Path(folder) / "ota_dc.txt", ["x1", "x2"])
    if len(sweep["time"]) != 1601:
        raise BlockRunError(f"ota_dc: {len(sweep['time'])} sweep points (1601 expected)")
    return {"ota1": ota_figures(sweep["time"], sweep["x1"], "ota1"),
            "ota2": ota_figures(sweep["time"], sweep["x2"], "ota2")}


def run_ints(env: dict, folder: Path, a_ota1: float, a_ota2: float) -> dict:
    log = spicerun.run(write_deck("ints.sp", env, folder))
    return integrator_figures(spicerun.measures(log), a_ota1, a_ota2)


def run_summer(env: dict, folder: Path) -> dict:
    log = spicerun.run(write_deck("summer.sp", env, folder))
    found = summer_figures(spicerun.measures(log))
    found["u_trip"] = trip_point(log, env["vdd"])
    found["vos_cmp"] = found["ksum"] * found["u_trip"]
    return found


def measure(env: dict, folder: Path, checks: dict | None = None) -> dict:
    """The model's parameters at env's corner, from the three decks run in folder (made if missing).

    Returns {name: value} for every name in NAMES, in V for vos*, xsw* and plain ratios otherwise. If checks is a
    dict it also receives the by-products that are not model parameters: vos1_ota and vos2_ota (each OTA's own DC
    offset, V), y_offset (the summer's sp - sn with no input, V), u_trip (V), and each OTA's xsw on either side."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    otas = run_ota_dc(env, folder)
    ints = run_ints(env, folder, otas["ota1"]["a_ota"], otas["ota2"]["a_ota"])
    summer = run_summer(env, folder)
    params = {
        "c1": ints["c1"], "c2": ints["c2"],
        "a1": summer["a1"], "a2": summer["a2"], "ksum": summer["ksum"],
        "a_ota1": otas["ota1"]["a_ota"], "a_ota2": otas["ota2"]["a_ota"],
        "vos1": ints["vos1"], "vos2": ints["vos2"], "vos_cmp": summer["vos_cmp"],
        "xsw1": otas["ota1"]["xsw"], "xsw2": otas["ota2"]["xsw"],
    }
    if checks is not None:
        checks.update({"vos1_ota": otas["ota1"]["vos"], "vos2_ota": otas["ota2"]["vos"],
                       "y_offset": summer["y_offset"], "u_trip": summer["u_trip"],
                       "xsw1_pos": otas["ota1"]["xsw_pos"], "xsw1_neg": otas["ota1"]["xsw_neg"],
                       "xsw2_pos": otas["ota2"]["xsw_pos"], "xsw2_neg": otas["ota2"]["xsw_neg"]})
    return params


def plusargs(params: dict) -> list[str]:
    """["+c1=0.397823", ...]: every model parameter, in the model's order; a missing or non-finite one raises."""
    args = []
    for name in NAMES:
        if name not in params:
            raise BlockRunError(f"parameter {name} is missing")
        value = float(params[name])
        if not math.isfinite(value):
            raise BlockRunError(f"parameter {name} = {value} is not a number")
        args.append(f"+{name}={value:.9g}")
    unknown = sorted(set(params) - set(NAMES))
    if unknown:
        raise BlockRunError(f"parameters {unknown} are not the model's")
    return args


def report(params: dict, checks: dict | None = None) -> str:
    """The parameters as `name = value` lines for a bench's output: ratios plain, c*, a*, ksum, xsw* (V) as they
    are, the offsets in uV (vos1_uv, vos2_uv, vos_cmp_uv: some read near zero, which in V would look like a
    figure that lacks its unit's prefix), then the checks (vos1_ota_uv, vos2_ota_uv, summer_offset_uv) if given."""
    lines = [f"{name} = {params[name]:.6g}"
             for name in ("c1", "c2", "a1", "a2", "ksum", "a_ota1", "a_ota2", "xsw1", "xsw2")]
    lines += [f"{name}_uv = {params[name] * 1e6:.4f}" for name in ("vos1", "vos2", "vos_cmp")]
    if checks is not None:
        lines += [f"vos1_ota_uv = {checks['vos1_ota'] * 1e6:.4f}", f"vos2_ota_uv = {checks['vos2_ota'] * 1e6:.4f}",
                  f"summer_offset_uv = {checks['y_offset'] * 1e6:.4f}"]
    return "\n".join(lines)

"""The arithmetic of python/tempbridge/blockruns.py: deck output -> the loop model's parameters.

Each test builds its deck output here from known parameters, in ngspice's formats: the OTA sweeps (a `wrdata` file
in tmp_path) as x = -X*tanh(A*(vid - vos)/X) with a different X on each side (incremental gain A at x = 0, half of
it at |x| = X/sqrt(2)); the ints log from the model's own update (c1 0.3978, c2 0.6244, vos1 +256 uV, vos2 -111.6 uV,
gains 1808.5 and 3237.4); the summer log from ksum 0.19166, a1 4.9937, a2 3.9956 with a summer offset of 15 uV, and
a bisection around a trip at u = +12.3 mV. The faulty inputs are those outputs with one edit each. No ngspice run
here.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from tempbridge import blockruns, spicerun  # noqa: E402

# the known parameters the deck outputs below are built from
OTA1 = {"a": 2000.0, "vos": +0.8e-3, "x_pos": 1.2, "x_neg": 2.0}
OTA2 = {"a": 3000.0, "vos": -0.5e-3, "x_pos": 2.0, "x_neg": 1.6}
INTS = {"c1": 0.3978, "c2": 0.6244, "vos1": 256e-6, "vos2": -111.6e-6, "a_ota1": 1808.5, "a_ota2": 3237.4,
        "x1h_1": -0.48e-3, "x2h_1": -0.7e-3}
SUMMER = {"ksum": 0.19166, "a1": 4.9937, "a2": 3.9956, "y_offset": 15e-6}
TRIP_U = 0.0123
VDD = 3.3
LOW, HIGH = 8.97254e-10, 3.3        # the comparator's output levels in the trip lines

# what ngspice prints ahead of a log's measures; the reader must skip it
PREAMBLE = """
Circuit: * {title}

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdda                                       3.3
 Reference value :  1.98420e-06
No. of Data Rows : 2516
"""


def ota_x(vid, a, vos, x_pos, x_neg):
    """An OTA's crossed output: -X*tanh(A*(vid - vos)/X), X = x_pos where x > 0 and x_neg where x < 0."""
    g = a * (vid - vos)
    x = np.where(g < 0, x_pos, x_neg)
    return -x * np.tanh(g / x)


def write_sweep(path: Path, step: float, points_each_side: int, garble_row: int | None = None) -> Path:
    """Both OTAs' DC sweeps as ngspice's wrdata writes them (vid, x1, vid, x2 a row), vid in `step`s around 0.
    garble_row: that row's x1 reads `nan(ind)` and its x2 a wrong value, as a broken write leaves it."""
    vid = np.linspace(-points_each_side * step, points_each_side * step, 2 * points_each_side + 1)
    x1, x2 = ota_x(vid, **OTA1), ota_x(vid, **OTA2)
    rows = [f" {v:.8e}  {a:.12e}  {v:.8e}  {b:.12e} " for v, a, b in zip(vid, x1, x2)]
    if garble_row is not None:
        rows[garble_row] = f" {vid[garble_row]:.8e}  nan(ind)  {vid[garble_row]:.8e}  1.5"
    path.write_text("\n".join(rows) + "\n")
    return path


def ints_log(drop=(), garble=()) -> str:
    """The ints deck's log: x1h_1..3 and x2h_1..3 from the model's update at u = +0.2 V, d = 0 then d = 1.
    drop: figures left out; garble: figures printed as nan."""
    k = INTS
    p1, p2 = blockruns.leak(k["c1"], k["a_ota1"]), blockruns.leak(k["c2"], k["a_ota2"])
    u, vref = blockruns.U_INTS, blockruns.VREF
    x1 = [k["x1h_1"]]
    x1.append(p1 * x1[0] + k["c1"] * (u + vref + k["vos1"]))
    x1.append(p1 * x1[1] + k["c1"] * (u - vref + k["vos1"]))
    x2 = [k["x2h_1"]]
    x2.append(p2 * x2[0] + k["c2"] * (x1[0] + k["vos2"]))
    x2.append(p2 * x2[1] + k["c2"] * (x1[1] + k["vos2"]))
    figures = {f"x1h_{n + 1}": v for n, v in enumerate(x1)} | {f"x2h_{n + 1}": v for n, v in enumerate(x2)}
    lines = [f"{name:<20}=  {'nan' if name in garble else f'{value:.9e}'}"
             for name, value in figures.items() if name not in drop]
    title = "ints: charge transfer and offset of both integrators at 2 mhz"
    return PREAMBLE.format(title=title) + "\n".join(lines) + "\n"


def summer_log(trip_u: float = TRIP_U, sign_swapped: bool = False, decisions: dict | None = None) -> str:
    """The summer deck's log: y_0..y_6 (none; u = +0.2, -0.2 V; x1 = +0.2, -0.2 V; x2 = +0.2, -0.2 V) from SUMMER,
    then 16 trip lines of a bisection of u over -0.25 to +0.25 V around a trip at trip_u.
    sign_swapped: y_1 and y_2 trade places (a summer that puts u on sn); decisions: {run: d} printed instead of
    the comparator's level for those runs, the bisection going on as the true level led it."""
    s = SUMMER
    k, off, v = s["ksum"], s["y_offset"], blockruns.U_SUMMER
    y = [off, k * v + off, -k * v + off, k * s["a1"] * v + off, -k * s["a1"] * v + off, k * s["a2"] * v + off,
         -k * s["a2"] * v + off]
    if sign_swapped:
        y[1], y[2] = y[2], y[1]
    lines = [f"y_{n:<18}=  {value:.9e}" for n, value in enumerate(y)]
    us, low, high = [-0.25, 0.25], -0.25, 0.25
    for _ in range(14):
        mid = 0.5 * (low + high)
        us.append(mid)
        low, high = (low, mid) if mid > trip_u else (mid, high)
    for run, u in enumerate(us):
        d = (decisions or {}).get(run, HIGH if u > trip_u else LOW)
        lines.append(f"trip {run} {u:g} {d:g}")
    return PREAMBLE.format(title="summer") + "\n".join(lines) + "\n"


def sweep(folder: Path):
    """The deck's sweep, +-8 mV in 50 uV steps, written to folder and read back as the bench reads it."""
    return spicerun.read_wrdata(write_sweep(folder / "ota_dc.txt", 50e-6, 160), ["x1", "x2"])


# ---- OTA DC sweeps ----------------------------------------------------------------------------------------------

def test_ota_known_answer_and_worst_side_in_both_orders(tmp_path):
    s = sweep(tmp_path)
    # x1: the positive side is the smaller (X 1.2 against 2.0); x2: the negative side (1.6 against 2.0)
    one = blockruns.ota_figures(s["time"], s["x1"], "ota1")
    two = blockruns.ota_figures(s["time"], s["x2"], "ota2")
    # slopes between points 50 uV apart read tanh's gain a little low (0.2 % for x2; the deck's 10 uV steps: 1e-4)
    assert one["a_ota"] == pytest.approx(2000.0, rel=5e-3)
    assert two["a_ota"] == pytest.approx(3000.0, rel=5e-3)
    assert one["vos"] == pytest.approx(+0.8e-3, abs=1e-7)
    assert two["vos"] == pytest.approx(-0.5e-3, abs=1e-7)
    assert one["xsw_pos"] == pytest.approx(1.2 / math.sqrt(2), rel=1e-2)
    assert one["xsw_neg"] == pytest.approx(2.0 / math.sqrt(2), rel=1e-2)
    assert one["xsw"] == one["xsw_pos"]
    assert two["xsw_pos"] == pytest.approx(2.0 / math.sqrt(2), rel=1e-2)
    assert two["xsw_neg"] == pytest.approx(1.6 / math.sqrt(2), rel=1e-2)
    assert two["xsw"] == two["xsw_neg"]


def test_ota_output_not_crossed_raises(tmp_path):
    s = sweep(tmp_path)
    with pytest.raises(blockruns.BlockRunError, match="crosses 0"):
        blockruns.ota_figures(s["time"], -s["x1"], "ota1")


def test_ota_offset_outside_the_sweep_raises(tmp_path):
    s = sweep(tmp_path)
    with pytest.raises(blockruns.BlockRunError, match="crosses 0"):
        blockruns.ota_figures(s["time"], s["x1"] + 3.0, "ota1")


def test_ota_sweep_too_narrow_for_half_gain_raises(tmp_path):
    # +-1 mV in 10 uV steps: x1's negative side (X = 2.0) keeps more than half its gain out to the sweep's end
    s = spicerun.read_wrdata(write_sweep(tmp_path / "ota_dc.txt", 10e-6, 100), ["x1", "x2"])
    with pytest.raises(blockruns.BlockRunError, match="negative side"):
        blockruns.ota_figures(s["time"], s["x1"], "ota1")


def test_ota_garbled_sweep_raises(tmp_path):
    with pytest.raises(spicerun.SpiceError, match="garbled"):
        spicerun.read_wrdata(write_sweep(tmp_path / "ota_dc_garbled.txt", 50e-6, 160, garble_row=100), ["x1", "x2"])
    s = sweep(tmp_path)
    x = s["x1"].copy()
    x[50] = np.nan
    with pytest.raises(blockruns.BlockRunError, match="not a number"):
        blockruns.ota_figures(s["time"], x, "ota1")


def test_ota_missing_sweep_raises(tmp_path):
    with pytest.raises(spicerun.SpiceError, match="missing"):
        spicerun.read_wrdata(tmp_path / "ota_dc.txt", ["x1", "x2"])


# ---- integrators ------------------------------------------------------------------------------------------------

def test_integrators_known_answer():
    f = blockruns.integrator_figures(spicerun.measures(ints_log()), 1808.5, 3237.4)
    assert f["c1"] == pytest.approx(0.3978, abs=1e-9)
    assert f["c2"] == pytest.approx(0.6244, abs=1e-9)
    assert f["vos1"] == pytest.approx(+256e-6, abs=1e-9)
    assert f["vos2"] == pytest.approx(-111.6e-6, abs=1e-9)


def test_integrators_leak_is_taken_out():
    # with an ideal OTA in the arithmetic the same clocks read a different vos1: the leak is not ignored
    f = blockruns.integrator_figures(spicerun.measures(ints_log()), 1e12, 1e12)
    assert abs(f["vos1"] - 256e-6) > 50e-6


def test_integrators_swapped_decision_raises():
    m = spicerun.measures(ints_log())
    swapped = dict(m, x1h_2=m["x1h_1"] - (m["x1h_2"] - m["x1h_1"]))
    with pytest.raises(blockruns.BlockRunError, match="rising, then falling"):
        blockruns.integrator_figures(swapped, 1808.5, 3237.4)


def test_integrators_missing_or_garbled_figure_raises():
    with pytest.raises(blockruns.BlockRunError, match="x2h_3 is missing"):
        blockruns.integrator_figures(spicerun.measures(ints_log(drop=("x2h_3",))), 1808.5, 3237.4)
    with pytest.raises(blockruns.BlockRunError, match="x1h_2 is missing"):
        blockruns.integrator_figures(spicerun.measures(ints_log(garble=("x1h_2",))), 1808.5, 3237.4)
    m = spicerun.measures(ints_log())
    with pytest.raises(blockruns.BlockRunError, match="not a number"):
        blockruns.integrator_figures(dict(m, x1h_3=float("inf")), 1808.5, 3237.4)


def test_leak_matches_the_model():
    # model/loop_model.sv: (1 + 1/A) / (1 + (1 + c)/A)
    assert blockruns.leak(0.4, 1000.0) == pytest.approx(1.001 / 1.0014, rel=1e-12)
    assert blockruns.leak(0.4, 1e15) == pytest.approx(1.0, abs=1e-12)


# ---- summer and comparator --------------------------------------------------------------------------------------

def test_summer_known_answer():
    f = blockruns.summer_figures(spicerun.measures(summer_log()))
    assert f["ksum"] == pytest.approx(0.19166, abs=1e-9)
    assert f["a1"] == pytest.approx(4.9937, abs=1e-7)
    assert f["a2"] == pytest.approx(3.9956, abs=1e-7)
    assert f["y_offset"] == pytest.approx(15e-6, abs=1e-12)


def test_summer_sign_swapped_raises():
    with pytest.raises(blockruns.BlockRunError, match="puts up on sp"):
        blockruns.summer_figures(spicerun.measures(summer_log(sign_swapped=True)))


def test_summer_missing_figure_raises():
    m = spicerun.measures(summer_log())
    del m["y_4"]
    with pytest.raises(blockruns.BlockRunError, match="y_4 is missing"):
        blockruns.summer_figures(m)


def test_trip_known_answer():
    u = blockruns.trip_point(summer_log(), 3.3)
    assert u == pytest.approx(0.0123, abs=2e-5)
    assert u > 0


def test_trip_outside_the_search_raises():
    with pytest.raises(blockruns.BlockRunError, match="does not hold"):
        blockruns.trip_point(summer_log(trip_u=0.3), 3.3)


def test_trip_decisions_against_the_input_raise():
    with pytest.raises(blockruns.BlockRunError, match="below it"):
        blockruns.trip_point(summer_log(decisions={9: LOW}), 3.3)


def test_trip_undecided_or_missing_lines_raise():
    with pytest.raises(blockruns.BlockRunError, match="not a logic level"):
        blockruns.trip_point(summer_log(decisions={5: 1.71}), 3.3)
    lines = summer_log().splitlines()
    with pytest.raises(blockruns.BlockRunError, match="15 trip lines"):
        blockruns.trip_point("\n".join(line for line in lines if not line.startswith("trip 15")), 3.3)
    with pytest.raises(blockruns.BlockRunError, match="garbled"):
        blockruns.trip_point(summer_log().replace("trip 7 0.0078125", "trip 7 0.0078x25"), 3.3)


# ---- plusargs and decks -----------------------------------------------------------------------------------------

PARAMS = {"c1": 0.3978, "c2": 0.6244, "a1": 4.9937, "a2": 3.9956, "ksum": 0.19166, "a_ota1": 1808.5,
          "a_ota2": 3237.4, "vos1": 2.56e-4, "vos2": -1.116e-4, "vos_cmp": -2.9e-6, "xsw1": 1.944, "xsw2": 1.903}


def test_plusargs_every_parameter_in_the_models_order():
    args = blockruns.plusargs(PARAMS)
    assert [a.split("=")[0] for a in args] == ["+" + n for n in blockruns.NAMES]
    assert "+c1=0.3978" in args and "+vos2=-0.0001116" in args and "+vos_cmp=-2.9e-06" in args


def test_plusargs_missing_unknown_or_not_a_number_raises():
    with pytest.raises(blockruns.BlockRunError, match="xsw2 is missing"):
        blockruns.plusargs({k: v for k, v in PARAMS.items() if k != "xsw2"})
    with pytest.raises(blockruns.BlockRunError, match="not the model's"):
        blockruns.plusargs(dict(PARAMS, vos1_ota=0.0))
    with pytest.raises(blockruns.BlockRunError, match="not a number"):
        blockruns.plusargs(dict(PARAMS, c2=float("nan")))


def test_plusargs_names_are_the_models():
    text = (ROOT / "model" / "loop_model.sv").read_text()
    for name in blockruns.NAMES:
        assert f'$value$plusargs("{name}=%f"' in text


def test_decks_are_filled(tmp_path):
    env = {"header": Path("/h/header.spice"), "netlist": Path("/n/cells.spice"), "ib": 12e-6}
    for template in ("ota_dc.sp", "ints.sp", "summer.sp"):
        text = blockruns.write_deck(template, env, tmp_path).read_text()
        assert '.include "/h/header.spice"' in text and '.include "/n/cells.spice"' in text
        assert ".param ib=1.2e-05" in text
        assert not re.search(r"@[A-Z_]+@", text)
    with pytest.raises(blockruns.BlockRunError, match="outside"):
        blockruns.write_deck("ints.sp", dict(env, ib=0.1), tmp_path)


def test_report_prints_offsets_in_microvolts():
    params = {"c1": 0.3978, "c2": 0.6244, "a1": 4.99, "a2": 3.99, "ksum": 0.19, "a_ota1": 1808.0, "a_ota2": 3237.0,
              "xsw1": 1.94, "xsw2": 1.90, "vos1": 255.6e-6, "vos2": -111.6e-6, "vos_cmp": -2.9e-6}
    text = blockruns.report(params, {"vos1_ota": 1e-6, "vos2_ota": -2e-6, "y_offset": 0.0})
    assert "vos1_uv = 255.6000" in text and "vos2_uv = -111.6000" in text and "vos_cmp_uv = -2.9000" in text
    assert "c1 = 0.3978" in text and "a_ota1 = 1808" in text and "vos2_ota_uv = -2.0000" in text
    with pytest.raises(KeyError):
        blockruns.report({k: v for k, v in params.items() if k != "vos1"})

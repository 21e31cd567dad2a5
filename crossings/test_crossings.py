"""Tests of tools/crossings.py's reading of `signoff sim` output and of its list of runs (`make crossings` runs them
first). The lines are the shapes signoff printed in runs of int1_sign, bias_op and a broken deck."""

import importlib.util
import sys
from pathlib import Path

import pytest

_SPEC = importlib.util.spec_from_file_location("crossings", Path(__file__).resolve().parents[1] / "tools/crossings.py")
crossings = importlib.util.module_from_spec(_SPEC)
sys.modules["crossings"] = crossings  # its dataclass looks itself up there
_SPEC.loader.exec_module(crossings)
parse = crossings.parse

MET = """int1_sign fast_hot_low: step_d0_v=0.479516, step_d1_v=-0.319777, qrefp_dd_pc=1.2e-05
row int1_sign_d0, met on the schematic: 0.479516 V (at least 0.45, at most 0.51) at fast_hot_low
row int1_sign_d1, met on the schematic: -0.319777 V (at least -0.34, at most -0.3) at fast_hot_low
Not a sign-off. Schematic of bias, int1_sc, ota; runs in build/x/spec
"""


def test_met_rows_and_figures():
    status, figures, rows, message = parse(MET, "int1_sign", "fast_hot_low", 0)
    assert status == "ran" and message == ""
    assert figures == {"step_d0_v": "0.479516", "step_d1_v": "-0.319777", "qrefp_dd_pc": "1.2e-05"}
    assert [(r, v) for r, v, _ in rows] == [("int1_sign_d0", "met"), ("int1_sign_d1", "met")]


def test_missed_row_is_a_result():
    text = MET.replace("row int1_sign_d1, met", "row int1_sign_d1, missed")
    status, _, rows, _ = parse(text, "int1_sign", "fast_hot_low", 1)
    assert status == "ran"
    assert dict((r, v) for r, v, _ in rows) == {"int1_sign_d0": "met", "int1_sign_d1": "missed"}


def test_at_suffix_of_the_conversion():
    text = "conv cm_in_hi vin=0.32: code=1292, err_mv=0.4370, power_uw=399.5\nrow conv_all, met: 0.437 at cm_in_hi\n"
    status, figures, _, _ = parse(text, "conv", "cm_in_hi", 0)
    assert status == "ran" and figures["err_mv"] == "0.4370" and figures["code"] == "1292"


def test_broken_run_fails():
    text = ("broken tt: ngspice: Error: unknown subckt: xq a b nosuchcell, Simulation interrupted due to error! "
            "and 1 more; see build/probe/o2/spec/broken/tt/run.log\nNot a sign-off. Configured netlists\n")
    status, figures, _, message = parse(text, "broken", "tt", 1)
    assert status == "failed" and figures == {} and "unknown subckt" in message


def test_exit_one_without_a_missed_row_fails():
    status, _, _, message = parse(MET, "int1_sign", "fast_hot_low", 1)
    assert status == "failed" and "no row was missed" in message


def test_other_exit_fails_even_with_figures():
    assert parse(MET, "int1_sign", "fast_hot_low", 2)[0] == "failed"


@pytest.mark.parametrize("text", ["", "Not a sign-off.\n", MET.replace("fast_hot_low:", "slow_bcs:"),
                                  "int1_sign fast_hot_low: step_d0_v=0.47 V, step_d1_v=oops\n"])
def test_missing_or_garbled_output_fails(text):
    assert parse(text, "int1_sign", "fast_hot_low", 0)[0] == "failed"


def test_plan_runs_every_bench_at_every_case():
    runs = crossings.plan()
    benches = {b for _, b in crossings.BENCHES}
    for case in [crossings.REFERENCE] + crossings.CORNERS:
        assert {r.bench for r in runs if r.case == case and not r.skip} - {"conv"} == benches
    for case in crossings.IBIAS:
        ran = {r.bench for r in runs if r.case == case and not r.skip}
        assert ran == benches - set(crossings.NO_IBIAS) and "bias_op" in ran
    assert [r.case for r in runs if r.bench == "conv"] == [crossings.REFERENCE] + crossings.COMMON_MODES
    assert all(r.at == "vin=0.32" for r in runs if r.bench == "conv")
    assert len({r.label for r in runs}) == len(runs)


def test_corners_are_in_the_configuration():
    import tomllib
    config = tomllib.loads((Path(__file__).parent / "tempbridge-crossings.toml").read_text())
    names = {c["name"] for c in config["corner"]}
    assert set(crossings.CORNERS + crossings.IBIAS + crossings.COMMON_MODES) == names

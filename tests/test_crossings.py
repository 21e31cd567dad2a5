"""Tests of tools/crossings.py: its reading of what `signoff sim` printed and of a run's log, and its list of runs
(`make crossings` runs them first). The lines are the shapes signoff and ngspice printed in runs of int1_sign,
ota1_start, clkgen_t, conv and a broken deck."""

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


def test_met_rows():
    status, rows, message = parse(MET, "int1_sign", "fast_hot_low", 0)
    assert status == "ran" and message == ""
    assert [(r, v) for r, v, _ in rows] == [("int1_sign_d0", "met"), ("int1_sign_d1", "met")]


def test_missed_row_is_a_result():
    text = MET.replace("row int1_sign_d1, met", "row int1_sign_d1, missed")
    status, rows, _ = parse(text, "int1_sign", "fast_hot_low", 1)
    assert status == "ran"
    assert dict((r, v) for r, v, _ in rows) == {"int1_sign_d0": "met", "int1_sign_d1": "missed"}


def test_unmeasured_row_is_a_result():
    text = ("conv cm_in_hi vin=0.32: code=1292, err_mv=0.4365, power_uw=399.61, x1_peak_v=0.7531 and 2 more\n"
            "row conv_all, met on the schematic: 0.4365 mV (at most 4) at cm_in_hi vin=0.32\n"
            "row agree, not measured: 1 of 1 runs gave no value: at cm_in_hi vin=0.32, no line 'agree_mv = number'\n")
    status, rows, _ = parse(text, "conv", "cm_in_hi", 1)
    assert status == "ran" and dict((r, v) for r, v, _ in rows) == {"conv_all": "met", "agree": "not judged"}


def test_ranges_and_a_cut_line_are_figures():
    text = "ota1_start tt: eh_rst=0.90045, xh=-0.027325..0.099327, settle_hi_clk=10 and 27 more\n"
    assert parse(text, "ota1_start", "tt", 0)[0] == "ran"


def test_broken_run_fails():
    text = ("broken tt: ngspice: Error: unknown subckt: xq a b nosuchcell, Simulation interrupted due to error! "
            "and 1 more; see build/probe/o2/spec/broken/tt/run.log\nNot a sign-off. Configured netlists\n")
    status, _, message = parse(text, "broken", "tt", 1)
    assert status == "failed" and "unknown subckt" in message


def test_exit_one_with_every_row_met_fails():
    status, _, message = parse(MET, "int1_sign", "fast_hot_low", 1)
    assert status == "failed" and "every row was met" in message


def test_other_exit_fails_even_with_figures():
    assert parse(MET, "int1_sign", "fast_hot_low", 2)[0] == "failed"


@pytest.mark.parametrize("text", ["", "Not a sign-off.\n", MET.replace("fast_hot_low:", "slow_bcs:"),
                                  "int1_sign fast_hot_low: step_d0_v=0.47 V, step_d1_v=oops\n"])
def test_missing_or_garbled_output_fails(text):
    assert parse(text, "int1_sign", "fast_hot_low", 0)[0] == "failed"


LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
iavg                =  -1.580449e-05 from=  1.520000e-06 to=  2.020011e-06
xh                  =  3.185532e-02
xh                  =  -2.732512e-02
xh                  =  5.806654e-02
nonoverlap12_ns = 6.668
Note: Simulation executed from .control section
"""


def _run(tmp_path, name, text, bench="clkgen_t"):
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    return tmp_path


def test_figures_of_a_deck_log(tmp_path):
    found = crossings.figures(_run(tmp_path, "run.log", LOG), "clkgen_t")
    assert found == {"iavg": "-1.580449e-05", "xh": "-2.732512e-02..5.806654e-02", "nonoverlap12_ns": "6.668"}


def test_figures_of_a_command_log(tmp_path):
    found = crossings.figures(_run(tmp_path, "command.log", "code = -1292\nerr_mv = 0.4365\n", "conv"), "conv")
    assert found == {"code": "-1292", "err_mv": "0.4365"}


def test_figures_without_a_log_or_with_none_fail(tmp_path):
    with pytest.raises(SystemExit):
        crossings.figures(tmp_path, "clkgen_t")
    with pytest.raises(SystemExit):
        crossings.figures(_run(tmp_path, "run.log", "Note: nothing printed\n"), "clkgen_t")


def test_plan_runs_every_bench_at_every_case():
    runs = crossings.plan()
    benches = {b for _, b in crossings.BENCHES}
    for case in [crossings.REFERENCE] + crossings.CORNERS:
        assert {r.bench for r in runs if r.case == case and not r.skip} - {"conv"} == benches
    for case in crossings.IBIAS:
        ran = {r.bench for r in runs if r.case == case and not r.skip}
        assert ran == benches - set(crossings.NO_IBIAS) | {"conv"} and "bias_op" in ran
    conv_cases = [crossings.REFERENCE] + crossings.COMMON_MODES + crossings.IBIAS
    assert [r.case for r in runs if r.bench == "conv"] == conv_cases
    assert all(r.at == "vin=0.32" for r in runs if r.bench == "conv")
    assert len({r.label for r in runs}) == len(runs)


def test_corners_are_in_the_configuration():
    import tomllib
    config = tomllib.loads((Path(__file__).resolve().parents[1] / "crossings/tempbridge-crossings.toml").read_text())
    names = {c["name"] for c in config["corner"]}
    assert set(crossings.CORNERS + crossings.IBIAS + crossings.COMMON_MODES) == names


def _entry(case, bench, figures, rows=(), status="ran", message=""):
    return {"case": case, "bench": bench, "at": "", "status": status, "message": message, "rows": list(rows),
            "figures": figures, "head": "77ff169", "cells": "9edfff6"}


def test_table_shows_verdicts_main_figures_and_the_schematic_cells(tmp_path):
    (tmp_path / "tt-int1_sign.txt").write_text("signoff sim ...\n" + MET.replace("fast_hot_low", "tt"))
    rows = [["int1_sign_d0", "met", "met on the schematic: 0.479516 V (at least 0.45, at most 0.51) at tt"],
            ["int1_sign_d1", "missed", "missed on the schematic: -0.2 V (at least -0.34, at most -0.3) at tt"]]
    entries = [_entry("tt", "int1_sign", {"step_d0_v": "0.479516", "x1_3": "1.5", "step_d1_v": "-0.2"}, rows),
               _entry("ib_hi", "clkgen_t", {}, status="not run", message="no bias input")]
    lines = crossings.table(entries, tmp_path).splitlines()
    assert lines[2] == ("| tt | int1_sign | int1_sign_d0 met (0.479516 V); int1_sign_d1 missed (-0.2 V) | "
                        "step_d0_v 0.4795, step_d1_v -0.2 | bias, int1_sc, ota; 9edfff6 |")
    assert lines[3] == "| ib_hi | clkgen_t |  | **not run**: no bias input |  |"


def test_table_fails_without_a_runs_output_or_its_figures(tmp_path):
    entry = _entry("tt", "int1_sign", {"step_d0_v": "0.48"})
    with pytest.raises(SystemExit, match="missing"):
        crossings.table([entry], tmp_path)
    (tmp_path / "tt-int1_sign.txt").write_text("no verdict line\n")
    with pytest.raises(SystemExit, match="0 lines naming the schematic cells"):
        crossings.table([entry], tmp_path)
    (tmp_path / "tt-int1_sign.txt").write_text(MET)
    with pytest.raises(SystemExit, match="none of its main figures"):
        crossings.table([_entry("tt", "int1_sign", {"x1_3": "1.5"})], tmp_path)
    with pytest.raises(SystemExit, match="no status"):
        crossings.table([_entry("tt", "int1_sign", {}, status="")], tmp_path)

"""The datasheet plots' readers (tools/datasheet_plots.py): known answers and missing or garbled runs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet_plots as dp  # noqa: E402


def conv_run(tmp_path, est=None):
    for k, corner in enumerate(dp.CORNERS):
        for vin in ("-0.32", "0.32"):
            d = tmp_path / "spec" / "conv" / f"{corner}_vin_{vin}"
            d.mkdir(parents=True)
            value = float(vin) * 1e3 + 0.25 * (k + 1) if est is None else est
            (d / "command.log").write_text(f"code = 1\nvin_est_mv = {value}\nerr_mv = 0\n")
    return tmp_path


def test_conv_error_is_result_less_input(tmp_path):
    data = dp.read_conv(conv_run(tmp_path))
    assert data["tt"] == [(-320.0, pytest.approx(0.25)), (320.0, pytest.approx(0.25))]
    assert data["fast"][1] == (320.0, pytest.approx(1.0))


def test_conv_missing_corner_or_garbled_value_fails(tmp_path):
    run = conv_run(tmp_path / "a")
    for f in (run / "spec" / "conv").glob("cold_*"):
        (f / "command.log").unlink()
        f.rmdir()
    with pytest.raises(dp.PlotError, match="cold"):
        dp.read_conv(run)
    with pytest.raises(dp.PlotError, match="not a number"):
        dp.read_conv(conv_run(tmp_path / "b", est="nan?"))


def test_offset_reads_both_figures_and_needs_samples(tmp_path):
    for corner in dp.CORNERS:
        for n in (1, 2):
            d = tmp_path / "spec" / "offset" / f"{corner}_sample_{n}"
            d.mkdir(parents=True)
            (d / "post.log").write_text(f"vos_cancelled_uv = {n}.5\nvos_uncancelled_uv = -{n}00\n")
    data = dp.read_offset(tmp_path)
    assert sorted(data["slow"]) == [(1.5, -100.0), (2.5, -200.0)]
    (tmp_path / "spec" / "offset" / "tt_sample_2" / "post.log").write_text("vos_cancelled_uv = 1\n")
    with pytest.raises(dp.PlotError, match="vos_uncancelled_uv"):
        dp.read_offset(tmp_path)


def test_inl_needs_400_points(tmp_path):
    for corner in dp.CORNERS:
        d = tmp_path / "spec" / "model" / corner
        d.mkdir(parents=True)
        (d / "inl.txt").write_text("# header\n" + "".join(f"{k / 1000:.3f} {k} 0.1\n" for k in range(10)))
    with pytest.raises(dp.PlotError, match="fewer than 400"):
        dp.read_inl(tmp_path)


def test_params_table_and_a_missing_figure(tmp_path):
    for k, corner in enumerate(dp.CORNERS):
        d = tmp_path / "spec" / "model" / corner
        d.mkdir(parents=True)
        (d / "command.log").write_text("".join(f"{name} = {k + 1}.5\n" for name in dp.PARAMS))
    table = dp.params_table(tmp_path).splitlines()
    assert table[0] == "| parameter | tt | slow | cold | fast |"
    assert table[2] == "| c1 | 1.5 | 2.5 | 3.5 | 4.5 |"
    assert len(table) == 2 + len(dp.PARAMS)
    (tmp_path / "spec" / "model" / "cold" / "command.log").write_text("c1 = 0.4\n")
    with pytest.raises(dp.PlotError, match="c2"):
        dp.params_table(tmp_path)

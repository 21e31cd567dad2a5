"""tools/bench_times.py: each bench's share of a whole run, from run folders with known file times."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench_times  # noqa: E402

T0 = 1_700_000_000.0


def make_run(folder: Path, start: float, end: float):
    folder.mkdir(parents=True)
    for name, t in [("header.spice", start), ("run.log", end), ("run.sp", start + 1)]:
        (folder / name).write_text("x")
        os.utime(folder / name, (t, t))


def test_known_times_in_both_orders(tmp_path):
    # conv: two runs of 1800 s and 600 s; offset: three runs of 100 s; a fault of 50 s
    make_run(tmp_path / "tb/spec/conv/tt_vin_0.0", T0, T0 + 1800)
    make_run(tmp_path / "tb/spec/conv/cold_vin_0.0", T0 + 60, T0 + 660)
    for k in range(3):
        make_run(tmp_path / f"tb/spec/offset/tt_sample_{k}", T0 + 1800 + 100 * k, T0 + 1900 + 100 * k)
    make_run(tmp_path / "tb/faults/stuck", T0 + 2400, T0 + 2450)
    found = bench_times.collect(tmp_path)
    assert sorted(found) == [("tb", "conv"), ("tb", "offset"), ("tb", "planted faults")]
    text = bench_times.table(found, cpu=4000)
    lines = text.splitlines()
    # largest first: conv 2400 s (longest 1800), then offset 300 s, then the fault 50 s
    assert lines[2].startswith("| tb: conv | 2 | 2,400 | 1,800 | 0.0 to 30.0 | 87.3 % | 60.0 % |")
    assert lines[3].startswith("| tb: offset | 3 | 300 | 100 | 30.0 to 35.0 | 10.9 % | 7.5 % |")
    assert lines[4].startswith("| tb: planted faults | 1 | 50 | 50 | 40.0 to 40.8 |")
    assert "| all runs | 6 | 2,750 |" in text
    assert "| 1,250 | | | | 31.2 % |" in text


def test_the_other_order_of_sizes(tmp_path):
    # offset now the larger: the order of the rows must follow
    make_run(tmp_path / "tb/spec/conv/tt_vin_0.0", T0, T0 + 100)
    make_run(tmp_path / "tb/spec/offset/tt_sample_1", T0, T0 + 900)
    lines = bench_times.table(bench_times.collect(tmp_path)).splitlines()
    assert lines[2].startswith("| tb: offset | 1 | 900 |") and lines[3].startswith("| tb: conv | 1 | 100 |")


def test_missing_or_empty_fails(tmp_path):
    with pytest.raises(bench_times.TimesError, match="not a folder"):
        bench_times.collect(tmp_path / "none")
    with pytest.raises(bench_times.TimesError, match="no run folders"):
        bench_times.collect(tmp_path)
    (tmp_path / "tb/spec/conv/tt_vin_0.0").mkdir(parents=True)
    with pytest.raises(bench_times.TimesError, match="holds no files"):
        bench_times.collect(tmp_path)
    with pytest.raises(SystemExit, match="positive"):
        bench_times.main([str(tmp_path), "--cpu", "0"])

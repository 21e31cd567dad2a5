"""The run-cost reader of python/tempbridge/spicerun.py (read_cost, cost_lines): what ngspice's rusage wrote."""

import pytest

from tempbridge import spicerun

RUSAGE = "Transient iterations = 641233\n\nTransient timepoints = 210457\n\nTransient analysis time = 1804.5\n"


def test_reads_each_figure_under_its_own_name(tmp_path):
    (tmp_path / "rusage.txt").write_text(RUSAGE)
    cost = spicerun.read_cost(tmp_path / "rusage.txt")
    # unequal figures, so that a swapped pair of names would show
    assert cost == {"tran_iterations": 641233, "tran_points": 210457, "tran_cpu_s": 1804.5}
    assert spicerun.cost_lines(cost) == ["tran_points = 210457", "tran_iterations = 641233", "tran_cpu_s = 1804.5"]


def test_order_of_lines_does_not_matter(tmp_path):
    lines = [line for line in RUSAGE.splitlines() if line]
    (tmp_path / "rusage.txt").write_text("\n".join(reversed(lines)) + "\n")
    assert spicerun.read_cost(tmp_path / "rusage.txt")["tran_points"] == 210457


def test_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(spicerun.SpiceError, match="missing"):
        spicerun.read_cost(tmp_path / "none.txt")
    (tmp_path / "rusage.txt").write_text("Transient iterations = 641233\nTransient timepoints = 210457\n")
    with pytest.raises(spicerun.SpiceError, match="lacks"):
        spicerun.read_cost(tmp_path / "rusage.txt")
    (tmp_path / "rusage.txt").write_text(RUSAGE.replace("1804.5", "n/a"))
    with pytest.raises(spicerun.SpiceError, match="garbled"):
        spicerun.read_cost(tmp_path / "rusage.txt")
    (tmp_path / "rusage.txt").write_text("")
    with pytest.raises(spicerun.SpiceError, match="lacks"):
        spicerun.read_cost(tmp_path / "rusage.txt")


def test_children_cpu_counts_cpu_not_the_clock():
    import subprocess
    import sys
    before = spicerun.children_cpu()
    subprocess.run([sys.executable, "-c", "import time; time.sleep(0.6)"], check=True)
    slept = spicerun.children_cpu() - before
    before = spicerun.children_cpu()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(4_000_000))"], check=True)
    busy = spicerun.children_cpu() - before
    assert slept < 0.4          # a child that waits 0.6 s uses little CPU
    assert busy > slept + 0.1   # one that computes uses more than one that waits


def test_cost_post_prints_or_fails(tmp_path):
    import os
    import subprocess
    import sys
    from pathlib import Path
    script = Path(__file__).resolve().parents[1] / "benches" / "cost_post.py"
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(script)], env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "missing" in done.stderr
    (tmp_path / "rusage.txt").write_text(RUSAGE)
    done = subprocess.run([sys.executable, str(script)], env=env, capture_output=True, text=True, check=True)
    assert done.stdout.split("\n")[:3] == ["tran_points = 210457", "tran_iterations = 641233", "tran_cpu_s = 1804.5"]

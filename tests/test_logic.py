"""The logic bench's reader and checker (python/tempbridge/logiccheck.py) on known records, and the bench itself
(benches/logic.py) on the project's RTL and on a copy with the planted fault filter_long_in_reset.

The known records are built here in tmp_path: the good one from the reference loop (python/tempbridge/refloop.py)
with the ideal model, as the bench writes it; each faulty one is the good one with one edit (EDITS). The benches'
final stdout lines are written out below as the benches print them."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tempbridge import logiccheck, refloop
from tempbridge.logiccheck import LogicRecordError, check_record, read_bench_tail, read_record, read_reset_tail

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "filter_long_in_reset.patch"

HEADER = "# tempbridge logic record v1"
IDEAL_MODEL = ("model vref 1 c1 0.4 c2 0.625 a1 5 a2 4 ksum 0.1 a_ota1 1e+30 a_ota2 1e+30 vos1 0 vos2 0 vos_cmp 0 "
               "xsw1 1000 xsw2 1000")
# the good record's conversions: case, vin (V), M; each conversion's code, over and decisions are the reference's
GOOD = (("fresh", 0.32, 64), ("restart", 0.32, 64), ("fresh", -0.001, 64), ("fresh", 0.6, 64))


def _set(fields, k, value):
    fields[k] = value


def _swap_halves(fields):
    fields[7], fields[8] = fields[8], fields[7]


# one edit each of the good record: rows[0] the header, rows[1] the model, rows[2 + n] conversion n, rows[-1] the end;
# each row a list of its fields
EDITS = {
    "code_off": lambda rows: _set(rows[4], 5, "-3"),                                   # -4 in the good record
    "halves_swapped": lambda rows: _swap_halves(rows[4]),
    "bits_reversed": lambda rows: _set(rows[4], 7, rows[4][7][::-1]),
    "undecided": lambda rows: _set(rows[4], 8, rows[4][8][:10] + "x" + rows[4][8][11:]),
    "garbled": lambda rows: _set(rows[3], 5, "12a4"),                                   # 1292 in the good record
    "short_half": lambda rows: _set(rows[4], 7, rows[4][7][:-1]),
    "end_count": lambda rows: _set(rows[-1], 1, "5"),
    "out_of_order": lambda rows: _set(rows[4], 1, "3"),
    "no_header": lambda rows: _set(rows, 0, "# tempbridge decisions v1".split()),
    "bad_model": lambda rows: _set(rows, 1, IDEAL_MODEL.replace(" vos_cmp 0", "").split()),
}


def record(folder: Path, edit: str | None = None) -> Path:
    """The good record, or the good record with EDITS[edit] (or, for "truncated", cut 26 decisions into conversion
    2's half A, without its newline), written to folder."""
    rows = [HEADER.split(), IDEAL_MODEL.split()]
    for n, (case, vin, m) in enumerate(GOOD):
        a, b = refloop.loop(vin, m), refloop.loop(-vin, m)
        code = refloop.filter(a, b)
        rows.append(["conv", str(n), case, f"{vin:.9f}", str(m), str(code), str(int(refloop.over_range(code, m))),
                     "".join(map(str, a)), "".join(map(str, b))])
    rows.append(["end", str(len(GOOD))])
    if edit in EDITS:
        EDITS[edit](rows)
    text = "".join(" ".join(row) + "\n" for row in rows)
    if edit == "truncated":
        half_a = text.index(" ".join(rows[4][:7]) + " ") + len(" ".join(rows[4][:7]) + " ")
        text = text[:half_a + 26]
    elif edit is not None and edit not in EDITS:
        raise KeyError(edit)
    path = folder / f"record_{edit or 'good'}.txt"
    path.write_text(text)
    return path


def disagreements(folder, edit=None):
    rec = read_record(record(folder, edit))
    return {case: errs for case, (n, errs) in check_record(rec, require_cases=()).items()}


def count(folder, edit=None):
    return sum(len(e) for e in disagreements(folder, edit).values())


def test_good_record_reads_no_failure(tmp_path):
    rec = read_record(record(tmp_path))
    assert [c.code for c in rec.conversions] == [1292, 1292, -4, 2416]
    assert [c.over for c in rec.conversions] == [0, 0, 0, 1]
    assert logiccheck.model_is_ideal(rec.model)
    assert count(tmp_path) == 0


def test_code_off_by_one_reads_one_failure(tmp_path):
    errs = disagreements(tmp_path, "code_off")
    assert sum(len(e) for e in errs.values()) == 1
    assert "reference filter gives -4" in errs["fresh"][0]


def test_swapped_halves_are_caught(tmp_path):
    # the code of the swapped decisions is +4, and each half differs from the reference loop
    errs = [e for e in disagreements(tmp_path, "halves_swapped")["fresh"]]
    assert len(errs) == 3
    assert any("reference filter gives 4 " in e for e in errs)
    assert any("half A differs" in e for e in errs) and any("half B differs" in e for e in errs)


def test_reversed_bit_order_is_caught(tmp_path):
    errs = disagreements(tmp_path, "bits_reversed")["fresh"]
    assert len(errs) == 2
    assert any("half A differs" in e for e in errs)


def test_restart_differing_from_fresh_is_caught(tmp_path):
    rec = read_record(record(tmp_path))
    rec.model["vos_cmp"] = 0.01          # not ideal: only the filter and the fresh comparison run
    second = rec.conversions[1]
    second.bits_a = second.bits_a[:-1] + [1 - second.bits_a[-1]]   # the last clock weighs 0: same code
    result = check_record(rec, require_cases=())
    errs = [e for n, es in result.values() for e in es]
    assert len(errs) == 1 and "other decisions" in errs[0]


def test_decision_not_taken_is_a_failure_not_an_error(tmp_path):
    errs = disagreements(tmp_path, "undecided")["fresh"]
    assert len(errs) == 1 and "1 decisions not taken" in errs[0]


def test_non_ideal_model_skips_the_reference_loop(tmp_path):
    rec = read_record(record(tmp_path))
    rec.model["c1"] = 0.39
    assert not logiccheck.model_is_ideal(rec.model)
    rec.conversions[2].bits_a[0] ^= 1    # clock 0 weighs M-1: the code no longer matches its decisions
    errs = [e for n, es in check_record(rec, require_cases=()).values() for e in es]
    assert len(errs) == 1 and "reference filter" in errs[0]


@pytest.mark.parametrize("edit,where", [
    ("garbled", ":4:"),
    ("short_half", ":5:"),
    ("end_count", ":7:"),
    ("out_of_order", ":5:"),
    ("no_header", ":1:"),
    ("bad_model", ":2:"),
    ("truncated", "truncated|:5:"),
])
def test_garbled_records_raise_naming_the_line(tmp_path, edit, where):
    with pytest.raises(LogicRecordError, match=where):
        read_record(record(tmp_path, edit))


def test_missing_record_raises(tmp_path):
    with pytest.raises(LogicRecordError, match="cannot read"):
        read_record(tmp_path / "none.txt")


def test_record_without_a_case_raises(tmp_path):
    rec = read_record(record(tmp_path))
    with pytest.raises(LogicRecordError, match="toggle"):
        check_record(rec)


# the benches' stdout as they end: logic_tb on a run with one failure, cut off in its final line, and logic_reset_tb
BENCH_STDOUT = """FAIL 12159625 ns: filter holds long 1 in a conversion of M = 64
logic_tb part fresh failures 0
logic_tb part toggle failures 1
logic_tb: clocks 31650 conversions 59 failures 1 ideal 1
benches/logic_tb.sv:357: $finish called at 15825500000 (1ps)
"""
BENCH_STDOUT_CUT = """logic_tb part fresh failures 0
logic_tb: clocks 31650 conversions 59 failures
"""
RESET_STDOUT = """logic_reset_tb: samples 1940 unknown_bits 0 unknown_samples 0 wrong_values 0
benches/logic_reset_tb.sv:107: $finish called at 97100000 (1ps)
"""


def test_bench_tails():
    tail = read_bench_tail(BENCH_STDOUT)
    assert tail == {"clocks": 31650, "conversions": 59, "failures": 1, "ideal": 1}
    with pytest.raises(LogicRecordError, match="garbled"):
        read_bench_tail(BENCH_STDOUT_CUT)
    with pytest.raises(LogicRecordError, match="no final line"):
        read_bench_tail("")
    reset = read_reset_tail(RESET_STDOUT)
    assert reset == {"samples": 1940, "unknown_bits": 0, "unknown_samples": 0, "wrong_values": 0}
    with pytest.raises(LogicRecordError):
        read_reset_tail("logic_reset_tb: samples 0 unknown_bits 0 unknown_samples 0 wrong_values 0\n")


def run_logic_bench(project: Path, run: Path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the logic bench")
    env = dict(os.environ, SIGNOFF_DIR=str(run))
    r = subprocess.run([sys.executable, "benches/logic.py"], cwd=project, env=env, capture_output=True, text=True,
                       timeout=300)
    figures = {}
    for line in r.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        if eq:
            figures[name] = int(value)
    return r, figures


def copy_project(dest: Path) -> Path:
    for sub in ("rtl", "model", "benches", "python", "tests/faults"):
        shutil.copytree(ROOT / sub, dest / sub, ignore=shutil.ignore_patterns("__pycache__"))
    return dest


def test_bench_passes_on_the_rtl(tmp_path):
    r, figures = run_logic_bench(ROOT, tmp_path / "run")
    assert r.returncode == 0, r.stdout + r.stderr
    assert figures == {"failures": 0, "unknown_outputs": 0}, r.stdout


def test_bench_catches_the_planted_fault(tmp_path):
    project = copy_project(tmp_path / "copy")
    if shutil.which("patch") is None:
        pytest.fail("patch is needed to plant the fault")
    p = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=project, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    r, figures = run_logic_bench(project, tmp_path / "run")
    assert r.returncode == 0, r.stdout + r.stderr
    assert figures["failures"] > 0 and figures["unknown_outputs"] == 0, r.stdout


def test_bench_fails_loudly_when_a_source_is_missing(tmp_path):
    project = copy_project(tmp_path / "copy")
    (project / "model" / "loop_model.sv").unlink()
    r, figures = run_logic_bench(project, tmp_path / "run")
    assert r.returncode != 0 and figures == {}, r.stdout


def test_bench_fails_loudly_when_the_rtl_does_not_compile(tmp_path):
    project = copy_project(tmp_path / "copy")
    f = project / "rtl" / "coi_filter.sv"
    f.write_text(f.read_text().replace("endmodule", "", 1))
    r, figures = run_logic_bench(project, tmp_path / "run")
    assert r.returncode != 0 and figures == {}, r.stdout

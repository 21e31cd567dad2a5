"""Logic bench: the sequencer and CoI filter (rtl/) around the loop model (model/loop_model.sv), in Icarus.

Compiles benches/logic_tb.sv (self-checking conversions, with each case of review R11) and
benches/logic_reset_tb.sv (the reset test) with the model and the RTL into the run folder ($SIGNOFF_DIR, or
build/logic when it is unset), runs both with vvp, and reads what they wrote (python/tempbridge/logiccheck.py):
each recorded conversion's code is decoded again from its decisions by the reference filter (refloop.filter),
and, the model being at its ideal defaults, its decisions are compared with the reference loop
(refloop.loop at +vin and -vin) and with those of the first conversion of the same input and M. Every
disagreement adds to the failed checks that logic_tb counted itself, as do the reset test's wrong output
values. Prints a line per case, then

    failures = N             logic_tb's failed checks + disagreements with the reference + reset-test wrong values
    unknown_outputs = N      output bits of tempbridge_logic that were X or Z in any sample of the reset test

Exits non-zero, with no figure, when iverilog or vvp fails, a file is missing, or a line is unparsed: a check
that cannot run is never read as 0. Extra arguments of the form +name=value go to logic_tb as the model's
parameters (model/loop_model.sv); the reference-loop comparison then runs only if they leave the loop ideal.
No corner bears on it (signoff: no_corners).
"""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from tempbridge import modelrun  # noqa: E402
from tempbridge.logiccheck import (LogicRecordError, check_record, read_bench_tail,  # noqa: E402
                                   read_record, read_reset_tail)

RTL = [ROOT / "rtl" / "sequencer.sv", ROOT / "rtl" / "coi_filter.sv", ROOT / "rtl" / "tempbridge_logic.sv"]
BENCH = ROOT / "benches" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"
TIMEOUT_S = 600
SHOWN = 20                     # disagreements printed in full


class BenchError(RuntimeError):
    """A compile or a simulation that failed."""


def run(cmd: list[str], what: str, log: Path) -> str:
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S, cwd=log.parent)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise BenchError(f"{what}: {e}") from e
    log.write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        tail = "\n".join((r.stdout + r.stderr).splitlines()[-15:])
        raise BenchError(f"{what} exited with {r.returncode}:\n{tail}")
    return r.stdout


def compile_bench(tb: Path, out: Path) -> None:
    try:
        modelrun.compile_bench(tb, out, RTL)
    except modelrun.ModelRunError as e:
        raise BenchError(str(e)) from e


def main(argv: list[str]) -> int:
    plusargs = [a for a in argv if a.startswith("+")]
    if len(plusargs) != len(argv):
        print("usage: python3 benches/logic.py [+name=value ...]", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "logic_record.txt"
    try:
        if record.exists():
            record.unlink()
        compile_bench(BENCH, folder / "logic_tb.vvp")
        compile_bench(RESET_BENCH, folder / "logic_reset_tb.vvp")
        out = run(["vvp", "-n", str(folder / "logic_tb.vvp"), f"+out={record}", *plusargs],
                  "vvp logic_tb", folder / "logic_tb.log")
        tail = read_bench_tail(out)
        out_reset = run(["vvp", "-n", str(folder / "logic_reset_tb.vvp")],
                        "vvp logic_reset_tb", folder / "logic_reset_tb.log")
        reset = read_reset_tail(out_reset)
        rec = read_record(record)
        if tail["conversions"] != len(rec.conversions):
            raise LogicRecordError(f"logic_tb counted {tail['conversions']} conversions, its record holds "
                                   f"{len(rec.conversions)}")
        cases = check_record(rec)
    except (BenchError, LogicRecordError, OSError) as e:
        print(f"logic: ERROR {e}")
        return 1

    for line in out.splitlines():
        if line.startswith(("FAIL", "logic_tb part ")):
            print(line if line.startswith("logic_tb") else f"logic_tb {line}")
    print(f"logic_tb: {tail['clocks']} clocks, {tail['conversions']} conversions, {tail['failures']} failed checks "
          f"of its own; model {'ideal (compared with the reference loop)' if tail['ideal'] else 'not ideal'}")
    disagreements = 0
    shown = 0
    for case, (n, errs) in cases.items():
        print(f"case {case}: {n} conversions, {len(errs)} disagreements with the reference filter and loop "
              f"or with the fresh conversion")
        for e in errs:
            if shown < SHOWN:
                print(f"  {e}")
            shown += 1
        disagreements += len(errs)
    for line in out_reset.splitlines():
        if line.startswith(("UNKNOWN", "WRONG")):
            print(f"logic_reset_tb {line}")
    print(f"case reset: {reset['samples']} samples of 27 output bits, {reset['unknown_bits']} bits ever unknown "
          f"({reset['unknown_samples']} bit-samples), {reset['wrong_values']} wrong values")
    failures = tail["failures"] + disagreements + reset["wrong_values"]
    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset['unknown_bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

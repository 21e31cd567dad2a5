"""make crossings: each block's shortest bench once at each crossing of crossings/tempbridge-crossings.toml.

Outside CI; the same benches run at tt beside them, to show what each crossing moves. Every run is
`signoff sim CONFIG BENCH --corner CASE` (one bench at one corner; the conversion at vin = +0.32 V), at most two at
once, the conversions first. Each run's output goes to build/crossings/logs/ and its
folder to build/crossings/runs/; the figures each bench printed and signoff's verdict on each row it has go to
build/crossings/results.md and results.csv, with the commit the cells came from.

A row that a figure misses is a result. A run that does not run (signoff prints no figures for it, or exits for
any reason other than a missed row) is a failure: the others still run, then the target exits 1 and names it.
The cells, benches and configuration must be committed, so that the results name what ran.
"""

from __future__ import annotations

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/tempbridge-crossings.toml"
OUT = Path("build/crossings")
MAX_JOBS = 2  # the machine is shared: at most two simulations at once

# Each block's shortest bench, with the block it stands for.
BENCHES = [
    ("bias", "bias_op"),
    ("ota", "ota_ac"),
    ("lvlshift", "lvlshift_t"),
    ("clkgen", "clkgen_t"),
    ("comparator", "comparator_t"),
    ("int1", "int1_sign"),
    ("ota in int1, start-up", "ota1_start"),
    ("ota in int2, start-up", "ota2_start"),
    ("ota loops with their loads", "stability"),
    ("int1 settling", "settle"),
]
# Benches without a bias current input: the ibias cases leave them as they are at tt.
NO_IBIAS = {"lvlshift_t": "no bias input (a level shifter on the supplies)",
            "clkgen_t": "no bias input (logic and level shifters)",
            "comparator_t": "no bias input (dynamic StrongARM)"}
REFERENCE = "tt"  # the locked typical corner, run beside the crossings to show what each one moves
CORNERS = ["fast_hot_low", "slow_bcs", "fast_wcs"]
IBIAS = ["ib_hi", "ib_lo"]
COMMON_MODES = ["cm_in_hi", "cm_in_lo", "cm_ref_hi", "cm_ref_lo", "cm_shift_hi", "cm_shift_lo"]
CONV_AT = "vin=0.32"
# Files whose state the figures depend on: they must be committed.
TRACKED = ["cells", "benches", "crossings", "python", "rtl", "signoff", "tools", "Makefile"]


@dataclass
class Run:
    case: str
    bench: str
    at: str = ""
    skip: str = ""          # a reason not to run (recorded in the results, never silent)
    status: str = ""        # ran, failed or not run
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)   # (row, verdict, signoff's words)
    message: str = ""

    @property
    def label(self):
        return f"{self.case}/{self.bench}"


def plan() -> list[Run]:
    """Every run of the crossings, in the order of the results."""
    runs = [Run(case, bench) for case in [REFERENCE] + CORNERS for _, bench in BENCHES]
    runs += [Run(case, bench, skip=NO_IBIAS.get(bench, "")) for case in IBIAS for _, bench in BENCHES]
    runs += [Run(case, "conv", at=CONV_AT) for case in [REFERENCE] + COMMON_MODES]
    return runs


_PAIR = re.compile(r"^([A-Za-z_]\w*)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)$")
_ROW = re.compile(r"^row (\w+), (.*)$")


def parse(text: str, bench: str, case: str, code: int) -> tuple[str, dict, list, str]:
    """What `signoff sim` printed for one bench at one corner: (status, figures, rows, message).

    status is 'ran' when signoff printed the bench's figures and any non-zero exit is explained by a row it
    missed, else 'failed' with signoff's words in message."""
    figures, rows, message = None, [], ""
    head = re.compile(rf"^{re.escape(bench)} {re.escape(case)}(?: [^:]*)?: (.*)$")
    for line in text.splitlines():
        line = line.strip()
        match = head.match(line)
        if match:
            items = [item.strip() for item in match.group(1).split(", ")]
            pairs = [_PAIR.match(item) for item in items]
            if items and all(pairs):
                figures = {p.group(1): p.group(2) for p in pairs}
            else:
                message = match.group(1)
            continue
        match = _ROW.match(line)
        if match:
            words = match.group(2)
            verdict = "met" if words.startswith("met") else "missed" if words.startswith("missed") else "not judged"
            rows.append((match.group(1), verdict, words))
    if figures is None:
        return "failed", {}, rows, message or f"signoff printed no figures of {bench} at {case} (exit {code})"
    if code not in (0, 1):
        return "failed", figures, rows, f"signoff exited with {code}"
    if code == 1 and not any(verdict != "met" for _, verdict, _ in rows):
        return "failed", figures, rows, "signoff exited with 1 and no row was missed"
    return "ran", figures, rows, ""


def execute(run: Run) -> Run:
    """One `signoff sim` of one bench at one corner; its output is kept in build/crossings/logs."""
    name = f"{run.case}-{run.bench}"
    cmd = ["signoff", "sim", CONFIG, run.bench, "--corner", run.case, "-j", "1",
           "--out", str(OUT / "runs" / name)]
    if run.at:
        cmd += ["--at", run.at]
    print(f"start  {run.label} {run.at}".rstrip(), flush=True)
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (ROOT / OUT / "logs").mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / "logs" / f"{name}.txt").write_text(" ".join(cmd) + "\n" + text)
    run.status, run.figures, run.rows, run.message = parse(text, run.bench, run.case, done.returncode)
    missed = [row for row, verdict, _ in run.rows if verdict != "met"]
    print(f"{run.status:6} {run.label}" + (f": {run.message}" if run.message else "")
          + (f" (rows not met: {', '.join(missed)})" if missed else ""), flush=True)
    return run


def git(*args) -> str:
    done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"crossings: git {' '.join(args)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def provenance() -> dict:
    """The commits the run is made from; uncommitted changes to what it runs stop it."""
    dirty = git("status", "--porcelain", "--", *TRACKED)
    if dirty:
        raise SystemExit("crossings: commit these first, so that the results name what ran:\n" + dirty)
    return {"head": git("rev-parse", "--short", "HEAD"), "cells": git("log", "-1", "--format=%h", "--", "cells")}


def write(runs: list[Run], source: dict) -> None:
    out = ROOT / OUT
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "results.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["case", "bench", "at", "status", "rows", "figures", "message", "head", "cells"])
        for r in runs:
            w.writerow([r.case, r.bench, r.at, r.status,
                        "; ".join(f"{row} {verdict}" for row, verdict, _ in r.rows),
                        "; ".join(f"{k}={v}" for k, v in r.figures.items()), r.message or r.skip,
                        source["head"], source["cells"]])
    lines = [f"# Crossings of tempbridge ({CONFIG})", "",
             f"Commit {source['head']}; cells from commit {source['cells']}; schematic (no layout is simulated "
             f"by these benches' configuration). Each run: `signoff sim {CONFIG} BENCH --corner CASE`.", "",
             "| case | bench | status | rows | figures |", "|---|---|---|---|---|"]
    for r in runs:
        rows = "<br>".join(f"{row}: {words}" for row, _, words in r.rows) or "no row"
        figures = ", ".join(f"{k} = {v}" for k, v in r.figures.items())
        status = r.status if not r.message else f"{r.status}: {r.message}"
        if r.skip:
            status, rows = f"not run: {r.skip}", ""
        lines.append(f"| {r.case} | {r.bench}{' ' + r.at if r.at else ''} | {status} | {rows} | {figures} |")
    (out / "results.md").write_text("\n".join(lines) + "\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=MAX_JOBS, help=f"simulations at once (1 or {MAX_JOBS})")
    ap.add_argument("--only", default="", help="cases or benches to run, with commas (all by default)")
    args = ap.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        raise SystemExit(f"crossings: --jobs {args.jobs}: the machine is shared, at most {MAX_JOBS}")
    source = provenance()
    runs = plan()
    if args.only:
        wanted = set(args.only.split(","))
        unknown = wanted - {r.case for r in runs} - {r.bench for r in runs}
        if unknown:
            raise SystemExit(f"crossings: --only names no case or bench: {', '.join(sorted(unknown))}")
        runs = [r for r in runs if r.case in wanted or r.bench in wanted]
    for r in runs:
        if r.skip:
            r.status = "not run"
            print(f"not run {r.label}: {r.skip}")
    todo = [r for r in runs if not r.skip]
    todo.sort(key=lambda r: r.bench != "conv")  # the conversions are the long runs: first
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(execute, todo))
    write(runs, source)
    failed = [r for r in runs if r.status == "failed"]
    missed = [(r.label, row) for r in runs for row, verdict, _ in r.rows if verdict != "met"]
    print(f"crossings: {len(todo)} runs, {len(failed)} failed to run, {len(missed)} rows not met; "
          f"results in {OUT}/results.md")
    for r in failed:
        print(f"FAILED {r.label}: {r.message} (log {OUT}/logs/{r.case}-{r.bench}.txt)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""make crossings: each block's shortest bench once at each crossing of crossings/tempbridge-crossings.toml.

Outside CI; the same benches run at tt beside them, to show what each crossing moves. Every run is `signoff sim
CONFIG BENCH --corner CASE` (one bench at one corner; the conversion at vin = +0.32 V), two at once unless -j says
more (up to one a core of this 8-core machine), the conversions first. Each run's output goes to
build/crossings/logs/ and its folder to build/crossings/runs/; the figures each bench printed and signoff's verdict
on each row it has go to build/crossings/results.json and results.md, with the commit the cells came from. --only
reruns some cases or benches and keeps the others' earlier records.

A row that a figure misses is a result. A run that does not run (signoff prints no figures for it, or exits for
any reason other than a missed row) is a failure: the others still run, then the target exits 1 and names it.
The cells, benches and configuration must be committed, so that the results name what ran.
"""

from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/tempbridge-crossings.toml"
OUT = Path("build/crossings")
JOBS = 2      # simulations at once by default: the machine is shared
MAX_JOBS = 8  # one a core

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
COMMON_MODES = ["cm_in_hi", "cm_in_lo", "cm_ref_hi", "cm_ref_lo", "cm_shift_hi", "cm_shift_lo",
                "cm_shift_hi_cold", "cm_shift_lo_cold", "cm_shift_hi_slow", "cm_shift_lo_slow",
                "cm_shift_hi_fast", "cm_shift_lo_fast"]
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
    runs += [Run(case, bench, skip=NO_IBIAS.get(bench, ""), status="not run" if bench in NO_IBIAS else "")
             for case in IBIAS for _, bench in BENCHES]
    runs += [Run(case, "conv", at=CONV_AT) for case in [REFERENCE] + COMMON_MODES + IBIAS]
    return runs


_ITEM = re.compile(r"^[A-Za-z_]\w*=\S+( and \d+ more)?$")
_ROW = re.compile(r"^row (\w+), (.*)$")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
# "name = number" as a bench prints it (echo, print), or as ngspice prints a .meas (then "from=..." and the like)
_FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({_NUMBER})(?:\s+(?:from|to|at|targ|trig)=.*)?\s*$", re.I)


def parse(text: str, bench: str, case: str, code: int) -> tuple[str, list, str]:
    """What `signoff sim` printed for one bench at one corner: (status, rows, message).

    status is 'ran' when signoff printed the bench's figures (its line of name=value items, which it cuts short
    as '... and N more') and any non-zero exit is explained by a row it did not find met; else 'failed', with
    signoff's words in message. rows are (row, 'met' | 'missed' | 'not judged', signoff's words)."""
    printed, rows, message = False, [], ""
    head = re.compile(rf"^{re.escape(bench)} {re.escape(case)}(?: [^:]*)?: (.*)$")
    for line in text.splitlines():
        line = line.strip()
        match = head.match(line)
        if match:
            items = [item.strip() for item in match.group(1).split(", ")]
            if all(_ITEM.match(item) for item in items):
                printed = True
            else:
                message = match.group(1)
            continue
        match = _ROW.match(line)
        if match:
            words = match.group(2)
            verdict = "met" if words.startswith("met") else "missed" if words.startswith("missed") else "not judged"
            rows.append((match.group(1), verdict, words))
    if not printed:
        return "failed", rows, message or f"signoff printed no figures of {bench} at {case} (exit {code})"
    if code not in (0, 1):
        return "failed", rows, f"signoff exited with {code}"
    if code == 1 and all(verdict == "met" for _, verdict, _ in rows):
        return "failed", rows, "signoff exited with 1 and every row was met"
    return "ran", rows, ""


def figures(folder: Path, bench: str) -> dict:
    """Every figure the bench printed in its run under folder (signoff's --out): the "name = number" lines of
    its ngspice log (a deck) or its output (a command). A name printed more than once gives 'least..greatest'.
    A run folder without exactly one log, or a log without figures, raises SystemExit."""
    spec = Path(folder) / "spec" / bench
    logs = sorted(spec.glob("*/run.log")) + sorted(spec.glob("*/command.log"))
    if len(logs) != 1:
        raise SystemExit(f"crossings: {len(logs)} logs of {bench} in {folder}, expected one")
    values = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = _FIGURE.match(line)
        if match:
            values.setdefault(match.group(1).lower(), []).append(match.group(2))
    if not values:
        raise SystemExit(f"crossings: {logs[0]} holds no 'name = number' line")
    found = {}
    for name, texts in values.items():
        numbers = [float(x) for x in texts]
        low, high = texts[numbers.index(min(numbers))], texts[numbers.index(max(numbers))]
        found[name] = texts[0] if len(set(texts)) == 1 else f"{low}..{high}"
    return found


def execute(run: Run) -> Run:
    """One `signoff sim` of one bench at one corner; its output is kept in build/crossings/logs."""
    name = f"{run.case}-{run.bench}"
    folder = OUT / "runs" / name
    cmd = ["signoff", "sim", CONFIG, run.bench, "--corner", run.case, "-j", "1", "--out", str(folder)]
    if run.at:
        cmd += ["--at", run.at]
    print(f"start  {run.label} {run.at}".rstrip(), flush=True)
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (ROOT / OUT / "logs").mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / "logs" / f"{name}.txt").write_text(" ".join(cmd) + "\n" + text)
    run.status, run.rows, run.message = parse(text, run.bench, run.case, done.returncode)
    if run.status == "ran":
        try:
            run.figures = figures(ROOT / folder, run.bench)
        except SystemExit as error:
            run.status, run.message = "failed", str(error)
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


def write(runs: list[Run], source: dict, ran: set) -> None:
    """results.json (the record) and results.md (its table) under build/crossings. Runs of this call carry this
    commit; with --only, the others keep what an earlier call recorded for them, with its commit."""
    out = ROOT / OUT
    out.mkdir(parents=True, exist_ok=True)
    record = out / "results.json"
    earlier = {}
    if record.is_file():
        earlier = {(e["case"], e["bench"]): e for e in json.loads(record.read_text())}
    entries = []
    for r in runs:
        if r.label in ran or r.skip:
            entries.append({"case": r.case, "bench": r.bench, "at": r.at, "status": r.status,
                            "message": r.message or r.skip, "rows": r.rows, "figures": r.figures, **source})
        else:
            entries.append(earlier.get((r.case, r.bench)) or
                           {"case": r.case, "bench": r.bench, "at": r.at, "status": "not run yet", "message": "",
                            "rows": [], "figures": {}, "head": "", "cells": ""})
    record.write_text(json.dumps(entries, indent=1) + "\n")
    commits = sorted({(e["head"], e["cells"]) for e in entries if e["head"]})
    lines = [f"# Crossings of tempbridge ({CONFIG})", "",
             "Netlists: those signoff/tempbridge.toml names (ota and int1_sc extracted from their drawn layouts, "
             "capacitance only; the other blocks schematic, with their estimated wire loads). Each run: "
             "`signoff sim " + CONFIG + " BENCH --corner CASE`; conv with `--at vin=0.32`.",
             "Commits: " + "; ".join(f"{h} (cells from {c})" for h, c in commits) + ".", "",
             "| case | bench | status | rows | figures | commit |", "|---|---|---|---|---|---|"]
    for e in entries:
        rows = "<br>".join(f"{row}: {words}" for row, _, words in e["rows"])
        rows = rows or ("no row" if e["status"] == "ran" else "")
        found = ", ".join(f"{k} = {v}" for k, v in e["figures"].items())
        status = e["status"] + (f": {e['message']}" if e["message"] else "")
        lines.append(f"| {e['case']} | {e['bench']}{' ' + e['at'] if e['at'] else ''} | {status} | {rows} | "
                     f"{found} | {e['head']} |")
    (out / "results.md").write_text("\n".join(lines) + "\n")


# The figures docs/crossings.md shows for each bench (every figure is in results.md)
MAIN_FIGURES = {
    "bias_op": ["idd_bias_ua", "idd_ota1_ua", "idd_ota2_ua", "vcmi_v", "vcmo_v", "vcmc_v", "ocm1_err_mv",
                "ocm2_err_mv"],
    "ota_ac": ["a0_db", "ugf_mhz", "pm_deg", "pmcm_deg", "slew_vus", "idd_ua"],
    "lvlshift_t": ["tpd_rise_ns", "tpd_fall_ns", "duty_err_ns", "swing_frac", "idd_ua"],
    "clkgen_t": ["nonoverlap12_ns", "nonoverlap21_ns", "p1e_lead_ns", "pc_rise_ns", "p2e_width_ns", "cmr_gap1_ns",
                 "cmr_gap2_ns", "cmr_off_frac", "idd_ua"],
    "comparator_t": ["vos_mv", "tdec_ns", "tdl_ns", "kick_mv", "idd_ua"],
    "int1_sign": ["step_d0_v", "step_d1_v", "step_dd_v", "step_nn_v", "qrefp_dd_pc"],
    "ota1_start": ["cm_err_hi_mv", "cm_err_lo_mv", "cmrst_hi_mv", "cmrst_lo_mv", "vicm_rst_v", "settle_hi_clk",
                   "settle_lo_clk", "cm_end_hi_mv", "cm_end_lo_mv"],
    "stability": ["pm1_deg", "pm2_deg", "pmcm1_deg", "pmcm2_deg"],
    "settle": ["err_pct", "window_ns", "latch_lead_ns"],
    "conv": ["code", "err_mv", "power_uw", "first10_equal", "irefp_peak_ua", "qrefp_max_pc", "x1_peak_v",
             "x2_peak_v", "dl_mismatch", "vcm_wake_mv", "vicm1_low_v", "vicm1_high_v"],
}
MAIN_FIGURES["ota2_start"] = MAIN_FIGURES["ota1_start"]


def four_digits(text: str) -> str:
    """A figure as printed, to four significant digits (a range 'a..b' each end)."""
    return "..".join(f"{float(part):.4g}" for part in str(text).split(".."))


_SCHEMATIC = re.compile(r"^Not a sign-off\. Schematic of (.*); runs in ", re.M)


def schematic_cells(log_text: str) -> str:
    """The cells signoff says a run simulated from their schematics ('Schematic of A, B and 1 more; runs in ...')."""
    found = _SCHEMATIC.findall(log_text)
    if len(found) != 1:
        raise SystemExit(f"crossings: {len(found)} lines naming the schematic cells in a run's output, expected one")
    return found[0]


def table(entries: list, logs: Path) -> str:
    """The results table of docs/crossings.md from the entries of results.json: each run's rows with signoff's
    verdict and figure, its main figures (MAIN_FIGURES) to four digits, and the cells signoff names as schematic in
    the run's output (logs/CASE-BENCH.txt; every other cell of the run is extracted). A bench that printed none of
    its main figures, an entry with no status or a run without its output raises SystemExit."""
    lines = ["| case | bench | rows: signoff's verdict (figure) | figures printed (the main ones) | schematic cells "
             "(signoff's words; the rest extracted), cells of |",
             "|---|---|---|---|---|"]
    for e in entries:
        if not e.get("status"):
            raise SystemExit(f"crossings: {e.get('case')}/{e.get('bench')} has no status")
        if e["status"] == "not run":
            lines.append(f"| {e['case']} | {e['bench']} |  | **not run**: {e['message']} |  |")
            continue
        if e["status"] != "ran":
            lines.append(f"| {e['case']} | {e['bench']} |  | **{e['status']}**: {e['message']} |  |")
            continue
        rows = []
        for row, verdict, words in e["rows"]:
            figure = re.match(r"\w+(?: on the \w+(?: \w+)?)?: (\S+ \S+)", words)
            rows.append(f"{row} {verdict}" + (f" ({figure.group(1)})" if figure and verdict != "not judged" else
                                              " (no figure)" if verdict == "not judged" else ""))
        wanted = MAIN_FIGURES.get(e["bench"], list(e["figures"]))
        shown = [f"{name} {four_digits(e['figures'][name])}" for name in wanted if name in e["figures"]]
        if not shown:
            raise SystemExit(f"crossings: {e['case']}/{e['bench']} printed none of its main figures")
        log = Path(logs) / f"{e['case']}-{e['bench']}.txt"
        if not log.is_file():
            raise SystemExit(f"crossings: {log} is missing")
        lines.append(f"| {e['case']} | {e['bench']} | {'; '.join(rows) or 'no row'} | {', '.join(shown)} | "
                     f"{schematic_cells(log.read_text())}; {e['cells']} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=JOBS, help=f"simulations at once (1 to {MAX_JOBS})")
    ap.add_argument("--only", default="", help="cases or benches to run, with commas (all by default); the others "
                    "keep their earlier records")
    ap.add_argument("--table", action="store_true", help="print the results table of docs/crossings.md from "
                    "results.json and the runs' outputs, and run nothing")
    args = ap.parse_args(argv)
    if args.table:
        record = ROOT / OUT / "results.json"
        if not record.is_file():
            raise SystemExit(f"crossings: {record} is missing")
        print(table(json.loads(record.read_text()), ROOT / OUT / "logs"), end="")
        return 0
    if not 1 <= args.jobs <= MAX_JOBS:
        raise SystemExit(f"crossings: --jobs {args.jobs}: 1 to {MAX_JOBS}, one simulation a core")
    source = provenance()
    everything = plan()
    runs = everything
    if args.only:
        wanted = set(args.only.split(","))
        unknown = wanted - {r.case for r in runs} - {r.bench for r in runs}
        if unknown:
            raise SystemExit(f"crossings: --only names no case or bench: {', '.join(sorted(unknown))}")
        runs = [r for r in runs if r.case in wanted or r.bench in wanted]
    for r in runs:
        if r.skip:
            print(f"not run {r.label}: {r.skip}")
    todo = [r for r in runs if not r.skip]
    todo.sort(key=lambda r: r.bench != "conv")  # the conversions are the long runs: first
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(execute, todo))
    write(everything, source, {r.label for r in todo})
    failed = [r for r in todo if r.status == "failed"]
    missed = [(r.label, row) for r in todo for row, verdict, _ in r.rows if verdict != "met"]
    print(f"crossings: {len(todo)} runs, {len(failed)} failed to run, {len(missed)} rows not met; "
          f"results in {OUT}/results.md")
    for r in failed:
        print(f"FAILED {r.label}: {r.message} (log {OUT}/logs/{r.case}-{r.bench}.txt)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Each bench's share of a whole sign-off run, from the run folders signoff leaves (docs/attempts/ci_time.md).

    python tools/bench_times.py BUILD_SIGNOFF [--cpu SECONDS]

BUILD_SIGNOFF is the build/signoff folder of a whole run (a clean clone's `.ci/run`). Under it, every run of a
bench is a folder NAME/spec/BENCH/RUN (a corner, an input point or a mismatch sample) and every planted fault a
folder NAME/faults/FAULT. A run starts when signoff writes its first file (the cells, the header, the command) and
ends with the last file written anywhere under it; its time is the difference. signoff runs at most as many runs
at once as the machine has cores (`-j 8` on 8 cores), so on a machine that nothing else shares a run's time is
its CPU time within a few per cent; where other work shared the machine, run-seconds add up to more than the CPU
(the last rows, with --cpu, show by how much). With --cpu (the whole run's user CPU, from /usr/bin/time -v) it
also prints each bench's share of it and what the runs do not account for (set-up, pytest, layout, extraction,
the signoff tool's own work).

Prints a Markdown table: configuration and bench, runs, run-seconds in all, the longest run, minutes from the
first run's start to the bench's first start and last end, share of the run-seconds (and of --cpu). A folder
without runs, or a run folder without files, stops with a message.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path


class TimesError(Exception):
    pass


def run_span(folder: Path) -> tuple[float, float]:
    """(start, end) of one run: the oldest and newest modification time of the files under its folder."""
    times = [p.stat().st_mtime for p in folder.rglob("*") if p.is_file()]
    if not times:
        raise TimesError(f"{folder} holds no files: not a run signoff made")
    return min(times), max(times)


def collect(root: Path) -> dict:
    """{(configuration, bench): [(start, end), ...]} for every run folder under a build/signoff folder."""
    root = Path(root)
    if not root.is_dir():
        raise TimesError(f"{root} is not a folder")
    found = {}
    for config in sorted(p for p in root.iterdir() if p.is_dir()):
        for bench in sorted(p for p in (config / "spec").glob("*") if p.is_dir()):
            runs = sorted(p for p in bench.iterdir() if p.is_dir())
            if runs:
                found[(config.name, bench.name)] = [run_span(r) for r in runs]
        faults = sorted(p for p in (config / "faults").glob("*") if p.is_dir())
        if faults:
            found[(config.name, "planted faults")] = [run_span(f) for f in faults]
    if not found:
        raise TimesError(f"{root} holds no run folders (CONFIG/spec/BENCH/RUN or CONFIG/faults/FAULT)")
    return found


def table(found: dict, cpu: float | None = None) -> str:
    """The Markdown table, benches in order of their run-seconds, largest first."""
    t0 = min(start for spans in found.values() for start, _ in spans)
    rows = []
    for (config, bench), spans in found.items():
        seconds = [end - start for start, end in spans]
        rows.append((sum(seconds), max(seconds), config, bench, len(spans),
                     (min(s for s, _ in spans) - t0) / 60, (max(e for _, e in spans) - t0) / 60))
    rows.sort(key=lambda r: -r[0])
    total = sum(r[0] for r in rows)
    head = "| configuration: bench | runs | run-seconds | longest run (s) | first start to last end (min) | share |"
    rule = "|---|---|---|---|---|---|"
    if cpu is not None:
        head += " share of the run's CPU |"
        rule += "---|"
    lines = [head, rule]
    for seconds, longest, config, bench, n, first, last in rows:
        line = (f"| {config}: {bench} | {n} | {seconds:,.0f} | {longest:,.0f} | {first:.1f} to {last:.1f} | "
                f"{100 * seconds / total:.1f} % |")
        if cpu is not None:
            line += f" {100 * seconds / cpu:.1f} % |"
        lines.append(line)
    line = f"| all runs | {sum(r[4] for r in rows)} | {total:,.0f} | | | 100 % |"
    if cpu is not None:
        line += f" {100 * total / cpu:.1f} % |"
        lines.append(line)
        lines.append(f"| not in a run folder (set-up, pytest, layout, extraction, signoff itself) | | "
                     f"{cpu - total:,.0f} | | | | {100 * (cpu - total) / cpu:.1f} % |")
    else:
        lines.append(line)
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("root", type=Path, help="build/signoff of a whole run")
    ap.add_argument("--cpu", type=float, help="the whole run's user CPU seconds (/usr/bin/time -v)")
    args = ap.parse_args(argv)
    if args.cpu is not None and args.cpu <= 0:
        raise SystemExit("bench_times: --cpu must be a positive number of seconds")
    try:
        print(table(collect(args.root), args.cpu))
    except TimesError as error:
        raise SystemExit(f"bench_times: {error}") from None


if __name__ == "__main__":
    sys.exit(main())

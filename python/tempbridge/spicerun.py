"""Running ngspice from the project's command benches, and reading what it wrote.

A command bench (signoff's `command = ...`) writes its own deck around $SIGNOFF_HEADER (models, temperature, vdd and
the corner's parameters) and $SIGNOFF_NETLIST (the cells), runs it here and reads the waveforms back. Anything that
went wrong in ngspice raises SpiceError, so the bench exits non-zero and its run fails.
"""

from __future__ import annotations

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

# Lines of an ngspice log that make a run worthless.
_FATAL = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|no such vector|is not a valid .* line|too (few|many) parameters", re.I | re.M)


class SpiceError(RuntimeError):
    """ngspice failed, or what it wrote is missing or garbled."""


def environment() -> dict:
    """The conditions a command bench was given by signoff (or the defaults of a run by hand)."""
    env = os.environ
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not env.get(name)]
    if missing:
        raise SpiceError(f"run by signoff: {', '.join(missing)} not set")
    return {
        "header": Path(env["SIGNOFF_HEADER"]),
        "netlist": Path(env["SIGNOFF_NETLIST"]),
        "dir": Path(env["SIGNOFF_DIR"]),
        "corner": env.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(env.get("SIGNOFF_VDD", "3.3")),
        "vddd": float(env.get("SIGNOFF_VDDD", "1.2")),
        "temp": float(env.get("SIGNOFF_TEMP", "27")),
    }


def run(deck: Path) -> str:
    """Run ngspice in batch mode in the deck's folder; return its log, or raise SpiceError.

    No time-out here: signoff bounds each run of a bench (its `minutes`)."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line.strip() for line in text.splitlines() if _FATAL.search(line)]
    if done.returncode != 0 or bad:
        raise SpiceError(f"ngspice failed on {deck} (exit {done.returncode}): {bad[:3]}; see {log}")
    return text


def read_wrdata(path: Path, names: list[str]) -> dict:
    """Columns of an ngspice `wrdata` file (time, value pairs, one pair a vector) as {'time': t, name: values}."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} is missing: ngspice wrote no waveforms")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise SpiceError(f"{path} is garbled: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 * len(names) or data.shape[0] < 10:
        raise SpiceError(f"{path} has shape {data.shape}; expected {2 * len(names)} columns for {names}")
    found = {"time": data[:, 0]}
    for k, name in enumerate(names):
        found[name] = data[:, 2 * k + 1]
    return found


def measures(text: str) -> dict:
    """The `name = number` lines of a log, last value of each."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


# ngspice's `rusage traniter tranpoints trantime` lines and the figure each becomes
RUSAGE = {"Transient iterations": "tran_iterations", "Transient timepoints": "tran_points",
          "Transient analysis time": "tran_cpu_s"}


def read_cost(path: Path) -> dict:
    """The transient's cost as ngspice counted it: {tran_points, tran_iterations, tran_cpu_s} from the file a deck's
    `rusage traniter tranpoints trantime > rusage.txt` wrote: time points (the rejected ones included), Newton
    iterations, and ngspice's own timer of the transient (tran_cpu_s; ngspice 45 reads a clock there, not the
    process's CPU, so on a shared core it runs longer than the CPU time; children_cpu gives the CPU). A missing
    file, figure or number raises SpiceError."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} is missing (the deck wrote no rusage)")
    found = {}
    for line in path.read_text().splitlines():
        key, sep, value = line.partition("=")
        if sep and key.strip() in RUSAGE:
            try:
                found[RUSAGE[key.strip()]] = float(value)
            except ValueError:
                raise SpiceError(f"{path}: {line!r} is garbled") from None
    if set(found) != set(RUSAGE.values()):
        raise SpiceError(f"{path} lacks {sorted(set(RUSAGE.values()) - set(found))}")
    return found


def children_cpu() -> float:
    """User and system CPU seconds of this process's finished children (the difference across run() is that
    ngspice run's own CPU time)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cost_lines(cost: dict) -> list[str]:
    """The cost as a bench prints it: tran_points, tran_iterations (whole numbers) and tran_cpu_s."""
    return [f"tran_points = {cost['tran_points']:.0f}", f"tran_iterations = {cost['tran_iterations']:.0f}",
            f"tran_cpu_s = {cost['tran_cpu_s']:.1f}"]


def edges(t: np.ndarray, v: np.ndarray, level: float, rising: bool = True) -> np.ndarray:
    """Times at which v crosses level upwards (or downwards), linearly interpolated."""
    above = v > level
    idx = np.flatnonzero(above[1:] != above[:-1]) + 1
    idx = idx[above[idx]] if rising else idx[~above[idx]]
    t0, t1, v0, v1 = t[idx - 1], t[idx], v[idx - 1], v[idx]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)

"""Reading of tools/osdiwrap.c's log: Newton iterates of the kit's OSDI devices that left the rails.

Each log line "t=<time> VOLT|NANRES <instance> flags=<hex> ret=<hex> <terminal>=<volts> ..." is one device
evaluation outside the wrapper's bound. Only transient evaluations after t = 0 count here (flag ANALYSIS_TRAN of
the OSDI interface, 8192); evaluations of an operating point's stepping are left out. Events less than GAP apart
form one cluster: one runaway, from its first bad iterate until the step that recovered (or the stop). The log
must end with the wrapper's summary line; a log without it comes from a run that did not finish its wrapper.
"""

import math
import re
from collections import Counter
from pathlib import Path

ANALYSIS_TRAN = 8192
GAP = 5e-9

_LINE = re.compile(r"t=(\S+) (VOLT|NANRES) (\S+) flags=(0x[0-9a-f]+|0) ret=(0x[0-9a-f]+|0)((?: \S+=\S+)*)$")
_SUMMARY = re.compile(r"osdiwrap: (\d+) evaluations, (\d+) out of bounds$")


class RunawayError(Exception):
    pass


def _volts(text):
    v = float(text)
    return math.inf if math.isnan(v) else abs(v)


def read(path):
    """Transient events of a log as (time, instance, largest |terminal voltage|), and the summary's counts."""
    path = Path(path)
    if not path.is_file():
        raise RunawayError(f"runaway: no log {path}")
    events, summary = [], None
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("t="):
            m = _LINE.match(line)
            if not m:
                raise RunawayError(f"runaway: {path}:{n}: garbled line {line[:80]!r}")
            t, flags = float(m.group(1)), int(m.group(4), 16)
            terms = [kv.split("=", 1) for kv in m.group(6).split()]
            if not terms:
                raise RunawayError(f"runaway: {path}:{n}: no terminal voltages")
            if flags & ANALYSIS_TRAN and t > 0:
                events.append((t, m.group(3), max(_volts(v) for _, v in terms)))
        elif line.startswith("osdiwrap: ") and "evaluations" in line:
            m = _SUMMARY.match(line)
            if not m:
                raise RunawayError(f"runaway: {path}:{n}: garbled summary {line[:80]!r}")
            summary = (int(m.group(1)), int(m.group(2)))
    if summary is None:
        raise RunawayError(f"runaway: {path} has no summary line: the wrapped run did not finish")
    return events, summary


def clusters(events, gap=GAP):
    """Events grouped in time: [{'start', 'end', 'count', 'vmax', 'first', 'instances'}], in time order."""
    out = []
    for t, inst, v in sorted(events):
        if out and t - out[-1]["end"] < gap:
            c = out[-1]
            c["end"] = t
            c["count"] += 1
            c["vmax"] = max(c["vmax"], v)
            c["instances"][inst] += 1
        else:
            out.append({"start": t, "end": t, "count": 1, "vmax": v, "first": inst, "instances": Counter([inst])})
    return out

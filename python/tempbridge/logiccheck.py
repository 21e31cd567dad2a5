"""Reading and checking what the logic benches write (benches/logic_tb.sv, benches/logic_reset_tb.sv).

The conversion record, format "tempbridge logic record v1" (plain text, one item a line):

    # tempbridge logic record v1
    model vref 1 c1 0.4 c2 0.625 a1 5 a2 4 ksum 0.1 a_ota1 1e+30 a_ota2 1e+30 vos1 0 vos2 0 vos_cmp 0 xsw1 1000 xsw2 1000
    conv 0 fresh 0.320000000 64 1292 0 1011... 0100...
    ...
    end N

- line 1 is exactly the header; line 2 is `model` and the loop model's parameters as name value pairs, every
  one of MODEL_KEYS once;
- each `conv` line is: its index (0, 1, 2, ... in order), the case name, vin in volts, M, the filter's
  code, its over flag (0 or 1), and half A's and half B's decisions b[0..M-1] as strings of 0 and 1 in clock
  order (b as the comparator gave it, uncomplemented; the filter applies b XOR pol), x for a decision that
  the documented sequence takes and the logic did not take or left unknown (a disagreement, not a garbled
  line);
- the last line is `end N`, N the number of conv lines. Nothing else is allowed, blank lines included.

read_record(path) returns a Record; anything else in the file raises LogicRecordError naming the file and
the line. check_conversion(conv, model) lists the conversion's disagreements with the reference
(python/tempbridge/refloop.py): the code against refloop.filter of its decisions, over against
refloop.over_range, and, where the model is the ideal loop and its integrators never reach their swing
limits at that input, the decisions against refloop.loop(vin, M) and refloop.loop(-vin, M), the error
against the ideal bound and over against the input's range. check_record(record) does that for every
conversion and adds one disagreement for each conversion whose code or decisions differ from those of the
first conversion of the same input and M (the fresh one: the model is deterministic, so a restart, a toggled
long or an ignored start must give the same decisions and code).

read_bench_tail(text) and read_reset_tail(text) read the benches' last stdout lines.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from tempbridge import refloop

HEADER = "# tempbridge logic record v1"
MODEL_KEYS = ("vref", "c1", "c2", "a1", "a2", "ksum", "a_ota1", "a_ota2", "vos1", "vos2", "vos_cmp", "xsw1", "xsw2")
# the cases that logic_tb runs; a record without one of them is not the bench's whole run
CASES = ("fresh", "wake_held", "restart", "toggle", "start_pulse", "start_held", "both", "abort")
# ideal two-half error bounds (architecture, section "Loop and filter"), volts, for |vin| <= RANGE_V
BOUND_V = {64: 1.27e-3, 512: 20e-6}
RANGE_V = 0.4
OVER_V = 0.401       # |vin| at and above which the ideal loop's code is over the range (0.4 V gives 1612 at M = 64)

_BENCH_TAIL = re.compile(r"^logic_tb: clocks (\d+) conversions (\d+) failures (\d+) ideal ([01])$")
_RESET_TAIL = re.compile(r"^logic_reset_tb: samples (\d+) unknown_bits (\d+) unknown_samples (\d+) wrong_values (\d+)$")
_BITS = re.compile(r"^[01x]+$")


class LogicRecordError(ValueError):
    """A record or a bench output that is missing, garbled or incomplete."""


@dataclass
class Conversion:
    index: int
    case: str
    vin: float
    m: int
    code: int
    over: int
    bits_a: list[int | None]      # None: not taken or unknown (x in the record)
    bits_b: list[int | None]
    line: int = 0


@dataclass
class Record:
    model: dict[str, float]
    conversions: list[Conversion] = field(default_factory=list)


def _int(text: str, what: str, where: str) -> int:
    if not re.fullmatch(r"[+-]?\d+", text):
        raise LogicRecordError(f"{where}: {what} {text!r} is not an integer")
    return int(text)


def _float(text: str, what: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise LogicRecordError(f"{where}: {what} {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise LogicRecordError(f"{where}: {what} {text!r} is not finite")
    return value


def parse_record(text: str, name: str = "record") -> Record:
    """Parse the text of a logic record (see the module docstring)."""
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines:
        raise LogicRecordError(f"{name}: empty record")
    if lines[0] != HEADER:
        raise LogicRecordError(f"{name}:1: not a logic record (first line {lines[0]!r})")
    if len(lines) < 2:
        raise LogicRecordError(f"{name}: truncated after the header")
    f = lines[1].split()
    where = f"{name}:2"
    if not f or f[0] != "model" or len(f) != 1 + 2 * len(MODEL_KEYS):
        raise LogicRecordError(f"{where}: not a model line with {len(MODEL_KEYS)} parameters")
    model: dict[str, float] = {}
    for key, value in zip(f[1::2], f[2::2]):
        if key not in MODEL_KEYS or key in model:
            raise LogicRecordError(f"{where}: unknown or repeated model parameter {key!r}")
        model[key] = _float(value, key, where)
    rec = Record(model=model)
    ended = False
    for n, line in enumerate(lines[2:], start=3):
        where = f"{name}:{n}"
        if ended:
            raise LogicRecordError(f"{where}: a line after the end line")
        f = line.split()
        if not f:
            raise LogicRecordError(f"{where}: blank line")
        if f[0] == "end":
            if len(f) != 2:
                raise LogicRecordError(f"{where}: garbled end line")
            count = _int(f[1], "conversion count", where)
            if count != len(rec.conversions):
                raise LogicRecordError(f"{where}: end line counts {count} conversions, the record holds "
                                       f"{len(rec.conversions)}")
            ended = True
            continue
        if f[0] != "conv" or len(f) != 9:
            raise LogicRecordError(f"{where}: not a conv line of 9 fields")
        index = _int(f[1], "index", where)
        if index != len(rec.conversions):
            raise LogicRecordError(f"{where}: conversion {index} out of order (expected {len(rec.conversions)})")
        case = f[2]
        if not re.fullmatch(r"[a-z_]+", case):
            raise LogicRecordError(f"{where}: case name {case!r}")
        vin = _float(f[3], "vin", where)
        m = _int(f[4], "M", where)
        code = _int(f[5], "code", where)
        over = _int(f[6], "over", where)
        if m < 2:
            raise LogicRecordError(f"{where}: M = {m}")
        if over not in (0, 1):
            raise LogicRecordError(f"{where}: over {over} is not 0 or 1")
        for half, bits in (("A", f[7]), ("B", f[8])):
            if not _BITS.match(bits):
                raise LogicRecordError(f"{where}: half {half}'s decisions are not a string of 0, 1 and x")
            if len(bits) != m:
                raise LogicRecordError(f"{where}: half {half} holds {len(bits)} decisions, not M = {m}")
        rec.conversions.append(Conversion(index, case, vin, m, code, over,
                                          [None if c == "x" else int(c) for c in f[7]],
                                          [None if c == "x" else int(c) for c in f[8]], n))
    if not ended:
        raise LogicRecordError(f"{name}: truncated (no end line)")
    return rec


def read_record(path) -> Record:
    """Read a logic record file; raise LogicRecordError if it is missing or garbled."""
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise LogicRecordError(f"{p}: cannot read the logic record: {e}") from e
    return parse_record(text, str(p))


def _leak(c: float, a: float) -> float:
    return (1.0 + 1.0 / a) / (1.0 + (1.0 + c) / a)


def model_is_ideal(model: dict[str, float]) -> bool:
    """True when the model's parameters make it the reference loop (swing limits are judged per input)."""
    return (model["vref"] == refloop.VREF and model["c1"] == refloop.C1 and model["c2"] == refloop.C2
            and model["a1"] == refloop.A1 and model["a2"] == refloop.A2 and model["ksum"] > 0.0
            and _leak(model["c1"], model["a_ota1"]) == 1.0 and _leak(model["c2"], model["a_ota2"]) == 1.0
            and model["vos1"] == 0.0 and model["vos2"] == 0.0 and model["vos_cmp"] == 0.0)


def _unclipped(u: float, m: int, model: dict[str, float]) -> bool:
    _, x1, x2 = refloop.loop_states(u, m)
    return max(abs(x) for x in x1) < model["xsw1"] and max(abs(x) for x in x2) < model["xsw2"]


def check_conversion(conv: Conversion, model: dict[str, float]) -> list[str]:
    """The conversion's disagreements with the reference filter and, for the ideal model, the reference loop."""
    out = []
    where = f"conversion {conv.index} ({conv.case}, vin {conv.vin:+.6f} V, M {conv.m})"
    missing = sum(b is None for b in conv.bits_a) + sum(b is None for b in conv.bits_b)
    if missing:
        return [f"{where}: {missing} decisions not taken or unknown"]
    code = refloop.filter(conv.bits_a, conv.bits_b)
    if conv.code != code:
        out.append(f"{where}: code {conv.code}, the reference filter gives {code} from its decisions")
    if conv.over != int(refloop.over_range(conv.code, conv.m)):
        out.append(f"{where}: over {conv.over} with code {conv.code}")
    u = conv.vin / model["vref"]
    if model_is_ideal(model) and _unclipped(u, conv.m, model) and _unclipped(-u, conv.m, model):
        for half, bits, uu in (("A", conv.bits_a, u), ("B", conv.bits_b, -u)):
            ref = refloop.loop(uu, conv.m)
            if bits != ref:
                k = next(i for i, (x, y) in enumerate(zip(bits, ref)) if x != y)
                out.append(f"{where}: half {half} differs from the reference loop first at clock {k}")
        if conv.m in BOUND_V and abs(conv.vin) <= RANGE_V:
            err = refloop.code_to_vin(conv.code, conv.m, model["vref"]) - conv.vin
            if abs(err) > BOUND_V[conv.m]:
                out.append(f"{where}: code {conv.code} is {err * 1e3:+.4f} mV off, over the ideal bound")
        if abs(conv.vin) <= RANGE_V and conv.over:
            out.append(f"{where}: over set inside the range")
        if abs(conv.vin) >= OVER_V and not conv.over:
            out.append(f"{where}: over not set out of the range")
    return out


def check_record(rec: Record, require_cases=CASES) -> dict[str, tuple[int, list[str]]]:
    """Per case: (conversions, disagreements). Raise LogicRecordError if a required case is absent."""
    result: dict[str, tuple[int, list[str]]] = {}
    first: dict[tuple[float, int], Conversion] = {}
    for conv in rec.conversions:
        n, errs = result.get(conv.case, (0, []))
        errs = errs + check_conversion(conv, rec.model)
        key = (conv.vin, conv.m)
        if key in first:
            f = first[key]
            if (conv.code, conv.over, conv.bits_a, conv.bits_b) != (f.code, f.over, f.bits_a, f.bits_b):
                errs.append(f"conversion {conv.index} ({conv.case}, vin {conv.vin:+.6f} V, M {conv.m}): code "
                            f"{conv.code} over {conv.over}, the first of its input and M (conversion {f.index}) "
                            f"gave {f.code} over {f.over}" + ("" if conv.code != f.code else ", other decisions"))
        else:
            first[key] = conv
        result[conv.case] = (n + 1, errs)
    missing = [c for c in require_cases if c not in result]
    if missing:
        raise LogicRecordError(f"the record lacks the case(s) {', '.join(missing)}")
    return result


def _tail(text: str, bench: str, pattern: re.Pattern, names: tuple[str, ...]) -> dict[str, int]:
    """The integers of a bench's last line that starts with 'bench:', read by pattern."""
    lines = [ln for ln in text.splitlines() if ln.startswith(f"{bench}:")]
    if not lines:
        raise LogicRecordError(f"{bench} printed no final line")
    m = pattern.match(lines[-1].strip())
    if not m:
        raise LogicRecordError(f"{bench}'s final line is garbled: {lines[-1]!r}")
    return dict(zip(names, (int(g) for g in m.groups())))


def read_bench_tail(text: str) -> dict[str, int]:
    """The last stdout line of logic_tb: clocks, conversions, failures, ideal."""
    return _tail(text, "logic_tb", _BENCH_TAIL, ("clocks", "conversions", "failures", "ideal"))


def read_reset_tail(text: str) -> dict[str, int]:
    """The last stdout line of logic_reset_tb: samples, unknown_bits, unknown_samples, wrong_values."""
    vals = _tail(text, "logic_reset_tb", _RESET_TAIL, ("samples", "unknown_bits", "unknown_samples", "wrong_values"))
    if vals["samples"] == 0:
        raise LogicRecordError("logic_reset_tb took no sample")
    return vals

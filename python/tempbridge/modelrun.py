"""Conversions of the loop model (model/loop_model.sv) with the sequencer and filter (rtl/), run in Icarus.

compile_model(folder) builds benches/model_tb.sv with the model and the RTL into folder/model_tb.vvp (compile_bench,
which the logic bench uses too, compiles any bench with the model and the RTL);
convert(folder, vins, m, plusargs) writes the inputs, runs vvp and returns one Conversion a line of its record:

    vin code over bitsA bitsB x1_peak x2_peak        (then a last line "end N")

read_record(path, m, n) parses such a record and raises ModelRunError on anything missing or garbled: a line
that does not parse, bit strings that are not M long, a count that differs from the "end" line or from the
inputs given. Each conversion's code is the RTL filter's; python_code() is the reference filter's
(refloop.filter) of the same decisions, which a bench compares with it.
"""

from __future__ import annotations

import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from . import refloop

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model" / "loop_model.sv"
MODEL_TB = ROOT / "benches" / "model_tb.sv"
RTL = [ROOT / "rtl" / "sequencer.sv", ROOT / "rtl" / "coi_filter.sv"]

class ModelRunError(RuntimeError):
    """The model could not be compiled or run, or its record is missing or garbled."""


@dataclass
class Conversion:
    vin: float
    code: int
    over: int
    bits_a: list[int]
    bits_b: list[int]
    x1_peak: float
    x2_peak: float

    def python_code(self) -> int:
        """The reference filter's code of the same decisions."""
        return refloop.filter(self.bits_a, self.bits_b)


def compile_bench(bench: Path, out: Path, rtl: Sequence[Path] = tuple(RTL)) -> Path:
    """Compile a SystemVerilog bench with the loop model and the RTL files rtl into out (iverilog -g2012; its
    messages in out's .compile.log); a missing tool or source, or a failed compile, raises ModelRunError."""
    if shutil.which("iverilog") is None:
        raise ModelRunError("iverilog is not on PATH")
    sources = [Path(bench), MODEL, *map(Path, rtl)]
    missing = [str(p) for p in sources if not p.is_file()]
    if missing:
        raise ModelRunError(f"missing sources: {', '.join(missing)}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    r = subprocess.run(["iverilog", "-g2012", "-o", str(out)] + [str(p) for p in sources],
                       capture_output=True, text=True)
    out.with_suffix(".compile.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not out.is_file():
        raise ModelRunError(f"iverilog failed ({r.returncode}) on {Path(bench).name}: {r.stderr.strip()[-600:]}")
    return out


def compile_model(folder) -> Path:
    """benches/model_tb.sv with the model, the sequencer and the filter, into folder/model_tb.vvp."""
    return compile_bench(MODEL_TB, Path(folder) / "model_tb.vvp")


def _bits(text: str, m: int, where: str) -> list[int]:
    if len(text) != m or set(text) - {"0", "1"}:
        raise ModelRunError(f"{where}: decisions '{text[:20]}...' are not {m} characters of 0 and 1")
    return [int(c) for c in text]


def read_record(path, m: int, n: int | None = None) -> list[Conversion]:
    """The conversions of a model_tb record (see the module docstring)."""
    path = Path(path)
    if not path.is_file():
        raise ModelRunError(f"no record at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[-1][0] != "end" or len(lines[-1]) != 2:
        raise ModelRunError(f"{path}: no closing 'end N' line (the run did not finish)")
    try:
        count = int(lines[-1][1])
    except ValueError:
        raise ModelRunError(f"{path}: closing line {' '.join(lines[-1])!r} is garbled") from None
    out = []
    for k, words in enumerate(lines[:-1], 1):
        where = f"{path} line {k}"
        if len(words) != 7:
            raise ModelRunError(f"{where}: {len(words)} fields, not 7")
        try:
            vin, code, over = float(words[0]), int(words[1]), int(words[2])
            x1, x2 = float(words[5]), float(words[6])
        except ValueError:
            raise ModelRunError(f"{where}: a number does not parse") from None
        if over not in (0, 1):
            raise ModelRunError(f"{where}: over = {over}")
        out.append(Conversion(vin, code, over, _bits(words[3], m, where), _bits(words[4], m, where), x1, x2))
    if len(out) != count:
        raise ModelRunError(f"{path}: {len(out)} conversions but the end line says {count}")
    if n is not None and count != n:
        raise ModelRunError(f"{path}: {count} conversions for {n} inputs")
    return out


def agree_mv(model_code: int, code: int, m: int, vref: float = 1.0) -> float:
    """How far the model's result is from the transistors', |model_code - code| * Vref/(M(M-1)), in mV."""
    for name, value in (("model code", model_code), ("code", code)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ModelRunError(f"{name} {value!r} is not an integer code")
    return abs(refloop.code_to_vin(model_code - code, m, vref)) * 1e3


def convert(folder, vins: Sequence[float], m: int, plusargs: Sequence[str] = ()) -> list[Conversion]:
    """Run one conversion of M clocks a half at each input (volts); the model's parameters as plusargs."""
    if m not in (64, 512):
        raise ModelRunError(f"M = {m}: the sequencer has 64 and 512")
    folder = Path(folder)
    vvp = compile_model(folder)
    inputs = folder / "model_inputs.txt"
    record = folder / "model_record.txt"
    inputs.write_text("".join(f"{v:.9f}\n" for v in vins))
    if record.exists():
        record.unlink()
    args = ["vvp", "-n", str(vvp), f"+inputs={inputs}", f"+out={record}", f"+long={int(m == 512)}", *plusargs]
    r = subprocess.run(args, capture_output=True, text=True, cwd=folder)
    (folder / "model_tb.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "FATAL" in (r.stdout + r.stderr).upper():
        raise ModelRunError(f"vvp failed ({r.returncode}): {(r.stdout + r.stderr).strip()[-400:]}")
    return read_record(record, m, len(vins))

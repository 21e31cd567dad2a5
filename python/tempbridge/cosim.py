"""The sequencer in ngspice's d_cosim (Icarus), for command benches that write their own decks.

compile_sequencer(folder) compiles rtl/sequencer.sv with `iverilog -g2012` into folder/sequencer.vvp.
ngspice lowers the case of a path in d_cosim's sim_args and can hang where Icarus then finds no
file, so the deck names the file by its lower-case base name alone: run ngspice with folder as its
working directory. sequencer_text(...) returns the deck lines: an adc_bridge into the digital domain
(one threshold, mid-rail: a bridge with in_low < in_high passes 0 -> X -> 1, which Verilog counts
as two rising edges), the d_cosim instance and its .model, a dac_bridge out, and optionally kit
buffers (sg13g2_buf_2 on vddd) that drive the output nets. The same lines run in benches/seq_cosim.sp.
sequencer(folder) compiles and returns an object whose instance(...) gives those lines without the
buffers, at the threshold vddd/2 of the corner's logic supply, for a bench that buffers them itself.

Ports of the module, in d_cosim's order: inputs clk rst_n start long b, outputs rst pol busy done cmrst
(cmrst, the OTAs' CMFB recharge, is high while rst_n is low and through the wake).
"""

from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "sequencer.sv"
VVP_NAME = "sequencer.vvp"  # lower case: see the module docstring
# d_cosim connects by position: the module's ports in its declared order
INPUTS = ("clk", "rst_n", "start", "long", "b")
OUTPUTS = ("rst", "pol", "busy", "done", "cmrst")


class CosimError(RuntimeError):
    """The sequencer could not be compiled or placed."""


def ports(source: Path = RTL, module: str = "sequencer") -> tuple[tuple[str, ...], tuple[str, ...]]:
    """A module's (inputs, outputs), in declared order, from its ANSI port list (scalar ports only)."""
    text = re.sub(r"//[^\n]*", "", Path(source).read_text())
    header = re.search(rf"\bmodule\s+{module}\s*\((.*?)\);", text, re.S)
    if header is None:
        raise CosimError(f"{source}: no 'module {module} (...);' port list")
    ins, outs = [], []
    for decl in header.group(1).split(","):
        words = decl.split()
        if not words or words[0] not in ("input", "output"):
            raise CosimError(f"{source}: port declaration '{decl.strip()}' is not 'input ...' or 'output ...'")
        if "[" in decl:
            raise CosimError(f"{source}: port '{decl.strip()}' is a vector; d_cosim here takes one net a port")
        (ins if words[0] == "input" else outs).append(words[-1])
    return tuple(ins), tuple(outs)


def _compile(folder, top: Path, module: str, sources, vvp_name: str) -> Path:
    """iverilog -g2012 of sources (top among them) into folder/vvp_name, after checking that module's ports (in top)
    are INPUTS and OUTPUTS in that order, the positions the deck lines give them."""
    folder = Path(folder)
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not on PATH")
    missing = [str(p) for p in sources if not Path(p).is_file()]
    if missing:
        raise CosimError(f"missing sources: {', '.join(missing)}")
    found = ports(top, module)
    if found != (INPUTS, OUTPUTS):
        raise CosimError(f"{top}: ports {found} are not {(INPUTS, OUTPUTS)} in that order")
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / vvp_name
    r = subprocess.run(["iverilog", "-g2012", "-s", module, "-o", str(out), *map(str, sources)],
                       capture_output=True, text=True)
    if r.returncode != 0 or not out.is_file():
        raise CosimError(f"iverilog failed ({r.returncode}): {r.stderr.strip()}")
    return out


def compile_sequencer(folder, source: Path = RTL) -> Path:
    """Compile the sequencer into folder/sequencer.vvp and return that path."""
    return _compile(folder, source, "sequencer", (source,), VVP_NAME)


def sequencer_text(clk="clk", rst_n="rstn", start="start", long="long", b="b",
                   rst="rst", pol="pol", busy="busy", done="done", cmrst="cmrst",
                   vddd="vddd", vss="0", vth=0.6, vhigh=1.2, buffers=True, prefix="seq",
                   vvp=VVP_NAME) -> str:
    """Deck lines that run the compiled sequencer between analog nets (1.2 V logic).

    Inputs clk..b are analog nets read at vth; outputs rst..cmrst are driven by kit buffers on vddd
    when buffers is True (else straight from the dac_bridge at 0..vhigh with 1 ns edges).
    """
    ins = [clk, rst_n, start, long, b]
    outs = [rst, pol, busy, done, cmrst]
    d_in = [f"{prefix}_d{i}" for i in range(len(ins))]
    d_out = [f"{prefix}_q{i}" for i in range(len(outs))]
    a_out = [f"{prefix}_a{i}" for i in range(len(outs))] if buffers else outs
    lines = [
        f"* sequencer in d_cosim (Icarus): inputs {' '.join(ins)}; outputs {' '.join(outs)}",
        f"a{prefix}_in [{' '.join(ins)}] [{' '.join(d_in)}] {prefix}_adc",
        f".model {prefix}_adc adc_bridge(in_low={vth} in_high={vth})",
        f"a{prefix} [{' '.join(d_in)}] [{' '.join(d_out)}] null {prefix}_mod",
        f'.model {prefix}_mod d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        f"a{prefix}_out [{' '.join(d_out)}] [{' '.join(a_out)}] {prefix}_dac",
        f".model {prefix}_dac dac_bridge(out_low=0 out_high={vhigh} out_undef={vhigh / 2}"
        " t_rise=1n t_fall=1n)",
    ]
    if buffers:
        for net, a in zip(outs, a_out):
            lines.append(f"x{prefix}_b{net} {net} {a} {vddd} {vss} sg13g2_buf_2")
    return "\n".join(lines) + "\n"


class Sequencer:
    """A sequencer compiled into a run folder; instance() gives its deck lines (no output buffers).

    With logic=True the folder holds conv_logic.vvp instead (compile_logic): the same ports, with the CoI filter
    beside the sequencer writing each conversion's code to filter_code.txt (read_filter_code)."""

    def __init__(self, folder, logic=False):
        self.folder = Path(folder)
        self.vvp = compile_logic(self.folder) if logic else compile_sequencer(self.folder)

    def instance(self, clk="clk", rst_n="rstn", start="start", long="long", b="b",
                 rst="rst", pol="pol", busy="busy", done="done", cmrst="cmrst", vddd=1.2,
                 prefix="seq") -> str:
        """Bridges and d_cosim between analog nets; vddd (volts) sets the threshold, vddd/2, and the
        dac_bridge's high level. The caller buffers the outputs (kit buffers on vddd)."""
        vddd = float(vddd)
        if not 0.9 < vddd < 1.5:
            raise CosimError(f"vddd = {vddd} V is not a 1.2 V logic supply")
        return sequencer_text(clk, rst_n, start, long, b, rst, pol, busy, done, cmrst,
                              vth=round(vddd / 2, 4), vhigh=vddd, buffers=False, prefix=prefix, vvp=self.vvp.name)


def sequencer(folder, logic=False) -> Sequencer:
    """Compile the sequencer (or, with logic=True, the sequencer and the filter) into folder and return it."""
    return Sequencer(folder, logic)


# The sequencer and the CoI filter for the conv bench (review R24): benches/conv_logic.sv around
# rtl/tempbridge_logic.sv, with the sequencer's ports in the same order.
LOGIC_TOP = ROOT / "benches" / "conv_logic.sv"
LOGIC_RTL = (ROOT / "rtl" / "tempbridge_logic.sv", ROOT / "rtl" / "sequencer.sv", ROOT / "rtl" / "coi_filter.sv")
LOGIC_VVP = "conv_logic.vvp"  # lower case: see the module docstring
FILTER_CODE = "filter_code.txt"


def compile_logic(folder, top: Path = LOGIC_TOP, rtl=LOGIC_RTL) -> Path:
    """Compile conv_logic (the sequencer and the filter) into folder/conv_logic.vvp and return that path."""
    return _compile(folder, top, "conv_logic", (top, *rtl), LOGIC_VVP)


def read_filter_code(path) -> list[tuple[int, int]]:
    """The (code, over) lines that conv_logic wrote, one a finished conversion; a missing file, or a line that
    is not two integers (over 0 or 1), raises CosimError."""
    path = Path(path)
    if not path.is_file():
        raise CosimError(f"{path} is missing: the RTL filter wrote no code")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 or not all(re.fullmatch(r"-?\d+", w) for w in words) or words[1] not in ("0", "1"):
            raise CosimError(f"{path}, line {number}: {line!r} is not 'code over'")
        found.append((int(words[0]), int(words[1])))
    return found

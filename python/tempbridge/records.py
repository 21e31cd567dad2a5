"""Decision record of a two-half conversion, as the conv bench writes it.

Format, tempbridge decisions v1 (plain text, one item a line):

    # tempbridge decisions v1
    A 0 0 1
    A 1 0 0
    ...
    A M-1 0 b
    B 0 1 b
    ...
    B M-1 1 b

- line 1 is exactly `# tempbridge decisions v1`;
- every other line is `half k pol b`, fields separated by blanks: half is `A` or `B`, k is the clock
  index 0..M-1 (clock 0 is the first clock after the reset falls), pol is the polarity the sequencer
  drove in that clock (0 in half A, 1 in half B), and b is the comparator decision d (0 or 1) at that
  clock's strobe, uncomplemented (the filter applies b XOR pol);
- all of half A comes first, then all of half B, each with k = 0, 1, ..., M-1 in order, and both
  halves have the same M >= 2. Blank lines and other comment lines are not allowed.

read_record(path) returns (bits_A, bits_B); anything else in the file raises RecordError naming the
file and the line.
"""

from __future__ import annotations

from pathlib import Path

HEADER = "# tempbridge decisions v1"
_POL = {"A": 0, "B": 1}


class RecordError(ValueError):
    """A decision record that is missing, garbled, truncated or out of order."""


def write_record(path, bits_a, bits_b) -> None:
    """Write both halves in the v1 format (used by benches and tests)."""
    if len(bits_a) != len(bits_b) or len(bits_a) < 2:
        raise RecordError(f"halves of {len(bits_a)} and {len(bits_b)} bits cannot be a record")
    lines = [HEADER]
    for half, bits in (("A", bits_a), ("B", bits_b)):
        for k, b in enumerate(bits):
            if b not in (0, 1) or isinstance(b, bool):
                raise RecordError(f"half {half} bit {k} is {b!r}, not 0 or 1")
            lines.append(f"{half} {k} {_POL[half]} {int(b)}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path) -> tuple[list[int], list[int]]:
    """Read a v1 decision record; return (bits_A, bits_B)."""
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise RecordError(f"{p}: cannot read the decision record: {e}") from e
    lines = text.splitlines()
    if not lines:
        raise RecordError(f"{p}: empty decision record")
    if lines[0].strip() != HEADER:
        raise RecordError(f"{p}:1: expected '{HEADER}', found {lines[0]!r}")
    bits = {"A": [], "B": []}
    half_now = "A"
    for n, raw in enumerate(lines[1:], start=2):
        f = raw.split()
        if len(f) != 4:
            raise RecordError(f"{p}:{n}: expected 'half k pol b', found {raw!r}")
        half, ks, pols, bs = f
        if half not in _POL:
            raise RecordError(f"{p}:{n}: half must be A or B, found {half!r}")
        try:
            k, pol, b = int(ks), int(pols), int(bs)
        except ValueError:
            raise RecordError(f"{p}:{n}: k, pol and b must be integers, found {raw!r}") from None
        if half != half_now:
            if half_now == "A" and half == "B":
                half_now = "B"
            else:
                raise RecordError(f"{p}:{n}: half {half} after half {half_now}")
        if k != len(bits[half]):
            raise RecordError(f"{p}:{n}: half {half} clock {k} where clock {len(bits[half])} was due")
        if pol != _POL[half]:
            raise RecordError(f"{p}:{n}: half {half} must have pol {_POL[half]}, found {pol}")
        if b not in (0, 1):
            raise RecordError(f"{p}:{n}: b must be 0 or 1, found {b}")
        bits[half].append(b)
    a, bb = bits["A"], bits["B"]
    if len(a) < 2:
        raise RecordError(f"{p}: half A has {len(a)} clocks; at least 2 are needed")
    if len(bb) != len(a):
        raise RecordError(f"{p}:{len(lines)}: truncated: half B has {len(bb)} of {len(a)} clocks")
    return a, bb

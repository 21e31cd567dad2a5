"""gm/ID sizing helper on the tables of tempbridge.gmid.

    python -m tempbridge.sizing [--tables build/gmid]

`size(table, gm_id, l_um, id_a=..., gm_s=...)` interpolates, at one of the table's lengths, the
strong-to-moderate inversion branch of the table (VGS above the gm/ID peak, where gm/ID falls
monotonically) linearly in gm/ID, and returns ID/W, W, gm, gds, ft and VGS for that bias. Give
either ID or gm; the other follows from gm = (gm/ID) * ID. The main program prints the sizing table
whose numbers the comments of cells/ota.spice and cells/bias.spice quote.
"""

from __future__ import annotations

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ("L_um", "VGS_V", "ID_per_W_A_per_um", "gm_over_ID_per_V", "gm_over_gds", "ft_Hz")


class TableError(ValueError):
    """A gm/ID table that is missing, garbled, or does not cover the asked bias."""


@dataclass(frozen=True)
class Sized:
    gm_id: float      # 1/V
    l_um: float
    id_a: float       # A
    id_per_w: float   # A/um
    w_um: float
    gm_s: float
    gds_s: float
    ft_hz: float
    vgs_v: float      # |VGS|


def load_table(path: str | Path) -> dict[float, list[tuple[float, ...]]]:
    """Read a gm/ID CSV into {L: [(VGS, ID/W, gm/ID, gm/gds, ft), ...]} sorted by VGS."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"gm/ID table {path} does not exist (run `make gmid`)")
    with path.open(newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
            raise TableError(f"{path}: header {reader.fieldnames} is not {COLUMNS}")
        table: dict[float, list[tuple[float, ...]]] = {}
        for n, row in enumerate(reader, start=2):
            try:
                vals = tuple(float(row[c]) for c in COLUMNS)
            except (TypeError, ValueError) as exc:
                raise TableError(f"{path}:{n}: unreadable row {row}") from exc
            if not all(math.isfinite(v) for v in vals) or min(vals[2:]) <= 0:
                raise TableError(f"{path}:{n}: non-finite or non-positive value in {row}")
            table.setdefault(vals[0], []).append(vals[1:])
    if not table:
        raise TableError(f"{path}: no rows")
    for l_um, rows in table.items():
        rows.sort()
        if len(rows) < 3:
            raise TableError(f"{path}: L = {l_um} has only {len(rows)} rows")
    return table


def size(table: dict, gm_id: float, l_um: float, id_a: float | None = None,
         gm_s: float | None = None) -> Sized:
    """Size one device at gm/ID and L for a drain current id_a or a transconductance gm_s."""
    if (id_a is None) == (gm_s is None):
        raise ValueError("give exactly one of id_a and gm_s")
    if id_a is None:
        id_a = gm_s / gm_id
    if id_a <= 0 or gm_id <= 0:
        raise ValueError("ID and gm/ID must be positive")
    key = next((k for k in table if abs(k - l_um) < 1e-9), None)
    if key is None:
        raise TableError(f"L = {l_um} um is not in the table (lengths {sorted(table)})")
    rows = table[key]
    peak = max(range(len(rows)), key=lambda i: rows[i][2])
    branch = rows[peak:]                      # gm/ID falls with VGS from here on
    for lo, hi in zip(branch, branch[1:]):
        g_lo, g_hi = lo[2], hi[2]             # g_lo >= gm_id >= g_hi
        if g_hi <= gm_id <= g_lo and g_lo > g_hi:
            t = (g_lo - gm_id) / (g_lo - g_hi)
            vgs, idw, _, gmgds, ft = (a + t * (b - a) for a, b in zip(lo, hi))
            break
    else:
        raise TableError(f"gm/ID = {gm_id} is outside the table at L = {l_um} um "
                         f"({branch[-1][2]:.3g} .. {branch[0][2]:.3g})")
    gm = gm_id * id_a
    return Sized(gm_id=gm_id, l_um=key, id_a=id_a, id_per_w=idw, w_um=id_a / idw, gm_s=gm,
                 gds_s=gm / gmgds, ft_hz=ft, vgs_v=vgs)


# The OTA and bias devices at the typical corner: (name, device, gm/ID, L um, ID A, note).
# OTA1 currents; OTA2 runs every branch at half of them from the same sizes (vbp2, vbn2).
OTA_PLAN = [
    ("M1/M2 input pair", "pmos", 12.5, 1.0, 14e-6, "gm for beta*GBW; WL >= 64 um2"),
    ("M3 tail", "pmos", 8.0, 2.0, 28e-6, "Vdsat ~0.25 V keeps input CM headroom"),
    ("M4*/M5* sink halves", "nmos", 8.0, 2.0, 13e-6, "half on vbn, half on cmctl"),
    ("M6/M7 n cascodes", "nmos", 16.0, 0.45, 12e-6, "high gm/C: folding pole"),
    ("M8/M9 p cascodes", "pmos", 10.0, 1.0, 12e-6, "output resistance"),
    ("M10/M11 p sources", "pmos", 8.0, 2.0, 12e-6, "low gm for low noise"),
    ("bias: vbp1 diode", "pmos", 8.0, 2.0, 2e-6, "OTA1 source density"),
    ("bias: input diode (vbn1)", "nmos", 8.0, 2.0, 10e-6, "OTA1 sink density"),
]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="print the OTA sizing table")
    ap.add_argument("--tables", default="build/gmid")
    args = ap.parse_args(argv)
    tabs = {d: load_table(Path(args.tables) / f"sg13_hv_{d}.csv") for d in ("nmos", "pmos")}
    print(f"{'device':28s} {'gm/ID':>6s} {'L':>5s} {'ID uA':>6s} {'ID/W uA/um':>10s} "
          f"{'W um':>7s} {'gm uS':>7s} {'gm/gds':>7s} {'ft MHz':>7s} {'|VGS|':>6s}  note")
    for name, dev, gmid, l_um, ida, note in OTA_PLAN:
        s = size(tabs[dev], gmid, l_um, id_a=ida)
        print(f"{name:28s} {gmid:6.1f} {l_um:5.2f} {ida*1e6:6.1f} {s.id_per_w*1e6:10.4f} "
              f"{s.w_um:7.2f} {s.gm_s*1e6:7.1f} {s.gm_s/s.gds_s:7.0f} {s.ft_hz/1e6:7.1f} "
              f"{s.vgs_v:6.3f}  {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""gm/ID tables of the kit's sg13_hv_nmos and sg13_hv_pmos from ngspice DC sweeps.

    python -m tempbridge.gmid --out build/gmid

For each device and length, one DC sweep of |VGS| at |VDS| = vdda/2 = 1.65 V, source and bulk
tied, W = 10 um, typical models, 27 C. The PSP operating-point outputs give ID, gm, gds and the
model's unity-gain frequency fug (gm over the total gate capacitance, overlaps included), which
is the ft column. One CSV a device and length in the output folder:

    L_um, VGS_V, ID_per_W_A_per_um, gm_over_ID_per_V, gm_over_gds, ft_Hz

VGS is |VGS| (positive for both polarities). Tables are generated, never committed.
"""

from __future__ import annotations

import argparse
import csv
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

LENGTHS_UM = {"nmos": [0.45, 1.0, 2.0, 4.0], "pmos": [0.4, 1.0, 2.0, 4.0]}
W_UM = 10.0
VDD = 3.3
VDS = VDD / 2
VGS_STEP = 0.005
FIELDS = ["L_um", "VGS_V", "ID_per_W_A_per_um", "gm_over_ID_per_V", "gm_over_gds", "ft_Hz"]


def pdk_ngspice_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (path / "models" / "cornerMOShv.lib").is_file():
        raise RuntimeError(f"no cornerMOShv.lib under {path}")
    return path


def deck(dev: str, l_um: float, data: Path) -> str:
    inst = "n.xm1.nsg13_hv_" + dev
    vars_ = " ".join(f"@{inst}[{v}]" for v in ("ids", "gm", "gds", "fug"))
    if dev == "nmos":
        # drain at VDS, source and bulk at 0, gate swept upwards
        body = (f"vd d 0 {VDS}\nvg g 0 0\n"
                f"xm1 d g 0 0 sg13_hv_nmos w={W_UM}u l={l_um}u\n")
        sweep = f"dc vg 0.1 {VDD} {VGS_STEP}"
    else:
        # source and bulk at VDD, drain at VDD - VDS, gate swept downwards (VSG = VDD - vg)
        body = (f"vs s 0 {VDD}\nvd d 0 {VDD - VDS}\nvg g 0 {VDD}\n"
                f"xm1 d g s s sg13_hv_pmos w={W_UM}u l={l_um}u\n")
        sweep = f"dc vg {VDD - 0.1} 0 -{VGS_STEP}"
    return (f"* gm/ID sweep {dev} L={l_um}u\n"
            f".lib {pdk_ngspice_dir()}/models/cornerMOShv.lib mos_tt\n"
            f".temp 27\n{body}"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"save v(g) {vars_}\n{sweep}\n"
            f"wrdata {data} v(g) {vars_}\n.endc\n.end\n")


def run_sweep(dev: str, l_um: float, work: Path) -> list[dict]:
    data = work / f"{dev}_{l_um}.dat"
    sp = work / f"{dev}_{l_um}.sp"
    sp.write_text(deck(dev, l_um, data))
    env = dict(os.environ, PDK="ihp-sg13g2")
    res = subprocess.run(["ngspice", "-b", sp.name], cwd=work, env=env,
                         capture_output=True, text=True, timeout=300)
    if res.returncode != 0 or not data.is_file():
        raise RuntimeError(f"ngspice failed for {dev} L={l_um}: {res.stderr[-2000:]}")
    rows = []
    lines = data.read_text().split("\n")
    for line in lines[1:]:
        parts = line.split()
        if len(parts) < 6:
            continue
        _, vg, ids, gm, gds, fug = (float(x) for x in parts[:6])
        vgs = vg if dev == "nmos" else VDD - vg
        ids = abs(ids)
        if ids <= 0 or gm <= 0 or gds <= 0:
            continue
        rows.append({"L_um": l_um, "VGS_V": round(vgs, 4), "ID_per_W_A_per_um": ids / W_UM,
                     "gm_over_ID_per_V": gm / ids, "gm_over_gds": gm / gds, "ft_Hz": fug})
    if len(rows) < 10:
        raise RuntimeError(f"sweep {dev} L={l_um} gave {len(rows)} usable points")
    return rows


def write_table(path: Path, rows: list[dict]) -> None:
    with path.open("w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=FIELDS)
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{r[k]:.6g}" if isinstance(r[k], float) else r[k]) for k in FIELDS})


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True, help="output folder for the CSV tables")
    args = ap.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    ngdir = pdk_ngspice_dir()
    with tempfile.TemporaryDirectory(dir="/tmp") as tmp:
        work = Path(tmp)
        shutil.copy(ngdir / ".spiceinit", work / ".spiceinit")
        for dev, lengths in LENGTHS_UM.items():
            rows = []
            for l_um in lengths:
                rows += run_sweep(dev, l_um, work)
            write_table(out / f"sg13_hv_{dev}.csv", rows)
            print(f"{out / f'sg13_hv_{dev}.csv'}: {len(rows)} points, L = {lengths} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""strobe_stress: clkgen and the comparator with their chip loads, strobed many times, with the runaway
diagnosis of tools/osdiwrap.c; a design aid outside CI (docs/design-notes.md, section Whole chip).

The whole chip's stops at the fast corner came at the comparator's strobe, where a Newton iterate of the kit's
PSP left the rails. This deck makes many strobes cheaply: clkgen (its lines loaded as clkgen_t loads them) drives
the comparator, whose input is a new small differential (50 uV to 5 mV, either sign) each clock through the
summer's 5 kOhm and 0.45 pF; the clock's edges move by up to +-0.5 ns at random (seeded), so that successive
strobes meet the solver's time steps at different places, as in the chip. The settings are conv's (gear, reltol
1e-3, chgtol 1e-17, a 1 ns step limit unless --tmax). The models and cells come from a signoff run folder of
conv or first10 (its header.spice and cells.spice), so the corner is that run's.

    python3 tools/strobe_stress.py --folder build/signoff/tempbridge.sim.first10/spec/first10/fast_vin_0.32 \
        --out build/strobe_stress [--clocks 200] [--seed 5] [--tmax 1n]

Prints each cluster of runaway iterates (its clock, its time after that clock's edge, the largest |V|, the first
instance) and a last line "strobe_stress: strobes N clusters K largest_v V time_points P stop 0|1".
"""

import argparse
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from tempbridge import runaway  # noqa: E402

T, CLK0 = 500e-9, 1.5e-6
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

LOADS = """* clkgen's lines loaded as in the chip (clkgen_t's loads)
cl1 p1 0 80f
cl1b p1b 0 150f
cl1e p1e 0 40f
cl1eb p1eb 0 40f
cl2 p2 0 80f
cl2b p2b 0 150f
cl2e p2e 0 40f
cl2eb p2eb 0 40f
clp polh 0 0.2p
clpb polbh 0 0.2p
clr rsth 0 0.2p
clrb rstbh 0 0.2p
clcr cmrsth 0 70f
clcrb cmrstbh 0 60f
"""


def pwl(points):
    return "\n".join(f"+ {t:.12g} {v}" for t, v in points)


def deck(folder, clocks, seed, tmax):
    rng = random.Random(seed)
    clk = [(0.0, "0")]
    vin = [(0.0, "0")]
    for k in range(clocks):
        t0 = CLK0 + k * T + rng.uniform(-0.5e-9, 0.5e-9)
        t1 = t0 + T / 2 + rng.uniform(-0.5e-9, 0.5e-9)
        clk += [(t0, "0"), (t0 + 1e-9, "{vddd}"), (t1, "{vddd}"), (t1 + 1e-9, "0")]
        v = 10 ** rng.uniform(-4.3, -2.3) * rng.choice((-1, 1))
        vin += [(t0 + 20e-9, vin[-1][1]), (t0 + 22e-9, f"{v:.6g}")]
    stop = CLK0 + clocks * T + 0.5e-6
    return f"""* strobe_stress: clkgen and the comparator, {clocks} strobes, seed {seed}
.include "{folder / 'header.spice'}"
.include "{folder / 'cells.spice'}"
.include "{STDCELLS}"
.options reltol=1e-3 chgtol=1e-17 klu num_threads=1
vdda vdda 0 pwl(0 0 1e-06 {{vdd}})
vddd vddd 0 pwl(0 0 1e-06 {{vddd}})
vclk cks 0 pwl(
{pwl(clk)}
+ )
rclk cks ck 50
xbclk clk ck vddd 0 sg13g2_buf_2
vpol pol 0 0
vrst rst 0 0
vcmr cmrst 0 0
xclk clk pol rst cmrst p1 p1b p1e p1eb pc pcb p2 p2b p2e p2eb polh polbh rsth rstbh cmrsth cmrstbh vddd vdda 0 clkgen
{LOADS}* the summer's output: 0.45 pF a side through 5 kOhm about vdda/2, a new small input each clock
vdiff dif 0 pwl(
{pwl(vin)}
+ )
ecm cm 0 vdda 0 0.5
ep vp cm dif 0 0.5
en vn cm dif 0 -0.5
rsp vp sp 5k
rsn vn sn 5k
csp sp 0 0.45p
csn sn 0 0.45p
xcmp sp sn pc pcb d db dl vdda vddd 0 comparator
cd d 0 20f
cdb db 0 20f
.tran 1n {stop:.6g} 0 {tmax}
.control
run
rusage tranpoints
.endc
.end
"""


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--folder", type=Path, required=True, help="signoff run folder with header.spice, cells.spice")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--clocks", type=int, default=200)
    ap.add_argument("--seed", type=int, default=5)
    ap.add_argument("--tmax", default="1n")
    ap.add_argument("--vlim", type=float, default=10.0)
    a = ap.parse_args(argv)
    for name in ("header.spice", "cells.spice"):
        if not (a.folder / name).is_file():
            raise SystemExit(f"strobe_stress: {a.folder / name} is missing")
    if a.clocks < 1:
        raise SystemExit("strobe_stress: --clocks must be at least 1")
    if shutil.which("cc") is None or shutil.which("ngspice") is None:
        raise SystemExit("strobe_stress: cc and ngspice are needed")
    a.out.mkdir(parents=True, exist_ok=True)
    lib = a.out / "osdiwrap.so"
    subprocess.run(["cc", "-O2", "-shared", "-fPIC", "-o", str(lib), str(ROOT / "tools/osdiwrap.c"), "-ldl"],
                   check=True)
    (a.out / "stress.sp").write_text(deck(a.folder.resolve(), a.clocks, a.seed, a.tmax))
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", a.out / ".spiceinit")
    log = a.out / "osdiwrap.log"
    log.unlink(missing_ok=True)
    env = dict(os.environ, PDK_ROOT=str(kit.parent), PDK="ihp-sg13g2", LD_PRELOAD=str(lib.resolve()),
               OSDIWRAP_LOG=str(log.resolve()), OSDIWRAP_VLIM=str(a.vlim), OSDIWRAP_MAX="100000")
    r = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=a.out, env=env, capture_output=True, text=True)
    (a.out / "ngspice.log").write_text(r.stdout + r.stderr)
    stopped = "Timestep too small" in r.stdout + r.stderr
    if r.returncode != 0 and not stopped:
        raise SystemExit(f"strobe_stress: ngspice failed (exit {r.returncode}); see {a.out / 'ngspice.log'}")
    m = re.search(r"Transient timepoints\s*=\s*(\d+)", r.stdout)
    if not m:
        raise SystemExit(f"strobe_stress: no time-point count in {a.out / 'ngspice.log'}")
    events, _ = runaway.read(log)
    cl = runaway.clusters(events)
    for c in cl:
        k = int((c["start"] - CLK0 - 0.2 * T) // T + 0.5)
        print(f"clock {k} +{(c['start'] - CLK0 - k * T) * 1e9:.2f} ns: {c['count']} evaluations, "
              f"largest |V| {c['vmax']:.3g}, first {c['first']}")
    vmax = max((c["vmax"] for c in cl), default=0.0)
    print(f"strobe_stress: strobes {a.clocks} clusters {len(cl)} largest_v {vmax:.3g} time_points {m.group(1)} "
          f"stop {int(stopped)}")


if __name__ == "__main__":
    main()

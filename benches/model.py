"""model: the loop model's linearity at 1024 clocks a conversion, with its parameters from this corner's block runs.

A signoff command bench (review R9: the model takes its parameters from block simulations at its own corner; benches
share no results and write no cache). Two steps, both in the run folder:
 1. the block runs (python/tempbridge/blockruns.py): short decks of the blocks through $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST (the drawn ota and int1_sc extracted) give c1, c2, a1, a2, ksum, each OTA's DC gain and offset
    and the comparator's offset;
 2. the model (model/loop_model.sv) with the sequencer and the CoI filter (rtl/) in Icarus (benches/model_tb.sv),
    one 1024-clock conversion (M = 512 a half, long = 1) at each of 401 inputs from -400 to +400 mV in 2 mV steps.
The code of each conversion is the RTL filter's; the run stops if the reference filter (refloop.filter) reads the
same decisions differently. Prints, from the model:
  inl_lsb         largest |INL| against the least-squares fit line, in LSB of 13 bits over +-400 mV (97.66 uV)
                  (python/tempbridge/inl.py), with the input where it occurs (inl_worst_mv) and its sign
  gain_err_pct    the fit line's gain error, and offset_uv its offset (both left out of the INL)
  over_count      conversions flagged over-range (|code| > 0.4 M(M-1)); x1_peak_v, x2_peak_v the largest |x1|, |x2|
and every parameter it ran with (blockruns.report: c1, c2, a1, a2, ksum, a_ota1, a_ota2, xsw1, xsw2 and the offsets
in uV, vos1_uv, vos2_uv, vos_cmp_uv, with each OTA's own DC offset and the summer's as checks). It writes inl.txt (vin, code, residual in LSB) for the datasheet's INL plot.
"""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from tempbridge import blockruns, inl, modelrun, spicerun  # noqa: E402

M = 512
VREF = 1.0
INPUTS = np.linspace(-0.4, 0.4, 401)


def main():
    env = spicerun.environment()
    folder = env["dir"]
    t0 = time.monotonic()
    checks = {}
    params = blockruns.measure(env, folder / "blocks", checks)
    t1 = time.monotonic()
    print(blockruns.report(params, checks))
    convs = modelrun.convert(folder / "model", INPUTS, M, blockruns.plusargs(params))
    t2 = time.monotonic()
    wrong = [c.vin for c in convs if c.code != c.python_code()]
    if wrong:
        raise SystemExit(f"model: the RTL filter and the reference filter disagree at {len(wrong)} inputs "
                         f"(first at {wrong[0]:+.4f} V)")
    vout = np.array([c.code for c in convs]) * VREF / (M * (M - 1))
    r = inl.fit_line_inl(INPUTS, vout)
    with open(folder / "inl.txt", "w") as f:
        f.write(f"# model INL at corner {env['corner']}, M = {M}: vin_V code residual_LSB (LSB {r.lsb * 1e6:.3f} uV)\n")
        for c, res in zip(convs, r.residual_lsb):
            f.write(f"{c.vin:.6f} {c.code} {res:.4f}\n")
    print(f"block runs {t1 - t0:.1f} s, model {t2 - t1:.1f} s")
    print(f"inl_lsb = {r.inl_lsb:.4f}")
    print(f"inl_worst_mv = {r.worst_vin * 1e3:.1f}")
    print(f"inl_worst_signed_lsb = {r.worst_signed_lsb:.4f}")
    print(f"gain_err_pct = {(r.gain - 1) * 100:.5f}")
    print(f"offset_uv = {r.offset * 1e6:.3f}")
    print(f"over_count = {sum(c.over for c in convs)}")
    print(f"x1_peak_v = {max(c.x1_peak for c in convs):.4f}")
    print(f"x2_peak_v = {max(c.x2_peak for c in convs):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, modelrun.ModelRunError, inl.InlError, blockruns.BlockRunError) as error:
        raise SystemExit(f"model: {error}") from None

"""conv: one two-half 128-clock conversion of the whole tempbridge at transistor level (a signoff command bench).

The deck it writes holds the top (cells/tempbridge.spice with every analog block as transistors) and the logic
(rtl/tempbridge_logic.sv: the sequencer and the CoI filter, in benches/conv_logic.sv, compiled here and run inside
ngspice through d_cosim with Icarus): the sequencer drives clkgen's pol, rst and cmrst (the wake line: the OTAs' CMFB
recharge) through kit buffers, and the filter takes dl as the chip's logic does. Everything starts from a supply ramp: vdda, vddd,
the bias current, the bridge (on vdda) and the reference (about vdda/2) rise together over 1 us; the clock starts at
1.5 us, rst_n of the sequencer rises after it, the sequencer spends its 12 wake clocks, then one start gives reset A,
half A (64 clocks), reset B, half B (64 clocks).
The bridge has 2.5 kOhm a leg; the reference comes through 100 Ohm with 20 pF at the pins; the clock is a 1 ns edge
source through a kit buffer.

The decision of clock k is dl (the 1.2 V copy the sequencer gets), read 120 ns after the k-th pc strobe after
rsth falls (clock 0 is the first p1 after rsth falls); pol is read from polh. The record goes to decisions.txt (python/tempbridge/records.py) and is read
back. The code is the RTL filter's (it writes filter_code.txt as valid rises; review R24). Prints, schematic unless
cells are extracted:
  code, over      the RTL filter's result
  decode_diff     |code - the reference filter's decode of the strobed decisions| (python/tempbridge/refloop.py): 0
                  unless the RTL samples another clock's decision than the strobe read here
  err_mv          |Vref*code/(M(M-1)) - vin| in mV
  power_uw        vdda and vddd power (bias current included: it is drawn from vdda), averaged from the start of
                  reset A to the end of half B
  first10_equal   how many of half A's first ten decisions equal the ideal reference loop's at the same vin (R2)
  irefp_peak_ua   peak current out of the refp source, and qrefp_max_pc, the largest charge it gives in one clock
                  (R4: both reference switches closed would draw about 0.4 mA through a whole p2)
  dl_mismatch     decisions where the 3.3 V d (reference switches) differs from dl (the code's bits)
  vcm_wake_mv     the bias cell's CM levels at the end of reset A (review R15, R17): the largest |error| of vcmc,
                  vcmo and vcmi against their string ratio times vdda, each averaged over the last clock of
                  reset A (python/tempbridge/cmwake.py); vcmc_wake_mv, vcmo_wake_mv and vcmi_wake_mv are each
                  level's signed error
  agree_mv        the loop model (model/loop_model.sv with the sequencer and filter in Icarus), its parameters from
                  this corner's block runs (python/tempbridge/blockruns.py, review R9), against this conversion at
                  the same vin: |model code - transistor code| * Vref/(M(M-1)) in mV; model_code its code and
                  model_decisions_differing how many of the 128 decisions differ
  vicm1_low_v     OTA1's input common mode ((vgp + vgn)/2), settled at the end of each phase of each whole clock from
  vicm1_high_v    the start of reset A to the end of half B (python/tempbridge/phaseends.py): its lowest and
                  highest (review R12: inside the input pair's range at the common-mode extremes)
  tran_points     the transient's cost as ngspice counts it (its rusage): time points (rejected ones included),
  tran_iterations Newton iterations, and ngspice's own timer of the transient in seconds (a clock: longer than
  tran_cpu_s      the CPU time on a shared core; python/tempbridge/spicerun.py, read_cost)
  ngspice_cpu_s   the ngspice run's CPU time (user and system), as the operating system counts it

With --first N (bench first10, review R2 and R16) the run stops after half A's first N clocks and prints only
first10_equal over those N decisions, vcm_wake_mv with each level's error, and the run's cost: the short deck that
shows which clock gives v[0] without the long run.

Parameters besides vin (signoff's SIGNOFF_<NAME>; each default leaves the run as it was): duty, the clock's high
time over its period (0.5; 0.45 to 0.55, the architecture's range, section Timing); ib, the bias current in A
(10 uA); dcm_in and dcm_ref, the shifts in V of the bridge's and the reference's common mode from vdda/2 (0). The
crossings set them: ib at +-20 %, dcm_in at +-0.15 V and dcm_ref at +-0.05 V (review R12).
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from tempbridge import blockruns, cmwake, cosim, modelrun, phaseends, records, refloop, spicerun  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
M = 64
T = 500e-9
VREF = 1.0
RAMP = 1e-6          # supply ramp
CLK0 = 1.5e-6        # first clock edge: the clock starts once the supplies are up
RST_N = 1.6e-6       # sequencer reset released 100 ns after a rising clock edge
START = 8.1e-6       # start pulse, after the wake (12 clocks after rst_n; busy falls at 7.5 us)
# 2 + 64 + 2 + 64 conversion clocks after the start, the DONE clock in which the RTL filter's valid rises (on the
# first edge with rst high after half B), and a little more
STOP = START + 134 * 500e-9 + 0.2e-6


def stop_after_first(n):
    """End of a run that holds reset A and half A's first n clocks, and a little more."""
    return START + (2 + n) * T + 0.2e-6
SAMPLE_AFTER_PC = 120e-9


def parameter(name, default, low, high):
    """A number signoff gives as SIGNOFF_<NAME> (in volts or amperes, no suffix), or default where it gives none."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None or text == "":
        return default
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"conv: {name} = {text!r} is not a plain number") from None
    if not low <= value <= high:
        raise SystemExit(f"conv: {name} = {value:g} is outside {low:g} to {high:g}")
    return value


# the bias cell's CM levels are the top's nets vcmc, vcmo and vcmi (instance xdut)
LEVELS = ["vcmc", "vcmo", "vcmi"]
WAVES = ["pc", "d", "dl", "rsth", "polh", "ivdda", "ivddd", "irefp", "x1", "x2", "vdda"] + LEVELS + ["vicm1"]


def deck(env, vin, folder, stop=STOP):
    vdd, vddd = env["vdd"], env["vddd"]
    ib = parameter("ib", None, 1e-6, 50e-6)
    ib_text = "10u" if ib is None else f"{ib:.6g}"
    bridge_cm = f"{0.5 + parameter('dcm_in', 0.0, -0.5, 0.5) / vdd:.9g}"
    ref_cm = f"{0.5 + parameter('dcm_ref', 0.0, -0.5, 0.5) / vdd:.9g}"
    duty = parameter("duty", 0.5, 0.45, 0.55)
    seq = cosim.sequencer(folder, logic=True)
    return f"""* conv: two-half 128-clock conversion at vin = {vin} V, corner {env['corner']}
.include "{env['header']}"
.include "{env['netlist']}"
.include "{ROOT}/cells/int1.spice"
.include "{ROOT}/cells/int2.spice"
.include "{ROOT}/cells/tempbridge.spice"
* the kit's 1.2 V standard cells (buffers between the sequencer and the chip, and on the clock)
.include "{STDCELLS}"
.param vin={vin}
* The kit's PSP MOS (OSDI) has no voltage limiting: a Newton iterate that runs away after a large step over
* the onset of a fast edge reaches NaN, and every retry then starts from it ('timestep too small' at whatever
* node comes first). chgtol 1e-17 makes the step control resolve the onset of every small node's edge; with it
* the whole chip runs at reltol 1e-3 (docs/design-notes.md, section Whole chip). The sequencer's XSPICE
* devices would force trtol = 1; xtrtol restores the default 7 (set in the control block). The step is also
* held to 1 ns (.tran): after some 100 ns without an edge the step grows to several ns, and at fast (ff, 3.6 V,
* -40 C) the comparator's strobe, or at cold the non-overlap delay's trip, then began inside one step and
* stopped the run; at 1 ns neither does, for about 14 % more Newton iterations. reltol 2e-3, or chgtol 1e-16,
* with the 1 ns limit still stopped at cold. KLU factors the matrix about 5 % faster than ngspice's default.
.options reltol=1e-3 chgtol=1e-17 klu

* supplies and bias current, ramped together from 0; the clock starts once they are up
vdda vdda 0 pwl(0 0 {RAMP} {vdd})
vddd vddd 0 pwl(0 0 {RAMP} {vddd})
iib vdda ib pwl(0 0 {RAMP} {ib_text})
* bridge on vdda: CM vdda/2 (+ dcm_in, scaled with the ramp), vin differential, 2.5 kOhm a leg
ebr bcm 0 vdda 0 {bridge_cm}
vbp bp bcm {{vin/2}}
vbn bcm bn {{vin/2}}
rbp bp inp 2.5k
rbn bn inn 2.5k
* reference 1.0 V about vdda/2 (+ dcm_ref, scaled with the ramp), through 100 Ohm, 20 pF at the pins
erc rcm 0 vdda 0 {ref_cm}
vrefp rp rcm 0.5
vrefn rcm rn 0.5
rrp rp refp 100
rrn rn refn 100
crp refp 0 20p
crn refn 0 20p
* clock 2 MHz, 1.2 V, 1 ns edges from 50 Ohm, through a kit buffer; high for {duty:.4g} of the period (parameter
* duty; the architecture's range is 45 to 55 %), counted at the edges' midpoints
vclk cks 0 pulse(0 {vddd} {CLK0} 1n 1n {duty * T - 1e-9:.6g} 500n)
rclk cks ck 50
xbclk clk ck vddd 0 sg13g2_buf_2

* the logic (rtl/tempbridge_logic.sv: sequencer and CoI filter, in benches/conv_logic.sv) in d_cosim; the
* sequencer's outputs drive clkgen through kit buffers on vddd, the filter writes its code to filter_code.txt
vrstn rstn_a 0 pwl(0 0 {RST_N} 0 {RST_N + 1e-9} {vddd})
vstart start_a 0 pwl(0 0 {START} 0 {START + 1e-9} {vddd} {START + T} {vddd} {START + T + 1e-9} 0)
vlong long_a 0 0
{seq.instance(clk="clk", rst_n="rstn_a", start="start_a", long="long_a", b="dl",
              rst="rst_s", pol="pol_s", busy="busy_s", done="done_s", cmrst="cmrst_s", vddd=vddd)}
xbrst rst rst_s vddd 0 sg13g2_buf_2
xbpol pol pol_s vddd 0 sg13g2_buf_2
xbcmrst cmrst cmrst_s vddd 0 sg13g2_buf_2

xdut inp inn refp refn ib clk pol rst cmrst dl vdda vddd 0 tempbridge

.tran 1n {stop} 0 1n
.save v(xdut.pc) v(xdut.d) v(dl) v(xdut.rsth) v(xdut.polh) i(vdda) i(vddd) i(vrefp) v(xdut.x1p) v(xdut.x1n)
+ v(xdut.x2p) v(xdut.x2n) v(vdda) v(xdut.vcmc) v(xdut.vcmo) v(xdut.vcmi) v(xdut.xi1.vgp) v(xdut.xi1.vgn)
.control
set xtrtol=7
run
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let vicm1 = (v(xdut.xi1.vgp) + v(xdut.xi1.vgn)) / 2
wrdata waves.txt v(xdut.pc) v(xdut.d) v(dl) v(xdut.rsth) v(xdut.polh) i(vdda) i(vddd) i(vrefp) x1 x2 v(vdda) v(xdut.vcmc) v(xdut.vcmo) v(xdut.vcmi) vicm1
* the run's cost as ngspice counts it (printed as tran_points, tran_iterations, tran_cpu_s)
rusage traniter tranpoints trantime > rusage.txt
.endc
.end
"""


def decisions(w, vdd, vddd, n_halves=2, m=M):
    """The bits of the first m clocks of n_halves halves (A, then B), with the times of their strobes."""
    t = w["time"]
    rst_fall = spicerun.edges(t, w["rsth"], vdd / 2, rising=False)
    rst_fall = rst_fall[rst_fall > START]
    if len(rst_fall) < n_halves:
        raise SystemExit(f"conv: rsth fell {len(rst_fall)} times after the start; the sequencer did not run "
                         f"{n_halves} {'half' if n_halves == 1 else 'halves'}")
    pc = spicerun.edges(t, w["pc"], vdd / 2, rising=True)
    halves = []
    for fall in rst_fall[:n_halves]:
        strobes = pc[pc > fall][:m]
        if len(strobes) < m:
            raise SystemExit(f"conv: only {len(strobes)} strobes after rsth fell at {fall:.4g} s")
        at = strobes + SAMPLE_AFTER_PC
        d = np.interp(at, t, w["d"])
        dl = np.interp(at, t, w["dl"])
        pol = np.interp(at, t, w["polh"])
        if np.any(np.abs(dl - vddd / 2) < 0.3 * vddd):
            raise SystemExit(f"conv: dl is not at a logic level at some strobe after {fall:.4g} s")
        # the code is decoded from dl, the 1.2 V copy the sequencer and filter get (review R18); d, the
        # 3.3 V decision that drives the reference switches, is the check (dl_mismatch)
        halves.append({"bits": [int(x > vddd / 2) for x in dl], "d": [int(x > vdd / 2) for x in d],
                       "pol": [int(x > vdd / 2) for x in pol], "times": strobes, "start": fall})
    return halves


def print_levels(w, half_a):
    """The bias cell's CM levels against their string ratios over the last clock of reset A (review R15, R17)."""
    errors = cmwake.level_errors(w["time"], {name: w[name] for name in LEVELS}, w["vdda"], half_a["start"], T)
    for name in LEVELS:
        print(f"{name}_wake_mv = {errors[f'{name}_wake_mv']:.3f}")
    print(f"vcm_wake_mv = {errors['vcm_wake_mv']:.3f}")


def first(env, vin, folder, n):
    """Half A's first n decisions against the ideal reference loop at the same vin (review R2)."""
    path = folder / "conv.sp"
    path.write_text(deck(env, vin, folder, stop_after_first(n)))
    before = spicerun.children_cpu()
    spicerun.run(path)
    cost = spicerun.read_cost(folder / "rusage.txt")
    cost_lines = spicerun.cost_lines(cost) + [f"ngspice_cpu_s = {spicerun.children_cpu() - before:.1f}"]
    w = spicerun.read_wrdata(folder / "waves.txt", WAVES)
    (half_a,) = decisions(w, env["vdd"], env["vddd"], n_halves=1, m=n)
    if set(half_a["pol"]) != {0}:
        raise SystemExit(f"conv: pol was {sorted(set(half_a['pol']))} in half A")
    ideal = refloop.loop(vin / VREF, M)[:n]
    print(f"half A's first {n} decisions {''.join(str(b) for b in half_a['bits'])}, "
          f"ideal loop {''.join(str(b) for b in ideal)}")
    print(f"first10_equal = {sum(int(a == b) for a, b in zip(half_a['bits'], ideal))}")
    print_levels(w, half_a)
    print("\n".join(cost_lines))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--first", type=int, default=0, metavar="N",
                    help="stop after half A's first N clocks and print only first10_equal over them")
    args = ap.parse_args()
    if args.first < 0 or args.first > M:
        raise SystemExit(f"conv: --first {args.first} is outside 1..{M}")
    env = spicerun.environment()
    vin = float(os.environ.get("SIGNOFF_VIN", "0.32"))
    folder = env["dir"]
    if args.first:
        first(env, vin, folder, args.first)
        return
    # the model's parameters from this corner's block runs (review R9), before the long run: a failed block run
    # fails the bench at once
    params = blockruns.measure(env, folder / "blocks")
    print(blockruns.report(params))
    path = folder / "conv.sp"
    path.write_text(deck(env, vin, folder))
    before = spicerun.children_cpu()
    spicerun.run(path)
    cost = spicerun.read_cost(folder / "rusage.txt")
    cost_lines = spicerun.cost_lines(cost) + [f"ngspice_cpu_s = {spicerun.children_cpu() - before:.1f}"]
    w = spicerun.read_wrdata(folder / "waves.txt", WAVES)
    half_a, half_b = decisions(w, env["vdd"], env["vddd"])
    if set(half_a["pol"]) != {0} or set(half_b["pol"]) != {1}:
        raise SystemExit(f"conv: pol was {sorted(set(half_a['pol']))} in half A and {sorted(set(half_b['pol']))} in half B")
    records.write_record(folder / "decisions.txt", half_a["bits"], half_b["bits"])
    bits_a, bits_b = records.read_record(folder / "decisions.txt")
    # the code is the RTL filter's, run in d_cosim beside the sequencer on the same dl (review R24); the reference
    # filter's decode of the strobed decisions is printed beside it as decode_diff
    codes = cosim.read_filter_code(folder / cosim.FILTER_CODE)
    if len(codes) != 1:
        raise SystemExit(f"conv: the RTL filter gave {len(codes)} codes; one conversion was run")
    code, over = codes[0]
    decode = refloop.filter(bits_a, bits_b)
    estimate = refloop.code_to_vin(code, M, VREF)
    ideal = refloop.loop(vin / VREF, M)
    first10 = sum(int(a == b) for a, b in zip(bits_a[:10], ideal[:10]))
    t = w["time"]
    begin, end = half_a["start"] - 2 * T, half_b["times"][-1] + T
    window = (t >= begin) & (t <= end)
    vdda = np.interp(t, [0, RAMP, 1], [0, env["vdd"], env["vdd"]])
    vddd = np.interp(t, [0, RAMP, 1], [0, env["vddd"], env["vddd"]])
    p = -(vdda * w["ivdda"] + vddd * w["ivddd"])
    power = np.trapezoid(p[window], t[window]) / (t[window][-1] - t[window][0])
    irefp = -w["irefp"]
    peak = float(np.max(irefp[window]))
    clocks = np.arange(begin, end, T)
    charge = [abs(np.trapezoid(irefp[(t >= a) & (t < a + T)], t[(t >= a) & (t < a + T)])) for a in clocks]
    dl_bad = sum(int(a != b) for h in (half_a, half_b) for a, b in zip(h["bits"], h["d"]))
    x1max = float(np.max(np.abs(w["x1"][window])))
    x2max = float(np.max(np.abs(w["x2"][window])))
    (model,) = modelrun.convert(folder / "model", [vin], M, blockruns.plusargs(params))
    if model.code != model.python_code():
        raise SystemExit(f"conv: the model's RTL filter gives {model.code}, the reference filter {model.python_code()}")
    print(f"code = {code}")
    print(f"over = {over}")
    print(f"decode_diff = {abs(code - decode)}")
    print(f"vin_est_mv = {estimate * 1e3:.4f}")
    print(f"err_mv = {abs(estimate - vin) * 1e3:.4f}")
    print(f"model_code = {model.code}")
    print(f"agree_mv = {modelrun.agree_mv(model.code, code, M, VREF):.4f}")
    print(f"model_decisions_differing = {sum(int(a != b) for a, b in zip(model.bits_a + model.bits_b, bits_a + bits_b))}")
    print(f"power_uw = {power * 1e6:.3f}")
    print(f"first10_equal = {first10}")
    print(f"irefp_peak_ua = {peak * 1e6:.3f}")
    print(f"qrefp_max_pc = {max(charge) * 1e12:.4f}")
    print(f"dl_mismatch = {dl_bad}")
    print(f"x1_peak_v = {x1max:.4f}")
    print(f"x2_peak_v = {x2max:.4f}")
    print_levels(w, half_a)
    rises = CLK0 + T * np.arange(int(np.ceil((begin - CLK0) / T - 1e-6)), int(np.floor((end - CLK0) / T + 1e-6)))
    vicm = phaseends.extremes(t, w["vicm1"], rises[rises + T <= end + 1e-12])
    for side in ("low", "high"):
        level, phase, rise = vicm[side]
        print(f"vicm1_{side}_v = {level:.4f}")
        print(f"OTA1's input CM at its {side}est: end of {phase} of the clock from {rise * 1e6:.3f} us")
    print("\n".join(cost_lines))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, records.RecordError, cmwake.CmWakeError, phaseends.PhaseEndError,
            modelrun.ModelRunError, blockruns.BlockRunError, cosim.CosimError) as error:
        raise SystemExit(f"conv: {error}") from None

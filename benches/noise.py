"""noise: input-referred noise of a 1024-clock conversion, an ESTIMATE from ngspice's .noise (a signoff command).

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of this clocked
front end (bias, ota, int1_sc, loaded by the next stage as 0.45 pF of kit MIM a side) is estimated from two
.noise runs with the switches held in each phase:
  Both are integrated from 1 kHz, the rate of a half of the 1024-clock conversion: the reset before each half and
  the polarity swap between the halves remove what drifts slower (as correlated double sampling does), and
  counting 1/f noise from 1 Hz as white per-clock noise would overstate it many times. This bound is an assumption
  of the estimate.
  p1 (sampling; rst also on, so that the OTA and the Ci1 nodes have a DC point; the OTA's noise does not reach
     Cs1 in p1): the noise across the two sampling capacitors, (V(ap) - V(bp)) - (V(an) - V(bn)), integrated from
     1 kHz to 10 GHz, is what each p1 samples; it is already input-referred (u is sampled the same way).
  p2 (integration, d = 1): the noise of x1 = V(x1p) - V(x1n), integrated likewise, is what each p2 leaves on Ci1;
     referred to the input through c1 = Cs1/Ci1 = 0.5.
A 10 GOhm bench resistor across each Ci1 gives the virtual grounds a DC point in p2 (its pole is at 16 Hz), and
the OTA's rst is held on in both runs, so that its switched-capacitor CMFB, whose nodes are capacitor-only, sits
at its rest value; that sets the outputs' common mode and leaves the differential noise path as it is.
The two variances add per clock; the second-order CoI filter weighs white noise by 4/(3M) a half, and the two
halves are averaged, so vn^2 = (v1^2 + v2^2/c1^2) * 4/(3M) / 2 with M = 512 (1024 clocks).
Prints vn_uvrms (the estimate), vn_p1_uvrms and vn_p2_uvrms (per clock, input-referred).
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from tempbridge import spicerun  # noqa: E402

M = 512
C1 = 0.5


def deck(env, phase):
    on, off = "{vdd}", "0"
    p1, p2 = (on, off) if phase == "p1" else (off, on)
    rst = on if phase == "p1" else off
    d = on
    bar = {on: off, off: on}
    if phase == "p1":
        probe = "e1 n1 0 xsc.ap xsc.bp 1\ne2 n2 n1 xsc.an xsc.bn -1\n.noise v(n2) vcm dec 20 1k 10g"
    else:
        probe = ".noise v(x1p,x1n) vcm dec 20 1k 10g"
    return f"""* noise of the front end in {phase}, corner {env['corner']}
.include "{env['header']}"
.include "{env['netlist']}"
.options sparse
vdda vdda 0 {{vdd}}
ibias vdda ib 10u
xbias ib vbp1 vbp2 vbcp vbcn vbn1 vbn2 vcmi vcmo vcmc vdda 0 bias
* shorted bridge, 2.5 kOhm a leg (these resistors make noise); the CM source is the .noise input
vcm bcm 0 dc {{vdd/2}} ac 1
rip bcm inp 2.5k
rin bcm inn 2.5k
vrp rp 0 {{vdd/2+0.5}}
vrn rn 0 {{vdd/2-0.5}}
rrp rp refp 100
rrn rn refn 100
crp refp 0 20p
crn refn 0 20p
vp1 p1 0 {p1}
vp1b p1b 0 {bar[p1]}
vp1e p1e 0 {p1}
vp1eb p1eb 0 {bar[p1]}
vp2 p2 0 {p2}
vp2b p2b 0 {bar[p2]}
vp2e p2e 0 {p2}
vp2eb p2eb 0 {bar[p2]}
vrst rst 0 {rst}
vrstb rstb 0 {bar[rst]}
vpol pol 0 0
vpolb polb 0 {{vdd}}
vd d 0 {d}
vdb db 0 {bar[d]}
* int1 as its two leaves (as int1.spice joins them), so that the OTA's rst can be held on alone
xsc inp inn refp refn pol polb d db p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vcmi up un vgp vgn x1p x1n vdda 0
+ int1_sc
xota vgp vgn x1n x1p cm1 cm1 vcmo vbp1 vbcp vbcn vbn1 p1 p1b p2 p2b vdda 0 vdda 0 ota
xclp x1p 0 cap_cmim w=17u l=17u
xcln x1n 0 cap_cmim w=17u l=17u
* bench-only DC paths for the virtual grounds (pole at 16 Hz)
rdcp vgp x1p 10g
rdcn vgn x1n 10g
{probe}
.control
run
setplot noise2
print onoise_total
.endc
.end
"""


def integrated(text, phase):
    values = spicerun.measures(text)
    if "onoise_total" not in values:
        raise SystemExit(f"noise: the {phase} run printed no onoise_total")
    total = values["onoise_total"]
    if not total > 0:
        raise SystemExit(f"noise: the {phase} run gave onoise_total = {total}")
    return total


def main():
    env = spicerun.environment()
    found = {}
    for phase in ("p1", "p2"):
        path = env["dir"] / f"noise_{phase}.sp"
        path.write_text(deck(env, phase))
        found[phase] = integrated(spicerun.run(path), phase)
    v1, v2 = found["p1"], found["p2"] / C1
    per_clock = v1 ** 2 + v2 ** 2
    vn = (per_clock * 4 / (3 * M) / 2) ** 0.5
    print(f"vn_p1_uvrms = {v1 * 1e6:.3f}")
    print(f"vn_p2_uvrms = {v2 * 1e6:.3f}")
    print(f"vn_uvrms = {vn * 1e6:.4f}")
    print("note: vn_uvrms is an estimate from .noise (ngspice has no periodic noise analysis)")


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        raise SystemExit(f"noise: {error}") from None

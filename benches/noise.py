"""noise: input-referred noise of a conversion, an ESTIMATE from ngspice's .noise (a signoff command bench).

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the noise of this clocked
front end is not simulated as it runs: it is estimated from .noise runs of integrator 1 (int1: ota and int1_sc, with
the bias cell; loaded by the next stage as 0.45 pF of kit MIM a side) with the switches held in each phase, each
probed where that phase leaves its noise in the integrator:
  p1 (sampling): the charge on the two sampling capacitors, (V(ap) - V(bp)) - (V(an) - V(bn)), which p2 moves into
     Ci1 as it moves the input: input-referred as it is.
  p2 (transfer, d = 1): the charge p2 moves through Cs1 into the virtual ground, which is what it adds to the charge
     held on Ci1: Cs1 times the voltage across Cs1 when p2e opens, c1*Ci1*e for an OTA noise e. Referred to the
     input through c1 = Cs1/Ci1, that is the voltage across Cs1 as it is. c1 is the coefficient scaling's
     (python/tempbridge/scaling.py), checked against the unit counts of Cs1 and Ci1 in the netlist.
     The voltage across Ci1 itself is not that charge in a held p2: the OTA's input capacitance (0.15 to 0.2 pF a
     side) parks a share of it, so Ci1's voltage reads (c1 + Cgate/Ci1)*e, 1.3 to 1.4 times c1*e (printed as
     ci1_cs1_ratio); that share goes back when the virtual ground does and is never integrated. Ci1's voltage also
     carries the running integral of leakage current into the virtual grounds (white: junctions, gates, open
     switches), of which a clock adds only its own increment. The Ci1 spectrum at 0.1 Hz holds at least that
     integral there and so bounds the leakage from above; the bound's increments are added (vn_leak_uvrms).
Each spectrum (0.1 Hz to 10 GHz, 20 points a decade) is weighted by the two-half CoI filter's |H(f)|^2
(python/tempbridge/coinoise.py), which also counts the aliasing of everything above the clock:
  - the bridge's two 2.5 kOhm legs sit ahead of the polarity cross-over: their part of the p1 spectrum (ngspice's
    contributions of rip and rin) keeps its sign in both halves (unchopped weighting);
  - everything after the cross-over (switches, OTA, the reference's bench resistors, leakage) is chopped, half B
    negated, so the OTA's 1/f noise is weighted by an |H|^2 that falls as f^2 toward DC, not as white noise.
The thermal noise of the switches and the bridge, sampled on Cs1 in p1 and carried into Ci1 in p2, is in these
spectra: integrated over the band, the p1 spectrum is kT/C on each sampling capacitor (vn_p1_uvrms). The
architecture's hand figure for sampling noise, 4kT/Cs1 a clock through the noise gain sum h^2
(coinoise.ktc_variance), is printed beside the estimate as ktc_uvrms, for comparison: adding it as well would
count that noise twice.

Operating point: the OTA in its conversion state, rst low and the CM loop closed, with the CMFB's capacitors at
their rest charge (vcmo - vbn1) and the virtual grounds at vcmi. Those nodes hold charge, not a DC voltage, so no
DC analysis can set them, and no bench element stands in for them: the charges are set by initial conditions.
  1. The bias cell alone gives vcmo, vcmi and vbn1 at this corner (.op).
  2. A .tran whose operating point holds x1p, x1n at vcmo, the CMFB node cm1 at vbn1 and the virtual grounds at
     vcmi (.ic without uic) gives every other node consistently with them (its first point). Its Newton
     iteration starts, through .nodeset, from the bench's free operating point (the same .tran without .ic); the
     run fails if ngspice falls back to a transient operating point, which would not hold the .ic.
  3. .noise runs from ngspice's transient operating point (optran; no DC iteration): a 60 us transient from those
     node voltages as .ic, with the switches held and nothing else held; its end is the operating point. The
     kit's MOS model has internal nodes that no .ic reaches, so at the start their charge is drawn from the
     floating nodes; the initial conditions of cm1 (the CMFB capacitors' charge) and of x1p, x1n (Ci1's charge)
     are corrected, run by run, until the transient ends with the CMFB capacitors within 1 mV of vcmo - vbn1 and
     the virtual grounds within 1 mV of vcmi (at most 8 runs, else the bench fails). 60 us lets the CM levels'
     dividers recover from that start.
Prints vn_uvrms (the 1024-clock conversion, M = 512 a half: the specification's stretch row), vn_m64_uvrms (the
128-clock conversion), vn_p1_uvrms and vn_p2_uvrms (one clock's noise, input-referred, 0.1 Hz to 10 GHz), the
parts of vn_uvrms (vn_bridge_uvrms; vn_p1_part_uvrms, bridge included; vn_p2_part_uvrms; vn_leak_uvrms), ktc_uvrms,
ci1_cs1_ratio (rms over 1 kHz to 10 MHz), c1, and the operating point reached in each phase (cmfb_err_*_mv,
vg_err_*_mv, x1cm_*_mv against vcmo, x1diff_*_mv, shots_*).
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from tempbridge import coinoise, scaling, spicerun  # noqa: E402

M_LONG = scaling.M_PRODUCT          # 512 a half: the 1024-clock conversion of the stretch row
M_SHORT = scaling.M_SHORT           # 64 a half: the 128-clock conversion of the transistor benches
F_START, F_STOP, PER_DECADE = 0.1, 10e9, 20
TOL_V = 1e-3                        # operating point: CMFB rest charge and virtual-ground CM within 1 mV
MAX_SHOTS = 8
OPTRAN = "optran 0 0 0 50n 60u 0"   # transient operating point only: no DC iteration, 60 us in steps up to 50 ns
INT1 = ROOT / "cells" / "int1.spice"


def netlist_c1(netlist: Path) -> tuple[float, int, str]:
    """c1 = Cs1/Ci1 from the int1_sc subcircuit of the netlist: cap_cmim units from bp to ap (Cs1p) and from vgp to
    x1p (Ci1p). Returns (c1, Cs1p unit count, the name of one Cs1p unit's capacitor as ngspice knows it)."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+int1_sc\b(.*?)^\.ends", text)
    if not body:
        raise ValueError(f"no int1_sc subcircuit in {netlist}")
    lines = re.sub(r"\n\+", " ", body.group(1)).splitlines()
    units = {"cs": [], "ci": []}
    for line in lines:
        tok = line.split()
        if len(tok) < 4 or not tok[0].lower().startswith("x") or "cap_cmim" not in (t.lower() for t in tok):
            continue
        nodes = (tok[1].lower(), tok[2].lower())
        size = tuple(sorted(t.lower() for t in tok if t.lower().startswith(("w=", "l="))))
        if nodes == ("bp", "ap"):
            units["cs"].append((tok[0].lower(), size))
        elif nodes == ("vgp", "x1p"):
            units["ci"].append((tok[0].lower(), size))
    if not units["cs"] or not units["ci"]:
        raise ValueError(f"found {len(units['cs'])} Cs1p and {len(units['ci'])} Ci1p units in int1_sc")
    sizes = {s for _, s in units["cs"] + units["ci"]}
    if len(sizes) != 1:
        raise ValueError(f"Cs1 and Ci1 units differ in size ({sorted(sizes)}); c1 is checked by counting units")
    return len(units["cs"]) / len(units["ci"]), len(units["cs"]), f"c.xi.xsc.{units['cs'][0][0]}.c1"


def circuit(env, phase: str) -> str:
    """The bench around int1 with the switches held in phase p1 or p2, rst low, d = 1, pol = 0, and the probe n2."""
    on, off = "{vdd}", "0"
    p1, p2 = (on, off) if phase == "p1" else (off, on)
    bar = {on: off, off: on}
    # n2: the voltage across the two sampling capacitors, (ap - bp) - (an - bn); in p2 also n4: the voltage across
    # the two integrating capacitors, (x1p - vgp) - (x1n - vgn)
    probe = "e1 n1 0 xi.xsc.ap xi.xsc.bp 1\ne2 n2 n1 xi.xsc.an xi.xsc.bn -1"
    if phase == "p2":
        probe += "\ne3 n3 0 x1p xi.vgp 1\ne4 n4 n3 x1n xi.vgn -1"
    return f"""* noise of integrator 1 in {phase}, corner {env['corner']}
* bias current: parameter ib, 10 uA unless the corner sets it (the header's .param, after this one, wins)
.param ib=10u
.include "{env['header']}"
.include "{env['netlist']}"
.include "{INT1}"
* KLU breaks .noise
.options sparse
vdda vdda 0 {{vdd}}
ibias vdda ib {{ib}}
xbias ib vbp1 vbp2 vbcp vbcn vbn1 vbn2 vcmi vcmo vcmc vdda 0 bias
* shorted bridge, 2.5 kOhm a leg at vdda/2 (these resistors make noise); the CM source is the .noise input
vcm bcm 0 dc {{vdd/2}} ac 1
rip bcm inp 2.5k
rin bcm inn 2.5k
* references 1.0 V differential about vdda/2 (bench: 100 Ohm and 20 pF of decoupling a side)
vrp rp 0 {{vdd/2+0.5}}
vrn rn 0 {{vdd/2-0.5}}
rrp rp refp 100
rrn rn refn 100
crp refp 0 20p
crn refn 0 20p
* switches held in {phase}; conversion state: rst and cmrst low (the CMFB's recharge off: its CM loop closed);
* d = 1 (refp on Cs1p in p2), pol = 0
vp1 p1 0 {p1}
vp1b p1b 0 {bar[p1]}
vp1e p1e 0 {p1}
vp1eb p1eb 0 {bar[p1]}
vp2 p2 0 {p2}
vp2b p2b 0 {bar[p2]}
vp2e p2e 0 {p2}
vp2eb p2eb 0 {bar[p2]}
vrst rst 0 0
vrstb rstb 0 {{vdd}}
vcmrst cmrst 0 0
vcmrstb cmrstb 0 {{vdd}}
vpol pol 0 0
vpolb polb 0 {{vdd}}
vd d 0 {{vdd}}
vdb db 0 0
xi inp inn refp refn pol polb d db p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb cmrst cmrstb vcmi vcmo vbp1 vbcp
+ vbcn vbn1 up un x1p x1n vdda 0 int1
* the next stage's load (Cs2 and the summer's a1 units), kit MIM
xclp x1p 0 cap_cmim w=17u l=17u
xcln x1n 0 cap_cmim w=17u l=17u
* probes (noiseless, no load)
{probe}
"""


def bias_levels(env) -> dict:
    """vcmo, vcmi, vbn1 of the bias cell at this corner."""
    deck = f"""* bias levels, corner {env['corner']}
* bias current: parameter ib, 10 uA unless the corner sets it (the header's .param, after this one, wins)
.param ib=10u
.include "{env['header']}"
.include "{env['netlist']}"
vdda vdda 0 {{vdd}}
ibias vdda ib {{ib}}
xbias ib vbp1 vbp2 vbcp vbcn vbn1 vbn2 vcmi vcmo vcmc vdda 0 bias
.control
op
let lvl_vcmo = v(vcmo)
let lvl_vcmi = v(vcmi)
let lvl_vbn1 = v(vbn1)
print lvl_vcmo lvl_vcmi lvl_vbn1
.endc
.end
"""
    path = env["dir"] / "noise_bias.sp"
    path.write_text(deck)
    values = spicerun.measures(spicerun.run(path))
    found = {}
    for name in ("vcmo", "vcmi", "vbn1"):
        value = values.get(f"lvl_{name}")
        if value is None or not 0.1 < value < env["vdd"] - 0.1:
            raise SystemExit(f"noise: the bias run gave {name} = {value}")
        found[name] = value
    return found


def read_ascii_raw(path: Path) -> dict:
    """Every vector of an ngspice ascii raw file (real data), as {name: array over the points}."""
    text = Path(path).read_text()
    head, sep, body = text.partition("\nValues:\n")
    if not sep:
        raise ValueError(f"{path} has no values")
    nvar = re.search(r"(?m)^No\. Variables:\s*(\d+)", head)
    npts = re.search(r"(?m)^No\. Points:\s*(\d+)", head)
    names = re.findall(r"(?m)^\t(\d+)\t(\S+)\t\S+", head.partition("Variables:")[2])
    if not nvar or not npts or len(names) != int(nvar.group(1)):
        raise ValueError(f"{path} has a garbled header")
    nv, npt = int(nvar.group(1)), int(npts.group(1))
    tokens = body.split()
    if len(tokens) != npt * (nv + 1):
        raise ValueError(f"{path} holds {len(tokens)} numbers, expected {npt * (nv + 1)}")
    try:
        data = np.array(tokens, dtype=float).reshape(npt, nv + 1)[:, 1:]
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    return {name.lower(): data[:, k] for k, (_, name) in enumerate(names)}


HELD = ("x1p", "x1n", "xi.cm1", "xi.vgp", "xi.vgn")


def nodeset_text(nodes: dict) -> str:
    """.nodeset lines that start the held operating point's Newton iteration at a free solution's node voltages:
    every node but the held ones, the noiseless probes' outputs (n1 to n4) and the bias cell's (its own .op
    converges at every corner, and ngspice finds some of its internal nodes by no .nodeset name)."""
    lines = []
    for node, value in sorted(nodes.items()):
        if node in HELD or node in ("n1", "n2", "n3", "n4") or node.startswith("xbias."):
            continue
        if not math.isfinite(value):
            raise ValueError(f"the free operating point gives v({node}) = {value}")
        lines.append(f".nodeset v({node})={value:.9g}")
    if not lines:
        raise ValueError("the free operating point gives no node to start from")
    return "\n".join(lines)


def op_nodes(env, phase: str, name: str, extra: str) -> tuple[dict, str]:
    """Every node voltage at the first point of a 1 ns .tran of the bench with `extra` cards (its operating point),
    and the ngspice log."""
    path = env["dir"] / f"noise_{phase}_{name}.sp"
    raw = env["dir"] / f"noise_{phase}_{name}.raw"
    path.write_text(circuit(env, phase) + f"""{extra}
.control
set filetype=ascii
tran 1n 1n
write {raw.name}
.endc
.end
""")
    text = spicerun.run(path)
    vectors = read_ascii_raw(raw)
    nodes = {name[2:-1]: float(vals[0]) for name, vals in vectors.items()
             if name.startswith("v(") and name.endswith(")") and "#" not in name}
    return nodes, text


def held_state(env, phase: str, levels: dict) -> dict:
    """Every node voltage of the operating point with x1p, x1n at vcmo, cm1 at vbn1 and the virtual grounds at vcmi
    held (the operating point of a .tran with .ic and no uic). Newton starts from the bench's free operating point
    (no .ic; a transient one where the DC iteration fails), through .nodeset: at cold, from ngspice's own start, the
    DC iteration with the nodes held failed, and its fall-back, a transient operating point, does not hold an .ic."""
    free, _ = op_nodes(env, phase, "free", "")
    ic = (f".ic v(x1p)={levels['vcmo']:.9g} v(x1n)={levels['vcmo']:.9g} v(xi.cm1)={levels['vbn1']:.9g}"
          f" v(xi.vgp)={levels['vcmi']:.9g} v(xi.vgn)={levels['vcmi']:.9g}")
    nodes, text = op_nodes(env, phase, "held", nodeset_text(free) + "\n" + ic)
    if re.search(r"(?im)^\s*Note: Transient op started", text):
        raise SystemExit(f"noise: the held operating point of {phase} fell back to a transient one, which does not "
                         f"hold the .ic")
    for need in HELD:
        if need not in nodes:
            raise SystemExit(f"noise: node {need} missing from the held operating point of {phase}")
    if abs(nodes["xi.cm1"] - levels["vbn1"]) > 1e-3 or abs(nodes["x1p"] - levels["vcmo"]) > 1e-3:
        raise SystemExit(f"noise: the .ic did not hold the nodes in {phase}: cm1 = {nodes['xi.cm1']}, "
                         f"x1p = {nodes['x1p']}")
    return nodes


STATE = ("x1p", "x1n", "xi.vgp", "xi.vgn", "xi.cm1", "vcmo", "vcmi", "vbn1")


def state_lines() -> str:
    lines = []
    for k, node in enumerate(STATE):
        lines.append(f"let st{k} = v({node})")
    lines.append("print " + " ".join(f"st{k}" for k in range(len(STATE))))
    return "\n".join(lines)


def read_state(text: str, what: str) -> dict:
    values = spicerun.measures(text)
    found = {}
    for k, node in enumerate(STATE):
        value = values.get(f"st{k}")
        if value is None or not math.isfinite(value):
            raise SystemExit(f"noise: {what} printed no v({node})")
        found[node] = value
    return found


def errors(st: dict) -> tuple[float, float]:
    """(CMFB capacitor voltage - (vcmo - vbn1), virtual-ground CM - vcmi), volts."""
    x1cm = 0.5 * (st["x1p"] + st["x1n"])
    vgcm = 0.5 * (st["xi.vgp"] + st["xi.vgn"])
    return (x1cm - st["xi.cm1"]) - (st["vcmo"] - st["vbn1"]), vgcm - st["vcmi"]


def ic_text(base: dict, d_cm: float, d_x1: float) -> str:
    ic = dict(base)
    ic["xi.cm1"] = base["xi.cm1"] + d_cm
    ic["x1p"] = base["x1p"] + d_x1
    ic["x1n"] = base["x1n"] + d_x1
    return "\n".join(f".ic v({node})={value:.9g}" for node, value in sorted(ic.items()))


def shoot(env, phase: str, base: dict) -> tuple[str, dict, int]:
    """Corrections of the initial conditions of cm1 and x1 until the transient operating point has the CMFB
    capacitors at rest charge and the virtual grounds at vcmi (Broyden's update of a 2x2 Jacobian)."""
    d = np.zeros(2)
    jac = np.array([[-1.0, 0.0], [-0.7, -0.7]])   # d(errors)/d(d_cm, d_x1): a first guess, then updated
    last = None
    for shot in range(1, MAX_SHOTS + 1):
        ic = ic_text(base, d[0], d[1])
        path = env["dir"] / f"noise_{phase}_op{shot}.sp"
        path.write_text(circuit(env, phase) + f"""{ic}
.control
{OPTRAN}
op
{state_lines()}
.endc
.end
""")
        st = read_state(spicerun.run(path), f"operating point {shot} of {phase}")
        e = np.array(errors(st))
        if np.all(np.abs(e) < TOL_V):
            return ic, st, shot
        if last is not None:
            dd, de = d - last[0], e - last[1]
            if float(dd @ dd) > 0.0:
                jac = jac + np.outer(de - jac @ dd, dd) / float(dd @ dd)
        last = (d.copy(), e)
        d = d - np.linalg.solve(jac, e)
    raise SystemExit(f"noise: the {phase} operating point did not reach the conversion state in {MAX_SHOTS} runs "
                     f"(CMFB charge off by {e[0] * 1e3:.2f} mV, virtual grounds by {e[1] * 1e3:.2f} mV)")


def spectra(env, phase: str, ic: str, unit: str) -> tuple[dict, dict]:
    """.noise from the transient operating point: the spectra (V^2/Hz) across Cs1 ('total', and 'bridge' for the
    part of rip and rin) and, in p2, across Ci1 ('ci1'); and the state, with the capacitance of the Cs1 unit named
    (F) as st['cunit']."""
    path = env["dir"] / f"noise_{phase}.sp"
    data = env["dir"] / f"noise_{phase}_spectra.txt"
    data_ci = env["dir"] / f"noise_{phase}_ci1.txt"
    second = "" if phase == "p1" else f"""
noise v(n4) vcm dec {PER_DECADE} {F_START:g} {F_STOP:g}
setplot noise3
wrdata {data_ci.name} onoise_spectrum"""
    path.write_text(circuit(env, phase) + f"""{ic}
.control
{OPTRAN}
op
{state_lines()}
let cunit = @{unit}[capacitance]
print cunit
noise v(n2) vcm dec {PER_DECADE} {F_START:g} {F_STOP:g} 1
setplot noise1
wrdata {data.name} onoise_spectrum onoise_rip onoise_rin{second}
.endc
.end
""")
    text = spicerun.run(path)
    st = read_state(text, f"the noise run of {phase}")
    st["cunit"] = spicerun.measures(text).get("cunit")
    if st["cunit"] is None or not 1e-15 < st["cunit"] < 1e-12:
        raise SystemExit(f"noise: the Cs1 unit {unit} reads {st['cunit']} F")
    cols = spicerun.read_wrdata(data, ["total", "rip", "rin"])
    f = check_grid(cols["time"], phase)
    total = cols["total"] ** 2
    bridge = cols["rip"] ** 2 + cols["rin"] ** 2
    out = {"f": f, "total": total, "bridge": bridge}
    if phase == "p2":
        ci = spicerun.read_wrdata(data_ci, ["ci1"])
        if np.any(check_grid(ci["time"], phase) != f):
            raise SystemExit("noise: the two p2 spectra are not on one grid")
        out["ci1"] = ci["ci1"] ** 2
    return out, st


def check_grid(f: np.ndarray, phase: str) -> np.ndarray:
    npts = int(round(math.log10(F_STOP / F_START) * PER_DECADE)) + 1
    if f.size != npts or abs(f[0] / F_START - 1) > 1e-6 or abs(f[-1] / F_STOP - 1) > 1e-6:
        raise SystemExit(f"noise: the {phase} spectrum has {f.size} points from {f[0]} to {f[-1]} Hz")
    return f


def estimate(f, p1_total, p1_bridge, p2_cs, p2_ci1_f0: float, c1: float, m: int,
             fclk: float = coinoise.CLOCK_HZ) -> dict:
    """Input-referred variances (V^2) of a conversion of M clocks a half, from the spectra (V^2/Hz at f):
      'bridge'   the bridge's part of the p1 spectrum (ahead of the cross-over: unchopped);
      'p1_after' the rest of p1 (chopped);
      'p2'       the charge p2 moves through Cs1, per Cs1 (chopped);
      'leak'     leakage-current noise into the virtual grounds (junctions, gates, open switches; white, S_I), which
                 integrates on Ci1: across Ci1 its density is S_I/(w Ci1)^2, and one clock adds S_I*T/2 of charge
                 variance, S_I*T/(2 Cs1^2) input-referred. p2_ci1_f0, the Ci1 density at the lowest frequency,
                 bounds S_I from above: S_I <= (w0 Ci1)^2 * p2_ci1_f0;
      'total'    their sum.
    """
    f, p1_total = coinoise.check_spectrum(f, p1_total)
    p1_bridge = coinoise.check_spectrum(f, p1_bridge)[1]
    p2_cs = coinoise.check_spectrum(f, p2_cs)[1]
    if np.any(p1_bridge > p1_total * (1 + 1e-6)):
        raise ValueError("the bridge's part of the p1 spectrum exceeds the whole")
    if not (math.isfinite(p2_ci1_f0) and p2_ci1_f0 >= 0.0):
        raise ValueError(f"the Ci1 density at the lowest frequency is {p2_ci1_f0!r}")
    c1 = float(c1)
    if not (math.isfinite(c1) and c1 > 0.0):
        raise ValueError(f"c1 must be finite and positive, got {c1!r}")
    w0 = 2 * math.pi * f[0]
    leak_clock = (w0 / c1) ** 2 * p2_ci1_f0 / (2 * fclk)
    parts = {
        "bridge": coinoise.variance(f, p1_bridge, m, chopped=False, fclk=fclk),
        "p1_after": coinoise.variance(f, np.clip(p1_total - p1_bridge, 0.0, None), m, chopped=True, fclk=fclk),
        "p2": coinoise.variance(f, p2_cs, m, chopped=True, fclk=fclk),
        "leak": leak_clock * coinoise.noise_gain(m),
    }
    parts["total"] = sum(parts.values())
    return parts


def fixed(value: float, digits: int) -> str:
    """value with the digits given, and no sign on a figure that rounds to zero."""
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0.0 else text


def main():
    env = spicerun.environment()
    c1 = scaling.procedure()["c1"]
    c1_net, n_cs, unit = netlist_c1(env["netlist"])
    if abs(c1_net / c1 - 1.0) > 1e-3:
        raise SystemExit(f"noise: the netlist's Cs1/Ci1 = {c1_net:.4f}, the coefficient scaling's c1 = {c1:.4f}")
    levels = bias_levels(env)

    found, ops = {}, {}
    for phase in ("p1", "p2"):
        base = held_state(env, phase, levels)
        ic, st_shot, shots = shoot(env, phase, base)
        found[phase], st = spectra(env, phase, ic, unit)
        if max(abs(st[k] - st_shot[k]) for k in STATE) > 1e-4:
            raise SystemExit(f"noise: the noise run's operating point of {phase} is not the one found: {st}")
        ops[phase] = (st, shots)

    f = found["p1"]["f"]
    p2_cs = found["p2"]["total"]
    args = (f, found["p1"]["total"], found["p1"]["bridge"], p2_cs, float(found["p2"]["ci1"][0]), c1)
    parts = estimate(*args, M_LONG)
    var = parts["total"]
    var_short = estimate(*args, M_SHORT)["total"]
    per_clock_p1 = coinoise.autocorrelation(f, found["p1"]["total"], [0.0])[0]
    per_clock_p2 = coinoise.autocorrelation(f, p2_cs, [0.0])[0]
    band = (f >= 1e3 * 0.999) & (f <= 1e7 * 1.001)
    ci1_ratio = math.sqrt(coinoise.autocorrelation(f[band], found["p2"]["ci1"][band] / c1 ** 2, [0.0])[0]
                          / coinoise.autocorrelation(f[band], p2_cs[band], [0.0])[0])
    cs1 = n_cs * ops["p1"][0]["cunit"]
    ktc = coinoise.ktc_variance(cs1, M_LONG, env["temp"])

    uv = 1e6
    print(f"vn_uvrms = {math.sqrt(var) * uv:.4f}")
    print(f"vn_m64_uvrms = {math.sqrt(var_short) * uv:.4f}")
    print(f"vn_p1_uvrms = {math.sqrt(per_clock_p1) * uv:.3f}")
    print(f"vn_p2_uvrms = {math.sqrt(per_clock_p2) * uv:.3f}")
    print(f"vn_bridge_uvrms = {math.sqrt(parts['bridge']) * uv:.4f}")
    print(f"vn_p1_part_uvrms = {math.sqrt(parts['bridge'] + parts['p1_after']) * uv:.4f}")
    print(f"vn_p2_part_uvrms = {math.sqrt(parts['p2']) * uv:.4f}")
    print(f"vn_leak_uvrms = {math.sqrt(parts['leak']) * uv:.4f}")
    print(f"ktc_uvrms = {math.sqrt(ktc) * uv:.4f}")
    print(f"ci1_cs1_ratio = {ci1_ratio:.3f}")
    print(f"c1 = {c1:.4f}")
    for phase, (st, shots) in ops.items():
        e_cs, e_vg = errors(st)
        print(f"cmfb_err_{phase}_mv = {fixed(e_cs * 1e3, 3)}")
        print(f"vg_err_{phase}_mv = {fixed(e_vg * 1e3, 3)}")
        print(f"x1cm_{phase}_mv = {fixed((0.5 * (st['x1p'] + st['x1n']) - st['vcmo']) * 1e3, 2)}")
        print(f"x1diff_{phase}_mv = {fixed((st['x1p'] - st['x1n']) * 1e3, 3)}")
        print(f"shots_{phase} = {shots}")
    print("note: vn_uvrms is an estimate from .noise with the switches held in each phase (ngspice has no periodic "
          "noise analysis); ktc_uvrms is the architecture's hand figure, already inside vn_uvrms")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, ValueError, ArithmeticError) as error:
        raise SystemExit(f"noise: {error}") from None

"""Layout of cells/int1_sc.spice (subcircuit int1_sc): build/layout/int1_sc.gds.

    python3 layout/int1_sc.py [--out build/layout]

Floor plan: the capacitor array in the middle; a channel of Metal3 trunks on each side of it; beyond them the
switches of each side, mirrored about the array's vertical axis (p side left, n side right): the cross-over
(inp or inn onto up on the left, onto un on the right), then the input, reference, top-plate and reset switches,
each a transmission gate with its NMOS next to the channel and its PMOS in an NWell strip further out. The
reference decode sits below the p side's switches. Nets that both sides use cross below the array on Metal4.

The array: the 70 units of Cs1p (10), Ci1p (25), Cs1n (10) and Ci1n (25), each its own cap_cmim instance,
on a 7 x 11 core with its 7 spare sites as dummies, inside a ring of dummy units (9 x 13 in all). Every group
is mirror-symmetric about the vertical axis, and the rows are chosen so that all four groups have their
centroid at the array's centre (checked below): a gradient in any direction moves each capacitor alike, and
c1 = Cs1/Ci1 with it. A unit's two plates leave downwards into the gap below its row: the bottom plate
(Metal5) by a tab, the top plate (TopMetal1) by a tab onto a TopVia1 and a Metal5 island; both drop by Via4 to
Metal4 tracks in the gap, which run to the p side's channel (p nets) or the n side's (n nets). Dummies have both
plates on vss.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import Band, Cell, Strip  # noqa: E402

PORTS = ("inp inn refp refn pol polb d db p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vcmi up un vgp vgn x1p x1n "
         "vdda vss").split()

# transmission gates of each side: (NMOS (drain, gate, source, width), PMOS (drain, gate, source, width), ng)
SIDE_P = [
    (("inp", "polb", "up", 4000), ("inp", "pol", "up", 8000), 2),       # XMXA1, XMXA2: pol = 0, inp -> up
    (("inn", "pol", "up", 4000), ("inn", "polb", "up", 8000), 2),       # XMXD1, XMXD2: pol = 1, inn -> up
    (("up", "p1", "ap", 2000), ("up", "p1b", "ap", 4000), 1),           # XMS1PN/PP: input switch
    (("refp", "selp", "ap", 2000), ("refp", "selpb", "ap", 4000), 1),   # XMR1PN/PP: refp when d = 1
    (("refn", "seln", "ap", 2000), ("refn", "selnb", "ap", 4000), 1),   # XMR2PN/PP: refn when db = 1
    (("vcmi", "p1e", "bp", 1000), ("vcmi", "p1eb", "bp", 2000), 1),     # XMS2PN/PP: top plate to vcmi
    (("vgp", "p2e", "bp", 1000), ("vgp", "p2eb", "bp", 2000), 1),       # XMS3PN/PP: top plate to vgp
    (("vgp", "rst", "x1p", 1000), ("vgp", "rstb", "x1p", 2000), 1),     # XMRSPN/PP: reset of Ci1p
]
SIDE_N = [
    (("inn", "polb", "un", 4000), ("inn", "pol", "un", 8000), 2),       # XMXB1, XMXB2
    (("inp", "pol", "un", 4000), ("inp", "polb", "un", 8000), 2),       # XMXC1, XMXC2
    (("un", "p1", "an", 2000), ("un", "p1b", "an", 4000), 1),           # XMS1NN/NP
    (("refn", "selp", "an", 2000), ("refn", "selpb", "an", 4000), 1),   # XMR1NN/NP
    (("refp", "seln", "an", 2000), ("refp", "selnb", "an", 4000), 1),   # XMR2NN/NP
    (("vcmi", "p1e", "bn", 1000), ("vcmi", "p1eb", "bn", 2000), 1),     # XMS2NN/NP
    (("vgn", "p2e", "bn", 1000), ("vgn", "p2eb", "bn", 2000), 1),       # XMS3NN/NP
    (("vgn", "rst", "x1n", 1000), ("vgn", "rstb", "x1n", 2000), 1),     # XMRSNN/NP
]
# reference decode (p side): (band, NMOS devices, PMOS devices, NMOS fingers, PMOS fingers, NMOS and PMOS finger
# widths); a NAND3's NMOS are one strip of three fingers in series, its PMOS one strip of three in parallel
INV_N, INV_P = 600, 1200
NAND_N, NAND_P = 1200, 600
LOGIC = [
    ("inv_d", {"n": ("dn", "d", "vss")}, {"p": ("dn", "d", "vdda")}, ["n"], ["p"], INV_N, INV_P),          # XMI1N/P
    ("inv_db", {"n": ("dbn", "db", "vss")}, {"p": ("dbn", "db", "vdda")}, ["n"], ["p"], INV_N, INV_P),    # XMI2N/P
    ("nand_p", {"a": ("selpb", "p2", "na1"), "b": ("na1", "d", "na2"), "c": ("na2", "dbn", "vss")},     # XMN3A-C
     {"a": ("selpb", "p2", "vdda"), "b": ("selpb", "d", "vdda"), "c": ("selpb", "dbn", "vdda")},         # XMP3A-C
     ["a", "b", "c"], ["a", "b", "c"], NAND_N, NAND_P),
    ("inv_selp", {"n": ("selp", "selpb", "vss")}, {"p": ("selp", "selpb", "vdda")}, ["n"], ["p"], INV_N, INV_P),
    ("nand_n", {"a": ("selnb", "p2", "nb1"), "b": ("nb1", "db", "nb2"), "c": ("nb2", "dn", "vss")},     # XMN4A-C
     {"a": ("selnb", "p2", "vdda"), "b": ("selnb", "db", "vdda"), "c": ("selnb", "dn", "vdda")},         # XMP4A-C
     ["a", "b", "c"], ["a", "b", "c"], NAND_N, NAND_P),
    ("inv_seln", {"n": ("seln", "selnb", "vss")}, {"p": ("seln", "selnb", "vdda")}, ["n"], ["p"], INV_N, INV_P),
]
INTERNAL = {"na1", "na2", "nb1", "nb2"}

# ---- the capacitor array
UNIT = 5720          # cap_cmim unit, 5.72 um square (50.0 fF)
PITCH_X = 7520       # Metal5 plates 6.92 um, 0.6 um apart
PITCH_Y = 15100      # 8.18 um gap below each row for the plates' tabs and fifteen Metal4 tracks
GROUP = {"Sp": ("bp", "ap"), "Ip": ("vgp", "x1p"), "Sn": ("bn", "an"), "In": ("vgn", "x1n"), "D": ("vss", "vss")}
SIDE_OF = {"bp": "p", "ap": "p", "vgp": "p", "x1p": "p", "bn": "n", "an": "n", "vgn": "n", "x1n": "n", "vss": "both"}
# pairs x = 1..5 of each core row y (mirrored to -x); the axis x = 0 holds Ip at y = 2, In at y = -2
CORE = {
    3: ["Sn", "Ip", "In", "Ip", "In"],
    2: ["Ip", "In", "Sp", "In", "Ip"],
    1: ["In", "Sp", "Ip", "Sn", "In"],
    0: ["Sp", "Ip", "Sn", "In", "D"],
    -1: ["In", "Sn", "Ip", "Sp", "Ip"],
    -2: ["Ip", "In", "Sp", "In", "Ip"],
    -3: ["Sn", "In", "Ip", "In", "Ip"],
}
AXIS = {2: "Ip", -2: "In"}
# Metal4 tracks in each gap, from the bottom. A vss shield stands between any two plates' tracks that must not
# couple: a top plate (bp, vgp) beside a bottom plate (ap, x1p) would add to Cs1 or Ci1, and ap beside x1p couples
# the output into the sampling plate while it floats (d = db); bp beside vgp is left (they are joined in p2).
# The n side's order mirrors the p side's, so that each net of a pair has the same neighbours.
SLOTS = ["vss", "x1p", "vss", "ap", "vss", "bp", "vgp", "vss", "vgn", "bn", "vss", "an", "vss", "x1n", "vss"]


def array_plan():
    """{(column 0..12, row 0..8): group}; the core is columns 1..11, rows 1..7."""
    plan = {}
    for c in range(13):
        for r in range(9):
            x, y = c - 6, r - 4
            if not (1 <= c <= 11 and 1 <= r <= 7):
                plan[(c, r)] = "D"
            elif x == 0:
                plan[(c, r)] = AXIS.get(y, "D")
            else:
                plan[(c, r)] = CORE[y][abs(x) - 1]
    counts = {g: sum(1 for v in plan.values() if v == g) for g in GROUP}
    if (counts["Sp"], counts["Sn"], counts["Ip"], counts["In"]) != (10, 10, 25, 25):
        raise ValueError(f"unit counts {counts}")
    for g in ("Sp", "Ip", "Sn", "In"):
        sx = sum(c - 6 for (c, r), v in plan.items() if v == g)
        sy = sum(r - 4 for (c, r), v in plan.items() if v == g)
        if sx or sy:
            raise ValueError(f"{g} is off the common centroid by ({sx}, {sy}) unit pitches in sum")
    return plan


def unit(cell, name, x, y, top, bottom, track_y):
    """One array unit with its MIM's lower left corner at (x, y); plates down to their tracks in the gap."""
    cell.place(name, x, y)
    ends = []
    # bottom plate: Metal5 tab at the lower left
    bx = x + 300
    cell.rect("metal5", bx - 145, track_y[bottom] - 145, bx + 145, y - 600, bottom)
    cell.rect("via4", bx - kit.VIA // 2, track_y[bottom] - kit.VIA // 2, bx + kit.VIA // 2, track_y[bottom] + kit.VIA // 2)
    ends.append((bottom, bx))
    # top plate: TopMetal1 tab down to a TopVia1 on a Metal5 island 0.24 um below the plate
    tx = x + UNIT - 1200
    tv = y - 600 - 240 - 310
    cell.rect("topmetal1", tx - 820, tv - 630, tx + 820, y + 1000, top)
    cell.rect("topvia1", tx - 210, tv - 210, tx + 210, tv + 210)
    lo = min(track_y[top] - 145, tv - 310)
    cell.rect("metal5", tx - 310, lo, tx + 310, tv + 310, top)
    cell.rect("via4", tx - kit.VIA // 2, track_y[top] - kit.VIA // 2, tx + kit.VIA // 2, track_y[top] + kit.VIA // 2)
    ends.append((top, tx))
    return ends


def draw(out):
    out = Path(out)
    plan = array_plan()
    specs = {"cmim_unit": ("cmim", {"w": f"{UNIT / 1000:.3f}u", "l": f"{UNIT / 1000:.3f}u"})}
    tgs = {}
    for side, rows in (("p", SIDE_P), ("n", SIDE_N)):
        for i, (nm, pm, ng) in enumerate(rows):
            d, g, s, w = nm
            n_strip = Strip("n", w // ng, 450, ["x"] * ng, {"x": (d, g, s)}, {g: "bottom"})
            d, g, s, w = pm
            p_strip = Strip("p", w // ng, 400, ["x"] * ng, {"x": (d, g, s)}, {g: "bottom2"})
            tgs[(side, i)] = (n_strip, p_strip)
    logic = {}
    top = 2700  # logic columns reach up to here, for five track sites above the diffusion
    for name, ndev, pdev, nf, pf, wn, wp in LOGIC:
        order = ["bottom", "bottom2", "bottom3"]
        gates = {}
        for f in nf:
            gates.setdefault(ndev[f][1], order[len(gates)])
        n_strip = Strip("n", wn, 450, nf, ndev, gates, reach=top - wn)
        p_strip = Strip("p", wp, 400, pf, pdev, {pdev[f][1]: gates[pdev[f][1]] for f in pf}, reach=top - wp)
        logic[name] = (n_strip, p_strip)
    for pair in [*tgs.values(), *logic.values()]:
        for st in pair:
            specs[st.name] = st.pcell
    kit.make_devices(specs, out / "int1_sc_devices.gds", out / "pcell_tmp")
    import gdstk
    lib = {c.name: c for c in gdstk.read_gds(str(out / "int1_sc_devices.gds")).cells}
    cell = Cell("int1_sc", lib)

    # ---- geometry: array at the origin, channels beside it
    ax0, ay0 = 0, 0
    array_left, array_right = ax0 - 600, ax0 + 12 * PITCH_X + UNIT + 600
    left_nets = ["d", "db", "p2", "dn", "dbn", "selp", "selpb", "seln", "selnb", "vdda", "refp", "p1", "p1b",
                 "p1e", "p1eb", "p2e", "p2eb", "rst", "rstb", "pol", "polb", "refn", "inp", "vss", "inn", "up",
                 "ap", "x1p", "vcmi", "bp", "vgp"]
    right_nets = ["vgn", "bn", "vcmi", "x1n", "an", "un", "inn", "vss", "inp", "refn", "polb", "pol", "rstb", "rst",
                  "p2eb", "p2e", "p1eb", "p1e", "p1b", "p1", "refp", "vdda", "selnb", "seln", "selpb", "selp"]
    calm = {"vss", "vdda", "vcmi", "refp", "refn"}
    alike = [{"d", "db", "p2", "dn", "dbn", "selp", "selpb", "seln", "selnb", "p1", "p1b", "p1e", "p1eb", "p2e",
              "p2eb", "rst", "rstb", "pol", "polb"}]
    width_l = cell.channel(left_nets, 0, calm, alike, name="left")
    shift = array_left - 2500 - width_l
    for net in cell.trunks["left"]:
        cell.trunks["left"][net] += shift
    xl0 = min(cell.trunks["left"].values())
    xr0 = array_right + 2500
    cell.channel(right_nets, xr0, calm, alike, name="right")
    xr1 = max(cell.trunks["right"].values())

    # ---- array units and their gap tracks
    for r in range(9):
        gy = ay0 + r * PITCH_Y - PITCH_Y + UNIT + 600 + 600  # 0.6 um above the row below's plates
        track_y = {net: gy + SLOTS.index(net) * 500 for net in SLOTS}  # a dummy's plates land on the lowest vss
        for i, net in enumerate(SLOTS):
            if net == "vss":  # shields, joined to vss in both channels
                cell.bridge("vss", gy + i * 500)
        reach = {}
        for c in range(13):
            top_net, bottom_net = GROUP[plan[(c, r)]]
            for net, x in unit(cell, "cmim_unit", ax0 + c * PITCH_X, ay0 + r * PITCH_Y, top_net, bottom_net, track_y):
                reach.setdefault(net, []).append(x)
        for net, xs in reach.items():
            if net == "vss":
                continue
            if SIDE_OF[net] in ("p", "both"):
                cell.to_trunk(net, track_y[net], max(xs) + 145, layer="metal4", channel="left")
            if SIDE_OF[net] in ("n", "both"):
                cell.to_trunk(net, track_y[net], min(xs) - 145, layer="metal4", channel="right")

    # ---- switch bands, mirrored; decode below the p side's
    nmax = max(st.width for pair in [*tgs.values(), *logic.values()] for st in pair[:1])
    wells = {"left": [], "right": []}
    active = []

    def p_side_columns(n_strip, p_strip):
        """x of the p side's columns, from the array outwards: substrate tie, NMOS strip (right-aligned to the
        tie), PMOS strip (in a column as wide as the widest NMOS, 2.6 um on), NWell tie."""
        tie_p = xl0 - 1500 - 360
        xn = tie_p - 600 - n_strip.width
        xp = tie_p - 600 - nmax - 2600 - p_strip.width
        tie_n = xp - 600 - 360
        return tie_p, xn, xp, tie_n

    def tg_band(side, i, y):
        """From the channel outwards: substrate tie, NMOS, PMOS (in the side's NWell strip), NWell tie.
        Tracks: source and drain on the NMOS's diffusion (the PMOS's is taller), the NMOS gate on the first bar
        below, the PMOS gate on the second, vss below them, vdda above."""
        n_strip, p_strip = tgs[(side, i)]
        if side == "p":
            band = Band(cell, y + 2600, channel="left", toward="right")
            tie_p, xn, xp, tie_n = p_side_columns(n_strip, p_strip)
        else:
            band = Band(cell, y + 2600, channel="right", toward="left")
            tie_p = xr1 + 1500
            xn = tie_p + 360 + 600
            xp = xn + nmax + 2600
            tie_n = xp + p_strip.width + 600
        band.tie("p", tie_p, -2500, n_strip.wf, "vss")
        band.strip(n_strip, xn)
        band.strip(p_strip, xp)
        band.tie("n", tie_n, 0, p_strip.wf + 1000, "vdda")
        d, g, s = n_strip.devices["x"]
        band.track(s, 250)
        band.track(d, n_strip.wf - 250)
        band.track(g, n_strip.bar_y("bottom"))
        band.track(p_strip.devices["x"][1], p_strip.bar_y("bottom2"))
        band.track("vss", -2200)
        band.track("vdda", p_strip.wf + 700)
        high = band.close()
        wells["left" if side == "p" else "right"].append((min(xp, tie_n) - 1000, band.y - 1000, max(xp + p_strip.width, tie_n + 360) + 1000, band.y + p_strip.wf + 1000 + 1000))
        active.append((min(tie_p, tie_n, xp), band.low, max(tie_p + 360, tie_n + 360, xn + n_strip.width), band.high))
        return high

    def logic_band(name, y):
        """As a switch band; the columns reach 2.7 um up for the output, vss and vdda tracks, and the gates of
        each input sit on their own bar below (first, second, third), joining NMOS and PMOS."""
        n_strip, p_strip = logic[name]
        band = Band(cell, y + 2600, channel="left", toward="right")
        tie_p, xn, xp, tie_n = p_side_columns(n_strip, p_strip)
        band.tie("p", tie_p, 0, top, "vss")
        band.strip(n_strip, xn)
        band.strip(p_strip, xp)
        band.tie("n", tie_n, 0, top, "vdda")
        out_net = next(net for net in n_strip.columns if net not in ("vss", *INTERNAL))
        band.track("vss", 300)
        band.track(out_net, 1300)
        band.track("vdda", 2300)
        for net, side in n_strip.sides.items():
            band.track(net, n_strip.bar_y(side))
        high = band.close(internal=INTERNAL)
        wells["left"].append((tie_n - 1000, band.y - 1000, xp + p_strip.width + 1000, band.y + top + 1000))
        active.append((tie_n, band.low, tie_p + 360, band.high))
        return high

    # decode bands from the array's lowest gap upwards on the p side, then the switch bands on both sides
    y = y_logic_bottom = ay0 - PITCH_Y + UNIT + 1200
    for name, *_ in LOGIC:
        y = logic_band(name, y) + 700
    for i in reversed(range(len(SIDE_P))):
        y = max(tg_band("p", i, y), tg_band("n", i, y)) + 700

    # ---- wells, thick oxide
    for side, boxes in wells.items():
        cell.rect("nwell", min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
    left_active = [a for a in active if a[0] < ax0]
    right_active = [a for a in active if a[0] > ax0]
    for boxes in (left_active, right_active):
        cell.rect("tgo", min(b[0] for b in boxes) - 1500, min(b[1] for b in boxes) - 1500,
                  max(b[2] for b in boxes) + 1500, max(b[3] for b in boxes) + 1500)

    # ---- nets of both sides join below the array on Metal4
    shared = ["inp", "vss", "inn", "vdda", "refp", "vcmi", "refn", "p1", "p1b", "p1e", "p1eb", "p2e", "p2eb", "rst",
              "rstb", "pol", "polb", "selp", "selpb", "seln", "selnb"]
    by = y_logic_bottom - 3000
    for i, net in enumerate(shared):
        cell.bridge(net, by - i * 1000)

    # p2b is a port of the subcircuit that no device of this cell uses: a labelled pin on Metal3
    px = xl0 - 3000
    cell.rect("metal3", px - 130, by - 300, px + 130, by + 300, "p2b")
    cell.label("metal3", "p2b", px, by)
    cell.draw_trunks([p for p in PORTS if p != "p2b"])
    return kit.write_cell(cell, "int1_sc", out)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/layout")
    print(f"wrote {draw(parser.parse_args().out)}")

"""Layout of cells/ota.spice (subcircuit ota): build/layout/ota.gds.

    python3 layout/ota.py [--out build/layout]

Floor plan, bottom to top, right of a channel of Metal3 trunks (one per net, ports labelled on them):
  CMFB capacitors Cs (8.2 um) and Cr (5.8 um), their Metal4 tracks below them;
  the CMFB switches, one band each: transmission gates with the NMOS left of the PMOS (their own NWell strip),
  then the single NMOS switches;
  M4a/M4b/M5a/M5b: one strip, fingers split in two (2 x 5.315 um for each 10.63 um device), order
  d A B C D D C B A d (A = M4a, B = M4b, C = M5a, D = M5b): every device, each side (fn: A, B; fp: C, D) and
  each gate half (vbn: A, C; cmctl: B, D) centred on the strip's middle; dummies at both ends on vss;
  M6, M7 side by side;
  M1/M2 in their own NWell (bulk = tail): one strip of units of two fingers sharing a drain, units
  A B B A B A A B (A = M1, B = M2), 8 fingers of 8 um each as in the schematic, common centroid, a dummy finger
  at each end on tail; inp's gates joined above, inn's below;
  M3 (tail source), M8 and M9 side by side, then M10/M11 as a 2-D common centroid of two strips,
  d A B B A A B d over d B A A B B A d (A = M10, B = M11; 6 fingers of 5.5 um a device against the schematic's
  3 of 11 um: with 3 fingers a device no arrangement has a common centroid); the end dummies sit on the drain
  of their neighbour, pn and pp alike, so both drains see the same diffusion.
The rest is placed plainly. Every strip has well ties at both ends.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import Band, Cell, Strip  # noqa: E402

PORTS = "inp inn outp outn cmsense cmctl vcmo vbp vbcp vbcn vbn p1 p1b p2 p2b cmrst cmrstb vdda vss".split()
INNER = "tail fn fp pn pp sap san rpa rpb rna rnb".split()

# devices of cells/ota.spice: name -> (drain, gate, source)
DEV = {
    "M1": ("fn", "inp", "tail"), "M2": ("fp", "inn", "tail"), "M3": ("tail", "vbp", "vdda"),
    "M4a": ("fn", "vbn", "vss"), "M4b": ("fn", "cmctl", "vss"), "M5a": ("fp", "vbn", "vss"), "M5b": ("fp", "cmctl", "vss"),
    "M6": ("outn", "vbcn", "fn"), "M7": ("outp", "vbcn", "fp"), "M8": ("outn", "vbcp", "pn"), "M9": ("outp", "vbcp", "pp"),
    "M10": ("pn", "vbp", "vdda"), "M11": ("pp", "vbp", "vdda"),
}
# CMFB switches: (NMOS (drain, gate, source, w), PMOS (drain, gate, source, w) or None); l = 0.45 / 0.40 um
SWITCHES = [
    (("sap", "cmrstb", "outp", 2000), ("sap", "cmrst", "outp", 4000)),      # xstpn, xstpp
    (("san", "cmrstb", "outn", 2000), ("san", "cmrst", "outn", 4000)),      # xstnn, xstnp
    (("sap", "cmrst", "vcmo", 1000), ("sap", "cmrstb", "vcmo", 2000)),      # xsrstpn, xsrstpp
    (("san", "cmrst", "vcmo", 1000), ("san", "cmrstb", "vcmo", 2000)),      # xsrstnn, xsrstnp
    (("rpa", "p2", "vcmo", 1000), ("rpa", "p2b", "vcmo", 2000)),        # xsrp2n, xsrp2p
    (("rna", "p2", "vcmo", 1000), ("rna", "p2b", "vcmo", 2000)),        # xsrn2n, xsrn2p
    (("rpa", "p1", "sap", 1000), ("rpa", "p1b", "sap", 2000)),          # xsrp1n, xsrp1p
    (("rna", "p1", "san", 1000), ("rna", "p1b", "san", 2000)),          # xsrn1n, xsrn1p
    (("cmsense", "cmrst", "vbn", 1000), None),                            # xsrstc
    (("rpb", "p2", "vbn", 1000), None),                                 # xsrpbn
    (("rnb", "p2", "vbn", 1000), None),                                 # xsrnbn
    (("rpb", "p1", "cmsense", 1000), None),                             # xsrpsn
    (("rnb", "p1", "cmsense", 1000), None),                             # xsrnsn
]
# CMFB capacitors: (top plate, bottom plate, side in nm); cap_cmim's first node is its top plate
CAPS = [("sap", "cmsense", 8200), ("san", "cmsense", 8200), ("rpa", "rpb", 5800), ("rna", "rnb", 5800)]

GAP = 700          # between the extents of two bands in one well
WELL_GAP = 3000    # where the well changes (NW.b1 1.8 um between NWells of two nets; N+ and ties 0.62 from an NWell)
TIE_GAP = 600      # diffusion to a tie's diffusion
TIE_W = 360


def strips():
    """Every strip of the cell: {key: Strip}."""
    s = {}
    s["pair"] = Strip("p", 8000, 1000, ["dummy"] + [d for u in "ABBABAAB" for d in (("M1",) * 2 if u == "A" else ("M2",) * 2)]
                      + ["dummy"], DEV, {"inp": "top", "inn": "bottom"}, dummy_side="top")
    row = {"A": "M10", "B": "M11"}
    s["load1"] = Strip("p", 5500, 2000, ["dummy"] + [row[c] for c in "ABBAAB"] + ["dummy"], DEV, {"vbp": "top"}, dummy_side="bottom")
    s["load2"] = Strip("p", 5500, 2000, ["dummy"] + [row[c] for c in "BAABBA"] + ["dummy"], DEV, {"vbp": "top"}, dummy_side="bottom")
    s["M8"] = Strip("p", 9000, 1000, ["M8"] * 3, DEV, {"vbcp": "top"})
    s["M9"] = Strip("p", 9000, 1000, ["M9"] * 3, DEV, {"vbcp": "top"})
    s["M3"] = Strip("p", 11000, 2000, ["M3"] * 7, DEV, {"vbp": "top"})
    s["M6"] = Strip("n", 9900, 450, ["M6"], DEV, {"vbcn": "top"})
    s["M7"] = Strip("n", 9900, 450, ["M7"], DEV, {"vbcn": "top"})
    sink = {"A": "M4a", "B": "M4b", "C": "M5a", "D": "M5b"}
    s["sinks"] = Strip("n", 5315, 2000, ["dummy"] + [sink[c] for c in "ABCDDCBA"] + ["dummy"], DEV,
                       {"vbn": "top", "cmctl": "bottom"}, dummy_side="top")
    for i, (nmos, pmos) in enumerate(SWITCHES):
        d, g, src, w = nmos
        s[f"sw{i}n"] = Strip("n", w, 450, ["x"], {"x": (d, g, src)}, {g: "bottom"})
        if pmos:
            d, g, src, w = pmos
            s[f"sw{i}p"] = Strip("p", w, 400, ["x"], {"x": (d, g, src)}, {g: "top"})
    return s


def draw(out):
    out = Path(out)
    s = strips()
    specs = {st.name: st.pcell for st in s.values()}
    for _, _, side in CAPS:
        specs[f"cmim_{side}"] = ("cmim", {"w": f"{side / 1000:.3f}u", "l": f"{side / 1000:.3f}u"})
    kit.make_devices(specs, out / "ota_devices.gds", out / "pcell_tmp")
    import gdstk
    lib = {c.name: c for c in gdstk.read_gds(str(out / "ota_devices.gds")).cells}
    cell = Cell("ota", lib)

    # Trunk order: the clocks together between the supplies; each signal pair mirrored about a calm line or
    # about its partner, so that both halves see the same neighbours (fn beside outn as fp beside outp).
    nets = ["vss", "cmrst", "cmrstb", "p1", "p1b", "p2", "p2b", "vdda",
            "sap", "rpa", "rpb", "cmsense", "cmctl", "rnb", "rna", "san", "vcmo",
            "outn", "fn", "vbn", "fp", "outp", "vbcn", "inp", "tail", "inn", "vbcp", "pn", "vbp", "pp"]
    assert sorted(nets) == sorted(PORTS + INNER), "every net of the subcircuit has one trunk"
    calm = {"vss", "vdda", "vbp", "vbcp", "vbcn", "vbn", "vcmo"}
    alike = [{"cmrst", "cmrstb", "p1", "p1b", "p2", "p2b"}, {"cmsense", "cmctl"}]
    right = cell.channel(nets, 0, calm, alike)
    x0 = right + 1500                     # left ties
    xs = x0 + TIE_W + TIE_GAP             # strips start here
    wells = {"vdda": [], "tail": []}      # NWell boxes to draw (x0, y0, x1, y1)
    active = []                           # extents of everything under the thick-oxide marker

    # ---- capacitors, their Metal4 tracks below them
    # plate tracks 1.5 um apart (three times the routing pitch): the plates of each pair see alike neighbours
    track_nets = ["rpb", "rpa", "sap", "cmsense", "san", "rna", "rnb"]
    tracks = {net: 300 + i * 1500 for i, net in enumerate(track_nets)}
    y_cap = tracks[track_nets[-1]] + 3500
    x = xs + 1000
    for top, bottom, side in CAPS:
        kit.mim(cell, f"cmim_{side}", side, x, y_cap, top, bottom, tracks)
        x += side + 1200 + 2000
    y = y_cap + 8200 + 600 + 2500

    # ---- CMFB switches
    def switch_band(y, i):
        n = s[f"sw{i}n"]
        p = s.get(f"sw{i}p")
        band = Band(cell, y + 1400)
        band.tie("p", x0 - 0, -1400, n.wf, "vss")
        xn = band.strip(n, xs)
        d, g, src = n.devices["x"]
        if p:
            xp = xn + 2600
            band.strip(p, xp)
            tie_x = xp + p.width + TIE_GAP
            band.tie("n", tie_x, 0, p.wf + 1400, "vdda")
        band.track(src, 250)
        band.track(d, n.wf - 250)
        band.track(g, n.bar_y("bottom"))
        band.track("vss", -1100)
        if p:
            band.track(p.devices["x"][1], p.bar_y("top"))
            band.track("vdda", p.wf + 1100)
            wells["vdda"].append((xp - 1000, band.y - 700, tie_x + TIE_W + 1000, band.y + p.wf + 1400 + 700))
        active.append((x0, band.low, xn + 8000, band.high))
        return band.close()

    for i in reversed(range(len(SWITCHES))):
        y = switch_band(y, i) + GAP

    # ---- folding sinks M4/M5 (one strip), then the NMOS cascodes M6, M7
    def nmos_band(y, keys, track_ys, gate_tracks):
        band = Band(cell, y + 800)
        first = s[keys[0]]
        x = xs
        wf = min(s[k].wf for k in keys)
        band.tie("p", x0, 0, wf, "vss")
        for k in keys:
            x = band.strip(s[k], x) + 1000
        band.tie("p", x - 1000 + TIE_GAP, 0, wf, "vss")
        for net, ty in track_ys.items():
            band.track(net, ty)
        for net, side in gate_tracks.items():
            band.track(net, first.bar_y(side))
        active.append((x0, band.low, x + TIE_W, band.high))
        return band.close()

    y = nmos_band(y + GAP, ["sinks"], {"vss": 900, "fn": 2650, "fp": 4400}, {"vbn": "top", "cmctl": "bottom"}) + GAP
    y = nmos_band(y, ["M6", "M7"], {"fn": 1000, "outn": 2500, "vss": 4950, "fp": 7400, "outp": 8900}, {"vbcn": "top"})
    y += WELL_GAP

    # ---- PMOS bands
    def pmos_band(y, keys, track_ys, gate_tracks, bulk, well):
        band = Band(cell, y + 800)
        first = s[keys[0]]
        wf = min(s[k].wf for k in keys)
        band.tie("n", x0, 0, wf, bulk)
        x = xs
        for k in keys:
            x = band.strip(s[k], x) + 1000
        band.tie("n", x - 1000 + TIE_GAP, 0, wf, bulk)
        for net, ty in track_ys.items():
            band.track(net, ty)
        for net, side in gate_tracks.items():
            band.track(net, first.bar_y(side))
        wells[well].append((x0 - 1000, band.y - 1000, x + TIE_W + 1000, band.y + wf + 1000))
        active.append((x0, band.low, x + TIE_W, band.high))
        return band.close()

    y = pmos_band(y, ["pair"], {"tail": 1000, "fn": 4000, "fp": 7000}, {"inp": "top", "inn": "bottom"}, "tail", "tail")
    y += WELL_GAP
    y = pmos_band(y, ["M3"], {"tail": 2000, "vdda": 9000}, {"vbp": "top"}, "vdda", "vdda") + GAP
    y = pmos_band(y, ["M8", "M9"], {"pn": 900, "outn": 2700, "vdda": 4500, "pp": 6300, "outp": 8100}, {"vbcp": "top"}, "vdda", "vdda") + GAP
    y = pmos_band(y, ["load1"], {"pn": 1000, "vdda": 2750, "pp": 4500}, {"vbp": "top"}, "vdda", "vdda") + GAP
    y = pmos_band(y, ["load2"], {"pn": 1000, "vdda": 2750, "pp": 4500}, {"vbp": "top"}, "vdda", "vdda")

    # ---- wells and the thick-oxide marker
    for net, boxes in wells.items():
        if net == "vdda":
            main = [b for b in boxes if b[0] < xs]
            side = [b for b in boxes if b[0] >= xs]
            for group in (main, side):
                if group:
                    cell.rect("nwell", min(b[0] for b in group), min(b[1] for b in group), max(b[2] for b in group), max(b[3] for b in group))
        else:
            for b in boxes:
                cell.rect("nwell", *b)
    cell.rect("tgo", x0 - 1500, min(a[1] for a in active) - 1500, max(a[2] for a in active) + 1500, max(a[3] for a in active) + 1500)

    cell.draw_trunks(PORTS)
    return kit.write_cell(cell, "ota", out)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/layout")
    print(f"wrote {draw(parser.parse_args().out)}")

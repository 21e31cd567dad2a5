"""Drawing routines for tempbridge's hand-placed layouts on IHP SG13G2 (sg13_hv devices, cap_cmim).

Devices come from the kit's PCells (pmosHV, nmosHV, cmim), made by KLayout's Python one at a time and copied
into plain cells; gdstk places and wires them. Coordinates are integers in nm (the kit's grid is 5 nm).

Wiring is by hand, in one pattern for every cell:
- a band is one or more MOS strips side by side, their diffusions bottom-aligned; each net of the band has a
  horizontal Metal2 track at a y of its own, dropped by Via1 onto the Metal1 of each source/drain column of that
  net, or onto the Metal1 over a gate bar;
- gate fingers of one net on one side of a strip are joined by a poly bar above (top) or below (bottom) the
  diffusion; dummy fingers at the ends have their gate, source and drain on the net of their neighbouring column;
- every track runs to a vertical Metal3 trunk of its net in a channel beside the bands (Via2);
- MIM plates reach their trunks by Metal4 tracks (Via3).
Each band carries its own well ties. A small check in `Cell.check` refuses two nets' shapes that touch or come
closer than a layer's spacing on the same routing layer, so a slip in the script stops the build.
"""

import datetime
import math
import os
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

import gdstk

# GDS layers of SG13G2 (layer, datatype)
L = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "mim": (36, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
STAMP = datetime.datetime(2026, 1, 1)  # a fixed GDS time stamp: the same script writes the same file
PIN = 2  # datatype of a metal's pin shapes and port labels
# minimum spacing between shapes of two nets, per routing layer (nm): M1.b, M2.b.., TM1.b; MIM plates by MIM.b
SPACE = {"metal1": 180, "metal2": 210, "metal3": 210, "metal4": 210, "metal5": 210, "topmetal1": 1640,
         "gatpoly": 180}

TRACK = 260       # width of Metal2..4 tracks and Metal3 trunks
PITCH = 500       # track pitch (260 + 240: M2.e for lines wider than 0.39 does not apply)
TRUNK_PITCH = 560
VIA = 190         # Via1..Via4
CONT = 160
BAR = 400         # poly bar height (a Cont needs 0.30 with Cnt.d)
BAR_GAP = 400     # diffusion edge to the bar (the PCell's 0.18 end cap + Gat.b 0.18, rounded up)
STRIP = 260       # Metal1 laid over each source/drain column (the PCell's is 0.16, too narrow for a Via1)


def um(nm):
    return nm / 1000.0


# ---------------------------------------------------------------------------------------------------- PCells

def make_devices(specs, path, scratch):
    """Make each PCell variant once with KLayout, copy it into a plain cell, and write them all to path.

    specs: {cell name: (pcell, {parameter: value})}. scratch: a folder of the build for the PCell library's
    preprocessed modules (it writes them under the temporary folder by fixed names)."""
    Path(scratch).mkdir(parents=True, exist_ok=True)
    os.environ["TMPDIR"] = str(scratch)
    tempfile.tempdir = str(scratch)
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    for part in (root, root / "pycell4klayout-api/source/python"):
        if str(part) not in sys.path:
            sys.path.append(str(part))
    import pya  # noqa: E402  (the klayout package's compatibility module, which the kit's library imports)
    import sg13g2_pycell_lib  # noqa: F401,E402  (registers the library SG13_dev)

    if pya.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's PCell library SG13_dev did not register")
    layout = pya.Layout()
    layout.dbu = 0.001
    for name, (pcell, params) in specs.items():  # one at a time
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise RuntimeError(f"PCell {pcell} {params} was not made")
        plain = layout.create_cell(name)
        plain.copy_tree(variant)
        if plain.bbox().empty():
            raise RuntimeError(f"PCell {pcell} {params} came out empty")
    keep = [layout.cell(name).cell_index() for name in specs]
    for index in [c.cell_index() for c in layout.each_cell()]:
        if index not in keep:
            layout.delete_cell(index)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)


def write_cell(cell, name, out):
    """Checks the drawn cell for shorts, writes out/NAME.gds (a fixed time stamp) and out/NAME.spice, the schematic
    that LVS compares it with (drawn_schematic of cells/NAME.spice); returns the GDS's path."""
    cell.check()
    out = Path(out)
    lib = gdstk.Library(f"tempbridge_{name}", unit=1e-6, precision=1e-9)
    lib.add(cell.cell, *cell.cell.dependencies(True))
    lib.write_gds(str(out / f"{name}.gds"), timestamp=STAMP)
    drawn_schematic(Path(__file__).resolve().parent.parent / "cells" / f"{name}.spice", out / f"{name}.spice")
    return out / f"{name}.gds"


def drawn_schematic(source, target):
    """The cell's netlist as drawn: the hand-written subcircuit less its estimated wire loads (the plain
    capacitors named cw*), which the extraction replaces. Everything else is copied line for line."""
    lines = Path(source).read_text().splitlines(keepends=True)
    kept = [line for line in lines if not (line[:2].lower() == "cw" and len(line.split()) == 4)]
    if len(kept) == len(lines):
        raise RuntimeError(f"{source} has no wire loads (cw*): is it already the drawn netlist?")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("* " + Path(source).name + " less its estimated wire loads (cw*), for layout versus schematic\n" + "".join(kept))


# ---------------------------------------------------------------------------------------------------- cell

class Cell:
    """A gdstk cell with every routing shape tagged by its net, so that shorts in the script are caught."""

    def __init__(self, name, library):
        self.cell = gdstk.Cell(name)
        self.lib = library
        self.shapes = defaultdict(list)  # layer -> [(x0, y0, x1, y1, net)]
        self.trunks = defaultdict(dict)  # channel -> {net: x of its Metal3 trunk}
        self.taps = defaultdict(list)  # (channel, net) -> [y of a Via2 or Via3 onto its trunk]
        self.cell_refs = []

    def rect(self, layer, x0, y0, x1, y1, net=None, datatype=None):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for value in (x0, y0, x1, y1):
            if value % 5:
                raise ValueError(f"{layer} shape off the 5 nm grid: {(x0, y0, x1, y1)}")
        number, kind = L[layer]
        self.cell.add(gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=number,
                                      datatype=kind if datatype is None else datatype))
        if layer in SPACE and datatype is None:
            self.shapes[layer].append((x0, y0, x1, y1, net))

    def via(self, layer, x, y, net, below=None, above=None):
        """A square via centred at (x, y), with the metal pads it needs on the layers below and above."""
        h = VIA // 2
        self.rect(layer, x - h, y - h, x + h, y + h)
        for metal in (below, above):
            if metal:
                self.rect(metal, x - 145, y - 145, x + 145, y + 145, net)  # 0.29 square: endcaps of 0.05 all round

    def place(self, device, x, y, rotation=0.0, x_reflection=False):
        self.cell.add(gdstk.Reference(self.lib[device], (um(x), um(y)), rotation=rotation, x_reflection=x_reflection))

    def label(self, layer, net, x, y):
        """A port: a small pin shape and its text on the metal's pin datatype, in this (top) cell."""
        number, _ = L[layer]
        self.cell.add(gdstk.rectangle((um(x - 100), um(y - 100)), (um(x + 100), um(y + 100)), layer=number, datatype=PIN))
        self.cell.add(gdstk.Label(net, (um(x), um(y)), layer=number, texttype=PIN))

    # ------------------------------------------------------------------------------------------ checks
    def check(self):
        """Raise on two nets' shapes on one layer that overlap or stand closer than the layer's spacing."""
        problems = []
        for layer, shapes in self.shapes.items():
            gap = SPACE[layer]
            named = [s for s in shapes if s[4] is not None]
            named.sort()
            for i, a in enumerate(named):
                for b in named[i + 1:]:
                    if b[0] >= a[2] + gap:
                        break
                    if a[4] == b[4]:
                        continue
                    if b[1] < a[3] + gap and a[1] < b[3] + gap:
                        dx = max(b[0] - a[2], a[0] - b[2], 0)
                        dy = max(b[1] - a[3], a[1] - b[3], 0)
                        if math.hypot(dx, dy) < gap:
                            problems.append(f"{layer}: {a[4]} {a[:4]} and {b[4]} {b[:4]}")
        if problems:
            raise RuntimeError(f"{len(problems)} shorts or spacing faults between nets:\n  " + "\n  ".join(problems[:20]))

    # ------------------------------------------------------------------------------------------ trunks
    def channel(self, nets, x0, calm=(), alike=(), name="left"):
        """Metal3 trunks, one per net in the order given, from x0 rightwards; returns the channel's right edge.

        Two neighbours are 0.3 um apart where either is calm (a supply or a bias line) or both are in one set of
        alike (the clocks, or two nets that the level above joins), and 1.2 um apart otherwise, which takes
        their coupling down about threefold."""
        x = x0
        for i, net in enumerate(nets):
            if i:
                pair = {nets[i - 1], net}
                near = bool(pair & set(calm)) or any(pair <= set(group) for group in alike)
                x += TRUNK_PITCH if near else TRUNK_PITCH + 900
            self.trunks[name][net] = x
        return x + TRACK // 2

    def to_trunk(self, net, y, x_from, layer="metal2", channel="left"):
        """A track from x_from (its far edge) to the net's trunk, with its via onto the trunk."""
        if net not in self.trunks[channel]:
            raise KeyError(f"no trunk for {net} in the {channel} channel")
        x = self.trunks[channel][net]
        h = TRACK // 2
        if x_from > x:
            left, right = x - 145, x_from
        else:
            left, right = x_from, x + 145
        self.rect(layer, left, y - h, right, y + h, net)
        via = {"metal2": "via2", "metal4": "via3"}[layer]
        self.rect(via, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        self.taps[(channel, net)].append(y)

    def bridge(self, net, y, channels=("left", "right")):
        """A Metal4 track joining the net's trunks in two channels."""
        xs = [self.trunks[c][net] for c in channels]
        self.rect("metal4", min(xs) - 145, y - TRACK // 2, max(xs) + 145, y + TRACK // 2, net)
        for c, x in zip(channels, xs):
            self.rect("via3", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
            self.taps[(c, net)].append(y)

    def draw_trunks(self, ports, label_at="top"):
        labelled = set()
        for channel, trunks in self.trunks.items():
            for net, x in trunks.items():
                if not self.taps[(channel, net)]:
                    raise RuntimeError(f"trunk {net} ({channel}) has nothing on it")
                y0, y1 = min(self.taps[(channel, net)]) - 300, max(self.taps[(channel, net)]) + 300
                self.rect("metal3", x - TRACK // 2, y0, x + TRACK // 2, y1, net)
                if net in ports and net not in labelled:
                    labelled.add(net)
                    self.label("metal3", net, x, y1 - 150 if label_at == "top" else y0 + 150)
        missing = set(ports) - labelled
        if missing:
            raise RuntimeError(f"ports with no trunk: {sorted(missing)}")


# ---------------------------------------------------------------------------------------------------- MOS strips

class Strip:
    """One multi-finger sg13_hv MOS PCell with its fingers given to devices.

    kind: "p" or "n"; wf, l: finger width and length (nm); fingers: a device name per finger ("dummy" at the
    ends); devices: {name: (drain, gate, source)}; sides: {gate net: "top" or "bottom"}; dummy_side: where the
    dummies' gate heads go."""

    def __init__(self, kind, wf, l, fingers, devices, sides, dummy_side="top", reach=0):
        if reach and any(side.startswith("top") for side in sides.values()):
            raise ValueError("columns reach up only where no gate bar is on top")
        self.kind, self.wf, self.l, self.reach = kind, wf, l, reach
        self.fingers, self.devices, self.sides, self.dummy_side = fingers, devices, sides, dummy_side
        self.pitch = 380 + l  # contact column 0.16, Cnt.f 0.11 either side, the gate
        self.columns = self._columns()
        n = len(fingers)
        self.name = f"{'pmos' if kind == 'p' else 'nmos'}hv_w{wf}_l{l}_ng{n}"
        self.pcell = ("pmosHV" if kind == "p" else "nmosHV",
                      {"w": f"{um(wf * n):.4f}u", "l": f"{um(l):.4f}u", "ng": n})
        self.width = n * self.pitch + 300  # diffusion from x = 0

    def _columns(self):
        real = [i for i, f in enumerate(self.fingers) if f != "dummy"]
        first, last = real[0], real[-1]
        for start in ("s", "d"):
            d, _, s = self.devices[self.fingers[first]]
            cols = {first: s if start == "s" else d}
            ok = True
            for f in range(first, last + 1):
                d, _, s = self.devices[self.fingers[f]]
                here = cols[f]
                if here == s:
                    cols[f + 1] = d
                elif here == d:
                    cols[f + 1] = s
                else:
                    ok = False
                    break
            if ok:
                for f in range(first):  # dummies on the left take their neighbour's net
                    cols[f] = cols[first]
                for f in range(last + 2, len(self.fingers) + 1):
                    cols[f] = cols[last + 1]
                return [cols[k] for k in range(len(self.fingers) + 1)]
        raise ValueError(f"fingers {self.fingers} cannot share diffusion")

    def column_x(self, k):
        return 150 + k * self.pitch

    def finger_x(self, f):
        return 340 + f * self.pitch  # left edge of the gate

    def gate_net(self, f):
        if self.fingers[f] == "dummy":
            return self.columns[0] if f == 0 else self.columns[-1]
        return self.devices[self.fingers[f]][1]

    def bar_y(self, side):
        """Centre of the poly bar on that side; "top2" and "bottom2" are a second bar beyond the first, for a
        third or fourth gate net of the strip."""
        step = {"top": 0, "bottom": 0, "top2": BAR + 400, "bottom2": BAR + 400, "bottom3": 2 * (BAR + 400)}[side]
        if side.startswith("top"):
            return self.wf + BAR_GAP + BAR // 2 + step
        return -BAR_GAP - BAR // 2 - step

    def used_sides(self):
        return {self.sides[self.gate_net(f)] for f, name in enumerate(self.fingers) if name != "dummy"} | (
            {self.dummy_side} if "dummy" in self.fingers else set())

    def draw(self, cell, x, y):
        """Place the PCell at (x, y) (its diffusion's lower left corner), widen its columns, draw the gate bars.

        Returns {net: [(x, y) of a Via1 site on Metal1 at a fixed y, or None for a column]}: gate sites."""
        cell.place(self.name, x, y)
        wf, l = self.wf, self.l
        for k, net in enumerate(self.columns):
            cx = x + self.column_x(k)
            cell.rect("metal1", cx - STRIP // 2, y, cx + STRIP // 2, y + wf + self.reach, net)
        sites = {}
        groups = defaultdict(list)
        for f, name in enumerate(self.fingers):
            if name == "dummy":
                continue
            net = self.gate_net(f)
            groups[(net, self.sides[net])].append(f)
        level = {"top": (1, 0), "top2": (1, 1), "bottom": (-1, 0), "bottom2": (-1, 1), "bottom3": (-1, 2)}
        for (net, side), fs in groups.items():
            for (other, other_side), others in groups.items():
                inner = level[other_side][0] == level[side][0] and level[other_side][1] < level[side][1]
                if inner and min(others) < max(fs) and min(fs) < max(others):
                    raise ValueError(f"the bar of {other} would cross the fingers of {net}")
            sites[(net, side)] = self._bar(cell, x, y, fs, side, net)
        for f, name in enumerate(self.fingers):
            if name == "dummy":
                self._dummy(cell, x, y, f)
        return sites

    def _poly_to_bar(self, cell, x, y, f, side):
        fx = x + self.finger_x(f)
        if side.startswith("top"):
            cell.rect("gatpoly", fx, y + self.wf + 180, fx + self.l, y + self.bar_y(side) + BAR // 2, self.gate_net(f))
        else:
            cell.rect("gatpoly", fx, y - 180, fx + self.l, y + self.bar_y(side) - BAR // 2, self.gate_net(f))

    def _bar(self, cell, x, y, fs, side, net):
        for f in fs:
            self._poly_to_bar(cell, x, y, f, side)
        by = y + self.bar_y(side)
        x0 = x + self.finger_x(min(fs))
        x1 = x + self.finger_x(max(fs)) + self.l
        cell.rect("gatpoly", x0, by - BAR // 2, x1, by + BAR // 2, net)
        centres = [x + self.finger_x(f) + self.l // 2 for f in fs]
        centres = [c - c % 5 for c in centres]
        for c in centres:
            cell.rect("cont", c - CONT // 2, by - CONT // 2, c + CONT // 2, by + CONT // 2)
        m0 = min(centres) - 180
        m1 = max(centres) + 180
        cell.rect("metal1", m0, by - 150, m1, by + 150, net)
        return (min(centres), by)

    def _dummy(self, cell, x, y, f):
        side = self.dummy_side
        net = self.gate_net(f)
        self._poly_to_bar(cell, x, y, f, side)
        by = y + self.bar_y(side)
        fx = x + self.finger_x(f)
        cell.rect("gatpoly", fx, by - BAR // 2, fx + self.l, by + BAR // 2, net)
        c = fx + self.l // 2
        c -= c % 5
        cell.rect("cont", c - CONT // 2, by - CONT // 2, c + CONT // 2, by + CONT // 2)
        k = 0 if f == 0 else len(self.fingers)  # the outer column
        cx = x + self.column_x(k)
        lo, hi = min(cx - STRIP // 2, c - 150), max(cx + STRIP // 2, c + 150)
        cell.rect("metal1", lo, by - 150, hi, by + 150, net)
        if side.startswith("top"):
            cell.rect("metal1", cx - STRIP // 2, y + self.wf - 10, cx + STRIP // 2, by + 150, net)
        else:
            cell.rect("metal1", cx - STRIP // 2, by - 150, cx + STRIP // 2, y + 10, net)


def tie(cell, kind, x, y0, y1, net, width=360):
    """A vertical well tie from y0 to y1 at x (left edge): kind "p" (substrate, pSD) or "n" (in an NWell)."""
    cell.rect("activ", x, y0, x + width, y1)
    if kind == "p":
        cell.rect("psd", x - 100, y0 - 100, x + width + 100, y1 + 100)
    cx = x + width // 2
    n = (y1 - y0 - 2 * 70 - CONT) // 340 + 1
    start = y0 + (y1 - y0 - (n - 1) * 340 - CONT) // 2
    start -= start % 5
    for i in range(n):
        cy = start + i * 340
        cell.rect("cont", cx - CONT // 2, cy, cx + CONT // 2, cy + CONT)
    cell.rect("metal1", cx - STRIP // 2, y0, cx + STRIP // 2, y1, net)
    return cx


class Band:
    """Strips side by side, bottom-aligned at y, with ties, and Metal2 tracks to the trunks.

    channel: the name of the channel that holds the band's trunks; toward: on which side of the band it lies.
    Each track connects every site of its net that it crosses; `close` refuses a band in which a site was left
    unconnected."""

    def __init__(self, cell, y, channel="left", toward="left"):
        self.cell, self.y, self.channel, self.toward = cell, y, channel, toward
        self.sites = defaultdict(list)  # net -> [(kind, x, y0, y1)]: a column or tie (y range) or a gate (y0 = y1)
        self.reached = set()
        self.low, self.high = y, y

    def strip(self, strip, x):
        """Place strip with its diffusion's left edge at x; returns its right edge."""
        sites = strip.draw(self.cell, x, self.y)
        for k, net in enumerate(strip.columns):
            self.sites[net].append(("column", x + strip.column_x(k), self.y, self.y + strip.wf + strip.reach))
        for (net, side), (gx, gy) in sites.items():
            self.sites[net].append(("gate", gx, gy, gy))
        for side in strip.used_sides():
            by = self.y + strip.bar_y(side)
            self.low, self.high = min(self.low, by - BAR // 2), max(self.high, by + BAR // 2)
        self.low, self.high = min(self.low, self.y - 200), max(self.high, self.y + strip.wf + strip.reach + 200)
        return x + strip.width

    def tie(self, kind, x, y0, y1, net):
        cx = tie(self.cell, kind, x, self.y + y0, self.y + y1, net)
        self.sites[net].append(("tie", cx, self.y + y0, self.y + y1))
        self.low, self.high = min(self.low, self.y + y0), max(self.high, self.y + y1)

    def track(self, net, y):
        """The net's Metal2 track at band-relative y, with a Via1 onto each of its sites that the track crosses."""
        ty = self.y + y
        xs = []
        for site in self.sites.get(net, []):
            kind, sx, y0, y1 = site
            if (kind == "gate" and y0 == ty) or (kind != "gate" and y0 + 145 <= ty <= y1 - 145):
                xs.append(sx)
                self.reached.add((net, site))
        if not xs:
            raise ValueError(f"track {net} at {ty} reaches nothing")
        for cx in xs:
            self.cell.rect("via1", cx - VIA // 2, ty - VIA // 2, cx + VIA // 2, ty + VIA // 2)
        far = max(xs) + VIA // 2 + 50 if self.toward == "left" else min(xs) - VIA // 2 - 50
        self.cell.to_trunk(net, ty, far, channel=self.channel)
        self.low, self.high = min(self.low, ty - TRACK // 2), max(self.high, ty + TRACK // 2)

    def close(self, internal=()):
        """Check that every site is on a track, but for the nets named internal (a node inside a stack of
        fingers sharing one diffusion, which needs no wire)."""
        left = [(net, site) for net, sites in self.sites.items() for site in sites
                if (net, site) not in self.reached and net not in internal]
        if left:
            raise ValueError(f"sites left unconnected: {left[:6]}")
        return self.high


# ---------------------------------------------------------------------------------------------------- MIM

def mim(cell, name, side, x, y, top_net, bottom_net, tracks, stub_x=None):
    """A cap_cmim PCell (MIM side x side nm) with its lower left MIM corner at (x, y); both plates go down on
    Metal5 stubs to Metal4 tracks at the given y's (tracks: {net: y}), and on to the trunks.

    The top plate (TopMetal1) leaves the MIM downwards on a 1.64 um TopMetal1 tab to a TopVia1 on a Metal5 island
    below the bottom plate; the bottom plate (Metal5) leaves by its own tab."""
    cell.place(name, x, y)
    # bottom plate: Metal5 is the MIM grown by 0.6 um; its tab drops from the lower left
    bx = x + 300
    cell.rect("metal5", x - 600, y - 600, x + side + 600, y + side + 600, bottom_net)
    ty = tracks[bottom_net]
    cell.rect("metal5", bx - 145, ty - 145, bx + 145, y - 600, bottom_net)
    cell.rect("via4", bx - VIA // 2, ty - VIA // 2, bx + VIA // 2, ty + VIA // 2)
    cell.to_trunk(bottom_net, ty, bx + VIA // 2 + 50, layer="metal4")
    # top plate: TopMetal1 tab from inside the MIM down past the bottom plate, TopVia1 onto a Metal5 island
    tx = x + side - 1200 if stub_x is None else stub_x
    island_top = y - 600 - 300
    tv = island_top - 110 - 210  # TopVia1 centre: the island's 0.1 enclosure under a 0.42 via
    cell.rect("topmetal1", tx - 820, tv - 210 - 420, tx + 820, y + 1000, top_net)
    cell.rect("topvia1", tx - 210, tv - 210, tx + 210, tv + 210)
    ty = tracks[top_net]
    cell.rect("metal5", tx - 310, ty - 145, tx + 310, island_top, top_net)
    cell.rect("via4", tx - VIA // 2, ty - VIA // 2, tx + VIA // 2, ty + VIA // 2)
    cell.to_trunk(top_net, ty, tx + 310, layer="metal4")
    return tv - 210 - 420

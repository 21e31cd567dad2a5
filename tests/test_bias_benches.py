"""The benches of the bias cell's CM-level buffers (review R21): benches/stability.sp and benches/bias_start.sp.

1. The stability deck opens each buffer's loop on bias_lp, its own copy of the bias cell with the three inverting
   gates on ports of their own. The copy must be cells/bias.spice's bias device for device but for those gates.
2. The deck's loop-gain lines (Middlebrook's double injection and the crossover search), taken from the deck as they
   stand, must read the known margin and crossover of a two-pole loop with finite impedance on both sides of the
   break (run in ngspice, ideal elements only; no kit).
3. bias_start holds inner nodes of the cell by name: every name must be a node of the cell, the same in both copies.
"""

import re
import subprocess

import numpy as np
import pytest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "bias.spice"
STABILITY = ROOT / "benches" / "stability.sp"
START = ROOT / "benches" / "bias_start.sp"
# the buffers' inverting gates, and the port the copy gives each
OPENED = {"xmi1": ("vcmi", "fbi"), "xmo2": ("vcmo", "fbo"), "xmc2": ("vcmc", "fbc")}


class NetlistError(ValueError):
    pass


def subckt(text, name):
    """(ports, {instance: words}) of subcircuit name; continuations joined, comments dropped."""
    ports, devices, inside, found = None, {}, False, False
    last = None
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if found:
                raise NetlistError(f"subcircuit {name} twice")
            ports, inside, found = [w.lower() for w in words[2:]], True, True
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            if words[0].startswith("+"):
                if last is None:
                    raise NetlistError(f"{name} opens with a continuation")
                devices[last] += " ".join(words)[1:].split()
                continue
            key = words[0].lower()
            if key in devices:
                raise NetlistError(f"{name}: instance {key} twice")
            devices[key] = [w.lower() for w in words]
            last = key
    if not found:
        raise NetlistError(f"no subcircuit {name}")
    if inside:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return ports, devices


def differences(cell_text, deck_text):
    """What in the deck's bias_lp is not the cell's bias with the three inverting gates opened (empty: none)."""
    ports, cell = subckt(cell_text, "bias")
    lp_ports, copy = subckt(deck_text, "bias_lp")
    out = []
    if lp_ports != ports + [OPENED[k][1] for k in ("xmi1", "xmo2", "xmc2")]:
        out.append(f"ports {lp_ports} are not {ports} + fbi fbo fbc")
    for name in sorted(set(cell) | set(copy)):
        if name not in copy or name not in cell:
            out.append(f"{name} only in {'the cell' if name in cell else 'the copy'}")
            continue
        want = list(cell[name])
        if name in OPENED:
            level, port = OPENED[name]
            if want[2] != level:
                out.append(f"{name}'s gate in the cell is {want[2]}, not the output {level}")
            want[2] = port
        if copy[name] != want:
            out.append(f"{name}: copy {' '.join(copy[name])} against {' '.join(want)}")
    return out


def test_copy_is_the_cell_with_the_gates_opened():
    assert differences(CELL.read_text(), STABILITY.read_text()) == []


def test_a_changed_size_in_the_copy_is_found():
    deck = STABILITY.read_text()
    lines = deck.splitlines()
    i = next(k for k, l in enumerate(lines) if l.startswith("xmi6 "))
    lines[i] = lines[i].replace("w=16u", "w=8u")
    d = differences(CELL.read_text(), "\n".join(lines))
    assert len(d) == 1 and d[0].startswith("xmi6")


def test_a_gate_left_closed_in_the_copy_is_found():
    deck = STABILITY.read_text().replace("xmc2 vcmc fbc sc sc", "xmc2 vcmc vcmc sc sc")
    d = differences(CELL.read_text(), deck)
    assert len(d) == 1 and d[0].startswith("xmc2")


def test_a_device_missing_from_the_copy_is_found():
    deck = "\n".join(l for l in STABILITY.read_text().splitlines() if not l.startswith("xcdmc "))
    assert differences(CELL.read_text(), deck) == ["xcdmc only in the cell"]


def test_a_cell_without_bias_fails():
    with pytest.raises(NetlistError):
        differences("* nothing\n.subckt other a b\nr1 a b 1k\n.ends\n", STABILITY.read_text())
    with pytest.raises(NetlistError):
        subckt(".subckt bias a b\nr1 a b 1k\n", "bias")


# ---- 2. the deck's loop-gain lines on a loop of known margin ----

def loop_lines(deck_text, level="vcmi"):
    """The deck's block for one buffer loop in configuration p1, as it stands."""
    start = deck_text.index(f"* loop {level} (the {level} buffer")
    end = deck_text.index("* loop ", start + 10)
    block = deck_text[start:end]
    if "pm_" not in block or "ac dec" not in block:
        raise NetlistError(f"no loop block for {level}")
    return block


KNOWN = """* a two-pole loop: fb (10 kOhm || 1 pF) -> -1 mS into 1 MOhm || C1 -> -1 -> 1 kOhm, C2 -> 1 kOhm -> out
rin fb 0 10k
cin fb 0 1p
g1 0 a fb 0 1m
r1 a 0 1meg
c1 a 0 159.155p
e2 b 0 a 0 -1
r2 b c 1k
c2 c 0 {c2}
e3 e 0 c 0 1
rout e out 1k
vzbi fb out dc 0 ac 0
izbi 0 fb dc 0 ac 0
.control
set pmw4 = 1000
{block}
.endc
.end
"""


def known_margin(c2):
    """Phase margin (deg) and crossover (MHz) of the KNOWN loop, from its transfer function."""
    f = np.logspace(3, 8, 500001)
    s = 2j * np.pi * f
    zin = 1 / (1 / 10e3 + s * 1e-12)
    t = 1e-3 * 1e6 / (1 + s * 1e6 * 159.155e-12) / (1 + s * 1e3 * c2) * zin / (zin + 1e3)
    k = np.argmax(np.abs(t) < 1)
    return 180 + np.angle(t[k], deg=True), f[k] / 1e6


@pytest.mark.parametrize("c2", [53.05e-12, 318.3e-12])
def test_deck_lines_read_a_known_loop(tmp_path, c2):
    block = loop_lines(STABILITY.read_text()).replace("v(vcmi)", "v(out)").replace("v(fbi)", "v(fb)")
    deck = tmp_path / "known.sp"
    deck.write_text(KNOWN.format(c2=f"{c2:.6g}", block=block))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    assert run.returncode == 0, run.stderr[-2000:]
    pm, ugf = known_margin(c2)
    assert float(figures["pm_vcmi_p1_deg"]) == pytest.approx(pm, abs=0.2)
    assert float(figures["ugf_vcmi_p1_mhz"]) == pytest.approx(ugf, rel=0.005)


def test_known_loops_differ():
    """The two cases are far apart, so that a reading fixed at one of them fails the other."""
    (pm1, _), (pm2, _) = known_margin(53.05e-12), known_margin(318.3e-12)
    assert pm1 == pytest.approx(73.6, abs=0.3) and pm2 == pytest.approx(40.3, abs=0.3)


# ---- 3. the start-up deck's holders ----

def cell_nodes(text):
    ports, devices = subckt(text, "bias")
    nodes = set(ports)
    for words in devices.values():
        # instance name, then nodes up to the subcircuit or model name (the words before the first '=' less one)
        plain = [w for w in words[1:] if "=" not in w]
        nodes.update(plain[:-1])
    return nodes


def held_nodes(deck_text, copy):
    return set(re.findall(rf"^s\w+ {copy}\.(\w+) ", deck_text, re.M))


def test_start_holds_nodes_of_the_cell():
    nodes = cell_nodes(CELL.read_text())
    deck = START.read_text()
    hi, lo = held_nodes(deck, "xbh"), held_nodes(deck, "xbl")
    assert hi == lo
    assert hi >= {"si", "ni1", "ni2", "pi", "so", "no", "sc", "nc"}
    assert hi <= nodes, f"held but not in the cell: {sorted(hi - nodes)}"


def test_a_held_name_the_cell_lacks_is_found():
    nodes = cell_nodes(CELL.read_text())
    assert "nc1" not in nodes and "no1" not in nodes
    assert "si" in nodes and "vcmit" in nodes

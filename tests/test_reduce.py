"""layout/reduce.py: fingers of one drawn MOS as one instance with m, areas kept per net."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from reduce import NetlistError, reduce_netlist, si  # noqa: E402

CASE = (ROOT / "tests/cases/reduce_fingers.spice").read_text()


def instances(text):
    return {t.split()[0]: t for t in text.splitlines() if t[:1] in "Xx"}


def params(line):
    return dict(token.split("=") for token in line.split()[6:])


def test_two_fingers_in_either_order_become_one_instance_with_their_areas_per_net():
    text, (before, after) = reduce_netlist(CASE)
    assert (before, after) == (4, 3)
    x = instances(text)
    assert set(x) == {"X0", "X2", "X3"}
    assert x["X0"].split()[1:6] == ["a", "g", "t", "vdd", "sg13_hv_pmos"]
    p = params(x["X0"])
    assert p["m"] == "2" and p["w"] == "8u" and p["l"] == "1u" and p["pre_layout"] == "0"
    # drain side a: 1p and 1p (the second finger turned), source side t: 3p and 2p
    assert si(p["ad"]) == pytest.approx(1e-12) and si(p["pd"]) == pytest.approx(4e-6)
    assert si(p["as"]) == pytest.approx(2.5e-12) and si(p["ps"]) == pytest.approx(10e-6)


def test_other_width_and_dummy_stay_single_and_capacitors_are_kept_in_order():
    text, _ = reduce_netlist(CASE)
    x = instances(text)
    assert "m=" not in x["X2"] and "m=" not in x["X3"]
    caps = [t for t in text.splitlines() if t.startswith("Cw")]
    assert caps == ["Cw0 a b 1e-16", "Cw1 t vdd 2e-16"]
    assert text.splitlines()[1].startswith("*") and ".ends pair" in text


def test_total_current_scale_is_kept():
    """m times the finger's width is the drawn width: 2 x 8u for the pair."""
    text, _ = reduce_netlist(CASE)
    p = params(instances(text)["X0"])
    assert int(p["m"]) * si(p["w"]) == pytest.approx(16e-6)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace(" w=4u", ""), "has no w"),
    (lambda t: t.replace("ad=1p pd=4u as=1p ps=4u w=4u", "ad=1p pd=4u as=1p ps=4x w=4u"), "line"),
    (lambda t: t.replace(".ends pair\n", ""), "no .ends"),
    (lambda t: t.replace(".subckt pair a b g vdd\n", ""), "no .subckt"),
    (lambda t: t.replace(" w=4u", " w=4u m=2"), "already has m"),
    (lambda t: t.replace(" w=4u", " w=4u w=4u"), "given twice"),
    (lambda t: t.replace(" l=1u pre_layout=0\nX3", " l=1u 0\nX3"), "not a parameter"),
])
def test_garbled_input_fails(edit, message):
    with pytest.raises(NetlistError, match=message):
        reduce_netlist(edit(CASE))


def test_empty_input_fails():
    with pytest.raises(NetlistError):
        reduce_netlist("")

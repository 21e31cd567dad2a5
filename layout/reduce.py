"""Reduce an extracted netlist for simulation: the fingers of each drawn MOS become one instance.

Magic extracts every finger of a drawn device as its own MOS (the ota's input pair, drawn as 8 + 8 fingers in
common centroid, comes out as 16 instances; the whole ota as 80 against the schematic's 38), and each instance costs
a PSP evaluation at every Newton iteration of every time point. Here the MOS that are one device in parallel (the
same gate, bulk, model, w and l, and the same pair of source and drain nets in either order) become one instance
with m = their count:
  - w and l stay the finger's: m multiplies the current and the charges in the kit's subcircuit, and its mismatch
    draw is scaled by 1/sqrt(m*w*l), the same spread as the mean of m fingers that each draw their own;
  - the source and drain areas and perimeters (as, ad, ps, pd, which Magic gives a finger each) are summed per net
    and divided by m, so that each net keeps the junction area and perimeter that the layout has;
  - a finger is turned so that its drain is the group's first net before its areas are summed.
Every capacitor, the subcircuit lines and every other device (MIM units, resistors) are kept as extracted, in order.
A MOS line that can't be read stops the reduction with its line number.

    python3 layout/reduce.py build/extracted/ota.spice build/layout/ota_pex.spice
"""

import argparse
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def si(text):
    """A SPICE number with its scale suffix (1.045p, 5.88u, 0.114m, 2e-6)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    t = text.strip().lower()
    if t and t[-1] in scale:
        return float(t[:-1]) * scale[t[-1]]
    return float(t)


def reduce_netlist(text):
    """The reduced netlist, and (MOS before, MOS after)."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line: not an extracted cell")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line: the netlist is cut short")
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines (+) are not read here")
    groups = OrderedDict()   # key -> [first line index, name, [fingers]]
    out = []                 # line text, or a group key where its instance goes
    n_mos = 0
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if len(tokens) < 6 or tokens[0][0] not in "Xx" or tokens[5] not in MOS_MODELS:
            out.append(line)
            continue
        n_mos += 1
        name, d, g, s, b, model = tokens[:6]
        params = {}
        for token in tokens[6:]:
            if "=" not in token:
                raise NetlistError(f"line {number}: '{token}' is not a parameter")
            key, value = token.split("=", 1)
            if key.lower() in params:
                raise NetlistError(f"line {number}: {key} given twice")
            params[key.lower()] = value
        for key in ("w", "l", *AREAS):
            if key not in params:
                raise NetlistError(f"line {number}: the MOS {name} has no {key}")
        try:
            areas = {key: si(params[key]) for key in AREAS}
            si(params["w"]), si(params["l"])
        except ValueError as err:
            raise NetlistError(f"line {number}: {err}") from None
        if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
            raise NetlistError(f"line {number}: the MOS {name} already has m or ng: a finger each is expected")
        first, second = sorted((d, s))
        key = (first, second, g, b, model, params["w"], params["l"])
        if d != first:   # turn the finger: its drain is the group's first net
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        if key not in groups:
            groups[key] = [name, params, []]
            out.append(key)
        groups[key][2].append(areas)
    body = []
    for item in out:
        if not isinstance(item, tuple):
            body.append(item)
            continue
        first, second, g, b, model, w, l = item
        name, params, fingers = groups[item]
        m = len(fingers)
        mean = {key: sum(f[key] for f in fingers) / m for key in AREAS}
        rest = " ".join(f"{k}={v}" for k, v in params.items() if k not in ("w", "l", *AREAS))
        line = (f"{name} {first} {g} {second} {b} {model} ad={mean['ad']:.6g} pd={mean['pd']:.6g} "
                f"as={mean['as']:.6g} ps={mean['ps']:.6g} w={w} l={l}" + (f" {rest}" if rest else "")
                + (f" m={m}" if m > 1 else ""))
        body.append(line)
    header = f"* reduced by layout/reduce.py: {n_mos} extracted MOS as {len(groups)} instances (fingers as m)"
    return "\n".join([header, *body]) + "\n", (n_mos, len(groups))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        text, (before, after) = reduce_netlist(args.extracted.read_text())
    except (OSError, NetlistError) as err:
        sys.exit(f"reduce.py: {args.extracted}: {err}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"{args.out}: {before} MOS as {after} instances")


if __name__ == "__main__":
    main()

"""The datasheet's curves (docs/datasheet.md) from a whole sign-off run's folder: small PNGs in docs/.

    python tools/datasheet_plots.py [RUN] --label "whole run of abc1234" [--params]

RUN is the folder signoff fills for the main configuration (build/signoff/tempbridge by default). It reads, and
stops with a message if any is missing or garbled:
  spec/model/CORNER/inl.txt                 the model's INL at 1024 clocks (benches/model.py)      -> docs/inl.png
  spec/conv/CORNER_vin_V/command.log        vin_est_mv of each transistor conversion (benches/conv.py)
                                                                                                   -> docs/conv-error.png
  spec/offset/CORNER_sample_N/post.log      vos_cancelled_uv and vos_uncancelled_uv of each mismatch draw
                                            (benches/offset_post.py)                             -> docs/offset-spread.png
With --params it prints instead the table of the model's parameters at each corner (spec/model/CORNER/command.log)
that docs/datasheet.md holds. Each picture's title says where its figures come from (model, or transistors with the front end extracted) and the
label of the run.
"""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "slow", "cold", "fast"]
COLORS = {"tt": "tab:green", "slow": "tab:red", "cold": "tab:blue", "fast": "tab:orange"}


class PlotError(RuntimeError):
    """A file the plots need is missing or garbled."""


def figure(text: str, name: str, where: Path) -> float:
    m = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if m is None:
        raise PlotError(f"{where}: no '{name} = ...' line")
    try:
        return float(m.group(1))
    except ValueError:
        raise PlotError(f"{where}: {name} = {m.group(1)!r} is not a number") from None


def model_file(run: Path, corner: str, name: str) -> Path:
    """The model bench's file NAME at corner, which must be there."""
    path = run / "spec" / "model" / corner / name
    if not path.is_file():
        raise PlotError(f"no model bench file at {path}")
    return path


def read_inl(run: Path) -> dict:
    out = {}
    for corner in CORNERS:
        path = model_file(run, corner, "inl.txt")
        rows = []
        for k, line in enumerate(path.read_text().splitlines(), 1):
            if line.startswith("#") or not line.strip():
                continue
            words = line.split()
            try:
                rows.append((float(words[0]), float(words[2])))
            except (ValueError, IndexError):
                raise PlotError(f"{path} line {k} is garbled") from None
        if len(rows) < 400:
            raise PlotError(f"{path}: {len(rows)} inputs, fewer than 400")
        out[corner] = rows
    return out


def read_conv(run: Path) -> dict:
    out = {}
    folder = run / "spec" / "conv"
    for path in sorted(folder.glob("*_vin_*/command.log")):
        corner, vin = path.parent.name.split("_vin_")
        est = figure(path.read_text(), "vin_est_mv", path)
        out.setdefault(corner, []).append((float(vin) * 1e3, est - float(vin) * 1e3))
    missing = [c for c in CORNERS if c not in out]
    if missing:
        raise PlotError(f"no conversions at {', '.join(missing)} under {folder}")
    return {c: sorted(out[c]) for c in CORNERS}


def read_offset(run: Path) -> dict:
    out = {}
    folder = run / "spec" / "offset"
    for path in sorted(folder.glob("*_sample_*/post.log")):
        corner = path.parent.name.split("_sample_")[0]
        text = path.read_text()
        out.setdefault(corner, []).append((figure(text, "vos_cancelled_uv", path),
                                           figure(text, "vos_uncancelled_uv", path)))
    missing = [c for c in CORNERS if len(out.get(c, [])) < 2]
    if missing:
        raise PlotError(f"fewer than two offset samples at {', '.join(missing)} under {folder}")
    return out


def line_plot(series: dict, limit: float, limit_name: str, xlabel: str, ylabel: str, title: str, out: Path,
              style: dict):
    """One axis: a series a corner, the row's limit as dashed lines at +-limit."""
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, (x, y) in series.items():
        ax.plot(x, y, color=COLORS[corner], label=corner, **style)
    ax.axhline(limit, color="k", ls="--", lw=0.8, label=limit_name)
    ax.axhline(-limit, color="k", ls="--", lw=0.8)
    ax.axhline(0, color="0.6", lw=0.6)
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=8, ncol=5)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


PARAMS = ["c1", "c2", "a1", "a2", "ksum", "a_ota1", "a_ota2", "xsw1", "xsw2", "vos1_uv", "vos2_uv", "vos_cmp_uv",
          "inl_lsb"]


def params_table(run: Path) -> str:
    """A markdown table of the model's parameters (and its INL) at each corner, from the model bench's logs."""
    cols = {}
    for corner in CORNERS:
        path = model_file(run, corner, "command.log")
        cols[corner] = [figure(path.read_text(), name, path) for name in PARAMS]
    lines = ["| parameter | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for k, name in enumerate(PARAMS):
        lines.append(f"| {name} | " + " | ".join(f"{cols[c][k]:.5g}" for c in CORNERS) + " |")
    return "\n".join(lines)


def plot_inl(data: dict, label: str, out: Path):
    series = {c: ([r[0] * 1e3 for r in rows], [r[1] for r in rows]) for c, rows in data.items()}
    line_plot(series, 2, "limit", "input (mV)", "INL (LSB of 13 bits over ±400 mV)",
              f"INL, 1024-clock conversions, loop model with block-run parameters\n({label})", out, {"lw": 0.8})


def plot_conv(data: dict, label: str, out: Path):
    shift = {c: (k - 1.5) * 6 for k, c in enumerate(CORNERS)}
    series = {c: ([r[0] + shift[c] for r in rows], [r[1] for r in rows]) for c, rows in data.items()}
    line_plot(series, 4, "limit (every corner)", "input (mV; corners drawn side by side)", "result - input (mV)",
              f"Two-half 128-clock conversion error, transistors (front end extracted)\n({label})", out,
              {"marker": "o", "ls": "none"})


def plot_offset(data: dict, label: str, out: Path):
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(7.2, 3.4), dpi=100)
    for k, corner in enumerate(CORNERS):
        rows = data[corner]
        ax1.plot([k] * len(rows), [r[0] for r in rows], "o", ms=4, alpha=0.7, color=COLORS[corner])
        ax2.plot([k] * len(rows), [r[1] / 1e3 for r in rows], "o", ms=4, alpha=0.7, color=COLORS[corner])
    for ax in (ax1, ax2):
        ax.set_xticks(range(len(CORNERS)), CORNERS)
        ax.grid(alpha=0.3)
    for y in (-100, 100):
        ax1.axhline(y, color="k", ls="--", lw=0.8)
    ax1.set_ylabel("cancelled offset (uV)")
    ax2.set_ylabel("one polarity state (mV)")
    fig.suptitle(f"Input offset of each mismatch draw, transistors (front end extracted)\n({label})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/tempbridge"))
    ap.add_argument("--label", required=True, help="the run the figures come from, printed in each title")
    ap.add_argument("--out", default=str(ROOT / "docs"))
    ap.add_argument("--only", choices=["inl", "conv", "offset"], action="append")
    ap.add_argument("--params", action="store_true", help="print the model's parameter table instead of plotting")
    args = ap.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    if not (run / "spec").is_dir():
        raise PlotError(f"{run} holds no signoff run (no spec/ folder)")
    if args.params:
        print(params_table(run))
        return
    todo = args.only or ["inl", "conv", "offset"]
    if "inl" in todo:
        plot_inl(read_inl(run), args.label, out / "inl.png")
    if "conv" in todo:
        plot_conv(read_conv(run), args.label, out / "conv-error.png")
    if "offset" in todo:
        plot_offset(read_offset(run), args.label, out / "offset-spread.png")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"datasheet_plots: {error}")

"""A PNG of a drawn cell with the kit's layer colours, rendered headless by KLayout's LayoutView, captioned.

    python3 layout/png.py build/layout/ota.gds ota docs/layout-ota.png --title TEXT

The caption is TEXT and the cell's size.
The picture shows the top cell and everything in it, on the layers that the kit's layer properties make
visible, less the PCells' device names (TEXT 63 and HeatTrans 51)."""

import argparse
import os
import tempfile
import textwrap
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def extent(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.cell(cell).dbbox()
    return box.width(), box.height()


def render(gds, cell, png, width=1000, height=1000):
    if not Path(gds).exists():
        raise FileNotFoundError(f"{gds}: build it first (make layout)")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise ValueError(f"{gds} has no cell {cell}")
    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell(cell).cell_index(), index)
    props = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view.load_layer_props(str(props))
    view.max_hier()
    for layer in view.each_layer():
        if layer.source_layer in (51, 63):  # the PCells' device names
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    box = layout.cell(cell).dbbox()
    scale = min(width / box.width(), height / box.height())
    view.save_image(str(png), max(1, int(box.width() * scale)), max(1, int(box.height() * scale)))
    return Path(png)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900, help="longer side in pixels")
    parser.add_argument("--title", required=True, help="caption: what the picture is and which run made it")
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as scratch:
        raw = render(args.gds, args.cell, Path(scratch) / "raw.png", args.size, args.size)
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        picture = plt.imread(raw)
        height, width = picture.shape[:2]
        w, h = extent(args.gds, args.cell)
        # the whole caption, wrapped to the picture's width (about 7 px a character at 8 pt) above it
        lines = textwrap.wrap(f"{args.title}; {w:.0f} x {h:.0f} um", width=max(24, int(width / 7)))
        header = 14 * len(lines) + 14
        figure = plt.figure(figsize=(width / 100, (height + header) / 100), dpi=100)
        axes = figure.add_axes([0, 0, 1, height / (height + header)])
        axes.imshow(picture)
        axes.axis("off")
        figure.text(0.5, 1 - (header / 2) / (height + header), "\n".join(lines), ha="center", va="center",
                    fontsize=8, linespacing=1.3)
        Path(args.png).parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(args.png, dpi=100)
    out = Path(args.png)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")

import argparse
import sys
from pathlib import Path

import klayout.db as db
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# LAYERS, BOTTOM UP
# name, (layer, datatype), colour, fill opacity
LAYERS = [
    ("NWell", (31, 0), "#d8c8a0", 0.5),
    ("Activ", (1, 0), "#30a030", 0.6),
    ("pSD", (14, 0), "#e0e040", 0.2),
    ("GatPoly", (5, 0), "#d02020", 0.6),
    ("Cont", (6, 0), "#000000", 0.9),
    ("Metal1", (8, 0), "#2050e0", 0.35),
    ("Via1", (19, 0), "#303030", 0.8),
    ("Metal2", (10, 0), "#c040c0", 0.3),
    ("Via2", (29, 0), "#303030", 0.8),
    ("Metal3", (30, 0), "#20b0b0", 0.3),
    ("Via3", (49, 0), "#303030", 0.8),
    ("Metal4", (50, 0), "#e08020", 0.3),
    ("Via4", (66, 0), "#303030", 0.8),
    ("Metal5", (67, 0), "#806040", 0.3),
    ("MIM", (36, 0), "#ff60a0", 0.35),
    ("TopVia1", (125, 0), "#303030", 0.8),
    ("TopMetal1", (126, 0), "#8080ff", 0.2),
]
WIDTH_INCHES = 6.0


def layer_polygons(layout, cell, layer, window):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    if window is not None:
        region &= db.Region(window)
    scale = layout.dbu
    return [[(point.x * scale, point.y * scale) for point in polygon.each_point_hull()]
            for polygon in region.each()]


def plot(gds, name, png, window_um=None):
    if not Path(gds).is_file():
        raise ValueError(f"no file {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{gds} has no cell {name}")

    bounds = db.DBox(*window_um) if window_um else cell.dbbox()
    window = bounds.to_itype(layout.dbu) if window_um else None
    if bounds.empty() or bounds.width() <= 0 or bounds.height() <= 0:
        raise ValueError(f"nothing to draw in {name}")

    height_inches = WIDTH_INCHES * bounds.height() / bounds.width() + 0.8
    figure, axes = plt.subplots(figsize=(WIDTH_INCHES + 1.6, min(height_inches, 12)))
    drawn = []
    for label, layer, colour, opacity in LAYERS:
        polygons = layer_polygons(layout, cell, layer, window)
        if polygons:
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors=colour,
                                               alpha=opacity, linewidths=0.6, label=label))
            drawn.append(label)
    if not drawn:
        raise ValueError(f"no drawn layer of {name} in the window")

    axes.set_xlim(bounds.left, bounds.right)
    axes.set_ylim(bounds.bottom, bounds.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(name)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()

    # The command goes into the PNG's text chunk, so the plot names its generator.
    command = " ".join(["python layout/plot_layout.py", str(gds), name, str(png)]
                       + (["--window", *(f"{value:g}" for value in window_um)] if window_um else []))
    figure.savefig(png, dpi=100, metadata={"Software": command})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draw the layers of a GDS cell into a PNG.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--window", nargs=4, type=float, metavar=("X0", "Y0", "X1", "Y1"),
                        help="part of the cell to draw, in um")
    arguments = parser.parse_args()
    try:
        plot(arguments.gds, arguments.cell, arguments.png, arguments.window)
    except (ValueError, RuntimeError) as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

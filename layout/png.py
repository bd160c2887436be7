"""Draws doc/CELL_layout.png from build/gds/CELL.gds; those PNGs are generated, so never edit them."""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn bottom to top; cuts are left out, they only blur the picture at this scale
SHOWN = [
    ((64, 18), "#c8b4e6", "deep n-well"),
    ((64, 20), "#e6d2a0", "n-well"),
    ((65, 20), "#6cbf6c", "diffusion"),
    ((65, 44), "#3f8f3f", "tap"),
    ((66, 20), "#d94a4a", "poly"),
    ((67, 20), "#7a5c99", "li"),
    ((68, 20), "#4f7fd9", "metal 1"),
    ((69, 20), "#d98c2b", "metal 2"),
    ((70, 20), "#2bb3b3", "metal 3"),
    ((89, 44), "#8a8a8a", "MIM"),
    ((71, 20), "#b34fb3", "metal 4"),
]

# a close view beside the whole cell: x0, y0, x1, y1 in um
DETAIL = {"esro": (-6, -7, 18, 13), "dickson": (-8, -10, 16, 10)}


def picture(gds, png):
    library = gdstk.read_gds(str(gds))
    top = library.top_level()[0]
    figure, (whole, detail) = plt.subplots(1, 2, figsize=(10, 4.5), dpi=100, gridspec_kw={"width_ratios": [3, 1]})
    polygons = top.get_polygons()
    for axes in (whole, detail):
        for key, colour, name in SHOWN:
            shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == key]
            if shapes:
                axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors=colour, linewidths=0.2, alpha=0.55,
                                                   label=name))
        axes.set_aspect("equal")
        axes.set_xlabel("um")
    (x0, y0), (x1, y1) = top.bounding_box()
    margin = 0.02 * max(x1 - x0, y1 - y0)
    whole.set_xlim(x0 - margin, x1 + margin)
    whole.set_ylim(y0 - margin, y1 + margin)
    whole.set_title(f"{top.name} ({x1 - x0:.0f} x {y1 - y0:.0f} um)")
    box = DETAIL.get(top.name, (x0, y0, x1, y1))
    detail.set_xlim(box[0], box[2])
    detail.set_ylim(box[1], box[3])
    detail.set_title("detail")
    detail.legend(loc="upper left", bbox_to_anchor=(1.02, 1), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    for gds in arguments.gds:
        picture(gds, arguments.out / f"{gds.stem}_layout.png")


if __name__ == "__main__":
    main()

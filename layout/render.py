#!/usr/bin/env python3
"""Plot the stage and ring GDS into doc/img."""

import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawing order, bottom first: layer, colour, alpha
STYLE = [
    ((64, 20), "#b8d8b0", 0.35),   # nwell
    ((65, 20), "#3a9d3a", 0.8),    # diff
    ((65, 44), "#7a5a20", 0.8),    # tap
    ((66, 20), "#d03030", 0.8),    # poly
    ((67, 20), "#8a60c0", 0.45),   # li
    ((68, 20), "#3060d0", 0.4),    # met1
    ((69, 20), "#d09020", 0.4),    # met2
    ((70, 20), "#20a0a0", 0.35),   # met3
    ((89, 44), "#404040", 0.35),   # capm
    ((71, 20), "#c040a0", 0.3),    # met4
]


def render(gds, png, width_in, labels):
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    polygons = top.get_polygons()
    figure, axes = plt.subplots(figsize=(width_in, width_in))
    for (layer, datatype), colour, alpha in STYLE:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if shapes:
            # a hairline edge keeps the narrow met2 taps of the ring visible
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors=colour,
                                               linewidths=0.3, alpha=alpha))
    if labels:
        for label in top.get_labels():
            axes.annotate(label.text, label.origin, fontsize=5, ha="center", va="bottom")
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(top.name)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)


def main():
    gds = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out = pathlib.Path("doc/img")
    render(gds / "lewsaw_stage.gds", out / "stage_layout.png", 7, True)
    render(gds / "lewsaw_ring.gds", out / "ring_layout.png", 9, True)


if __name__ == "__main__":
    main()

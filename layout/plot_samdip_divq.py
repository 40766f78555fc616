import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from plot_text import fitted  # noqa: E402

# drawing order, bottom first
STYLE = [
    ((64, 20), "nwell", "#c8e6c9", 0.5),
    ((65, 20), "diff", "#2e7d32", 0.6),
    ((65, 44), "tap", "#8d6e63", 0.6),
    ((66, 20), "poly", "#d32f2f", 0.6),
    ((79, 20), "urpm", "#ffcc80", 0.3),
    ((86, 20), "rpm", "#ffe082", 0.3),
    ((67, 20), "li1", "#7b1fa2", 0.35),
    ((68, 20), "met1", "#1e88e5", 0.35),
    ((69, 20), "met2", "#00acc1", 0.35),
    ((70, 20), "met3", "#f9a825", 0.3),
    ((89, 44), "capm", "#6d4c41", 0.25),
    ((71, 20), "met4", "#5e35b1", 0.2),
]
PIN_LAYERS = {68: "met1", 69: "met2", 70: "met3", 71: "met4"}


def main(gds_path, png_path, title=""):
    library = gdstk.read_gds(gds_path)
    top = library.top_level()[0]
    polygons = top.get_polygons()
    labels = top.get_labels()
    box = top.bounding_box()
    width = box[1][0] - box[0][0]
    height = box[1][1] - box[0][1]

    figure, axes = plt.subplots(figsize=(10, 10 * height / width + 0.6), dpi=110)
    handles = []
    for (layer, datatype), name, colour, alpha in STYLE:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors=colour, linewidths=0.2, alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=max(alpha, 0.5), label=name))

    # ports
    for label in labels:
        if label.layer in PIN_LAYERS:
            x, y = label.origin
            axes.annotate(label.text, (x, y), fontsize=8, fontweight="bold", ha="center", va="center",
                          bbox={"boxstyle": "round,pad=0.2", "facecolor": "white", "alpha": 0.8, "linewidth": 0.4})

    # scale bar
    x0 = box[0][0] + 1
    y0 = box[0][1] - 2.5
    axes.plot([x0, x0 + 10], [y0, y0], color="black", linewidth=2)
    axes.text(x0 + 5, y0 - 0.6, "10 um", ha="center", va="top", fontsize=8)

    axes.set_xlim(box[0][0] - 1, box[1][0] + 1)
    axes.set_ylim(box[0][1] - 4.5, box[1][1] + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    heading = f"{top.name}, {width:.1f} x {height:.1f} um" + (f", {title}" if title else "")
    figure.suptitle(fitted(figure, heading, 12), fontsize=12)
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_samdip_divq.py GDS PNG [TITLE]")
    main(*sys.argv[1:])

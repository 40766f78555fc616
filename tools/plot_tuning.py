#!/usr/bin/env python3
import argparse
import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    curves = defaultdict(list)
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            curves[int(row["band"])].append((float(row["vctrl"]), float(row["freq_hz"])))
    if not curves:
        raise ValueError(f"{path}: no band rows")
    return curves


def main():
    parser = argparse.ArgumentParser(description="Plot the band tuning curves of the vco bench.")
    parser.add_argument("table", help="bands.csv written by benches/vco.sh")
    parser.add_argument("--output", default="doc/img/tuning_tt.png")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    try:
        curves = read_table(args.table)
    except (OSError, KeyError, ValueError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 2

    figure, axes = plt.subplots(figsize=(6.0, 4.2), dpi=100)
    colours = plt.get_cmap("viridis")
    for band in sorted(curves):
        points = sorted(curves[band])
        axes.plot([v for v, _ in points], [f / 1e9 for _, f in points], marker="o", markersize=3,
                  color=colours(band / 15), label=str(band))

    # specification range
    axes.axhspan(3.12, 3.28, color="0.85", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"samdip_vco tuning, schematic, {args.corner} (vco bench)")
    axes.grid(True, linewidth=0.3)
    axes.legend(title="band", ncol=2, fontsize=6, title_fontsize=7, loc="center left",
                bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/python3
import argparse
import csv
import math
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from plot_text import fitted  # noqa: E402

BANDS = 16


def read_table(path):
    curves = defaultdict(list)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"band", "vctrl", "freq_hz"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
        for line, row in enumerate(reader, start=2):
            try:
                band, vctrl, freq = int(row["band"]), float(row["vctrl"]), float(row["freq_hz"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{line}: not a band, vctrl and frequency: {row}") from None
            if not (0 <= band < BANDS and math.isfinite(vctrl) and math.isfinite(freq) and freq > 0):
                raise ValueError(f"{path}:{line}: out of range: {row}")
            curves[band].append((vctrl, freq))

    # every band at the same control voltages
    if sorted(curves) != list(range(BANDS)):
        raise ValueError(f"{path}: bands {sorted(curves)}, not 0 to {BANDS - 1}")
    levels = {tuple(sorted(v for v, _ in points)) for points in curves.values()}
    shared = next(iter(levels))
    if len(levels) != 1 or len(shared) < 2 or len(set(shared)) != len(shared):
        raise ValueError(f"{path}: the bands were not all run once at the same two or more control voltages")
    return curves


def main():
    parser = argparse.ArgumentParser(description="Plot the band tuning curves of the vco bench.")
    parser.add_argument("table", type=Path, help="bands.csv of the vco bench (band, vctrl, freq_hz)")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--title", required=True, help="names the run: bench, corner, schematic or layout")
    args = parser.parse_args()

    try:
        curves = read_table(args.table)
    except (OSError, ValueError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 2

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colours = plt.get_cmap("viridis")
    for band in sorted(curves):
        points = sorted(curves[band])
        axes.plot([v for v, _ in points], [f / 1e9 for _, f in points], marker="o", markersize=3,
                  color=colours(band / (BANDS - 1)), label=str(band))

    # range every corner must cover
    axes.axhspan(3.12, 3.28, color="0.85", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    figure.suptitle(fitted(figure, args.title, 9), fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(title="band", ncol=2, fontsize=6, title_fontsize=7, loc="center left",
                bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())

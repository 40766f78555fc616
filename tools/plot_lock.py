#!/usr/bin/python3
import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from plot_text import fitted  # noqa: E402


def read_columns(path, names):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    try:
        columns = [[float(row[name]) for row in rows] for name in names]
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{path}: a row without a number in {', '.join(names)}") from None
    if not all(math.isfinite(value) for column in columns for value in column):
        raise ValueError(f"{path}: a value is not finite")
    return columns


def main():
    parser = argparse.ArgumentParser(description="Draws the phase error per reference cycle and vctrl of a loop bench run.")
    parser.add_argument("run", type=Path, help="loop bench run folder (lock_phase.csv, lock_vctrl.csv)")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--title", required=True, help="names the run: bench, corner, schematic or layout")
    parser.add_argument("--limit-ps", type=float, default=1500.0, help="phase axis range")
    args = parser.parse_args()

    try:
        edge_time, error = read_columns(args.run / "lock_phase.csv", ["time_s", "error_s"])
        time, vctrl = read_columns(args.run / "lock_vctrl.csv", ["time_s", "vctrl_v"])
    except (OSError, ValueError) as problem:
        print(f"plot_lock: {problem}", file=sys.stderr)
        return 2

    figure, (phase_axis, vctrl_axis) = plt.subplots(2, 1, sharex=True, figsize=(8, 6))

    # PHASE ERROR
    phase_axis.plot([1e6 * t for t in edge_time], [1e12 * e for e in error], ".-", markersize=2, linewidth=0.6)
    phase_axis.set_ylabel("phase error fb - ref (ps)")
    phase_axis.set_ylim(-args.limit_ps, args.limit_ps)
    phase_axis.grid(True, linewidth=0.3)
    for marker, label in ((1.5, "dual low"), (2.0, "period +0.2%")):
        for axis in (phase_axis, vctrl_axis):
            axis.axvline(marker, color="grey", linewidth=0.6, linestyle="--")
        phase_axis.annotate(label, (marker, 0.85 * args.limit_ps), xytext=(3, 0),
                            textcoords="offset points", fontsize=8)
    phase_axis.axvspan(1.8, 2.0, color="tab:green", alpha=0.15)

    # CONTROL VOLTAGE
    vctrl_axis.plot([1e6 * t for t in time], vctrl, linewidth=0.6, color="tab:red")
    vctrl_axis.set_ylabel("vctrl (V)")
    vctrl_axis.set_xlabel("time (us)")
    vctrl_axis.grid(True, linewidth=0.3)

    figure.suptitle(fitted(figure, args.title, 10), fontsize=10)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=120)
    return 0


if __name__ == "__main__":
    sys.exit(main())

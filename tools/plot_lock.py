import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_columns(path, names):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no rows")
    try:
        return [[float(row[name]) for row in rows] for name in names]
    except (KeyError, ValueError) as problem:
        raise ValueError(f"{path}: {problem}") from problem


def main():
    parser = argparse.ArgumentParser(description="Draws the phase error per reference cycle and vctrl of a loop bench run.")
    parser.add_argument("run", type=Path, help="loop bench run folder (lock_phase.csv, lock_vctrl.csv)")
    parser.add_argument("--out", type=Path, default=Path("doc/img/lock_tt.png"))
    parser.add_argument("--title", default="Closed loop, schematic, loop bench, tt")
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

    figure.suptitle(args.title)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=120)
    return 0


if __name__ == "__main__":
    sys.exit(main())

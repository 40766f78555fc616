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

STATES = ["OFF", "BIAS", "BAND", "KCAL", "ACQ", "TRACK", "FAIL"]


def read_record(path):
    times, states, vctrl = [], [], []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["time_s", "state", "vctrl_v", "error_s"]:
            raise ValueError(f"{path}: header is not time_s,state,vctrl_v,error_s")
        for line, row in enumerate(reader, start=2):
            try:
                time, state, volts = float(row[0]), row[1], float(row[2])
            except (IndexError, ValueError):
                raise ValueError(f"{path}:{line}: not a time, state and vctrl: {row}") from None
            if state not in STATES or not (math.isfinite(time) and math.isfinite(volts)):
                raise ValueError(f"{path}:{line}: out of range: {row}")
            if times and time <= times[-1]:
                raise ValueError(f"{path}:{line}: time not rising")
            times.append(time)
            states.append(state)
            vctrl.append(volts)
    if len(times) < 2:
        raise ValueError(f"{path}: fewer than two records")
    if "TRACK" not in states:
        raise ValueError(f"{path}: the record never reaches TRACK")
    return times, states, vctrl


def main():
    parser = argparse.ArgumentParser(description="Draws the sequencer state and vctrl of a samdip-model startup record.")
    parser.add_argument("record", type=Path, help="CSV of samdip-model startup --out")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--title", required=True, help="names the run: command, parameter file, commit")
    args = parser.parse_args()

    try:
        times, states, vctrl = read_record(args.record)
    except (OSError, ValueError) as problem:
        print(f"plot_startup: {problem}", file=sys.stderr)
        return 2

    figure = plt.figure(figsize=(8, 7))
    grid = figure.add_gridspec(3, 1, height_ratios=[1, 1.6, 1.6])
    state_axis = figure.add_subplot(grid[0])
    vctrl_axis = figure.add_subplot(grid[1], sharex=state_axis)
    acq_axis = figure.add_subplot(grid[2])
    micro = [1e6 * t for t in times]

    # STATE
    shown = [state for state in STATES if state in states]
    state_axis.step(micro, [shown.index(state) for state in states], where="post", linewidth=1.0)
    state_axis.set_yticks(range(len(shown)), shown)
    state_axis.set_ylim(-0.5, len(shown) - 0.5)
    state_axis.set_ylabel("state")
    state_axis.tick_params(labelbottom=False)

    # CONTROL VOLTAGE
    vctrl_axis.plot(micro, vctrl, linewidth=0.6, color="tab:red")
    vctrl_axis.set_ylabel("vctrl (V)")
    vctrl_axis.set_xlabel("time (us)")

    # ACQUISITION
    # ACQ lasts a few us of the whole start, so it is drawn again on its own
    entry = micro[states.index("ACQ")] if "ACQ" in states else micro[0]
    window = [k for k, t in enumerate(micro) if t >= entry - 1.0]
    acq_axis.plot([micro[k] for k in window], [vctrl[k] for k in window], linewidth=0.6, color="tab:red")
    acq_axis.set_ylabel("vctrl (V)")
    acq_axis.set_xlabel("time (us), from 1 us before ACQ")

    changes = [micro[k] for k in range(1, len(states)) if states[k] != states[k - 1]]
    for axis in (state_axis, vctrl_axis, acq_axis):
        axis.grid(True, linewidth=0.3)
        for change in changes:
            axis.axvline(change, color="grey", linewidth=0.5, linestyle="--")
    acq_axis.set_xlim(micro[window[0]], micro[-1])

    figure.suptitle(fitted(figure, args.title, 10), fontsize=10)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())

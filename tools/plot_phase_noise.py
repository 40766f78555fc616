import argparse
import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path, kind):
    curves = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["offset_hz", "source", "kind", "value"]:
            sys.exit(f"{path}: header is not offset_hz,source,kind,value")
        for line, row in enumerate(reader, start=2):
            if row["kind"] != kind:
                continue
            try:
                offset = float(row["offset_hz"])
                value = float(row["value"])
            except ValueError:
                sys.exit(f"{path}:{line}: not a number")
            if offset <= 0 or value < 0 or math.isnan(value):
                sys.exit(f"{path}:{line}: offset or density out of range")
            curves.setdefault(row["source"], []).append((offset, value))
    if not curves:
        sys.exit(f"{path}: no rows of kind {kind}")
    return {source: sorted(points) for source, points in curves.items()}


def main():
    parser = argparse.ArgumentParser(description="Phase noise by source, as L(f) in dBc/Hz")
    parser.add_argument("table")
    parser.add_argument("--kind", default="oscillator_phase", help="rows of this kind, in rad^2/Hz one-sided")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    curves = read_table(args.table, args.kind)

    # TOTAL
    offsets = sorted({f for points in curves.values() for f, _ in points})
    total = []
    for f in offsets:
        values = [dict(points).get(f) for points in curves.values()]
        if any(v is None for v in values):
            sys.exit(f"{args.table}: sources do not share the offset {f:g} Hz")
        total.append(sum(values))

    # PLOT
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for source, points in sorted(curves.items()):
        axes.semilogx([f for f, _ in points], [10 * math.log10(v / 2) if v > 0 else float("nan") for _, v in points],
                      label=source)
    axes.semilogx(offsets, [10 * math.log10(v / 2) for v in total], "k--", linewidth=1.5, label="sum")
    axes.set_xlabel("Offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    if args.title:
        axes.set_title(args.title)
    figure.tight_layout()
    figure.savefig(args.out, dpi=120)


if __name__ == "__main__":
    main()

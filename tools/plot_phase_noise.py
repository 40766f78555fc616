import argparse
import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from plot_text import fitted  # noqa: E402


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        sys.exit(f"{path}:{line}: '{text}' is not a number")
    if value < 0 or math.isnan(value):
        sys.exit(f"{path}:{line}: density out of range")
    return value


def read_table(path, kind):
    curves = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["offset_hz", "source", "kind", "value"]:
            sys.exit(f"{path}: header is not offset_hz,source,kind,value")
        for line, row in enumerate(reader, start=2):
            if row["kind"] != kind:
                continue
            offset = number(row["offset_hz"], path, line)
            if offset <= 0:
                sys.exit(f"{path}:{line}: offset out of range")
            curves.setdefault(row["source"], []).append((offset, number(row["value"], path, line)))
    if not curves:
        sys.exit(f"{path}: no rows of kind {kind}")
    return {source: sorted(points) for source, points in curves.items()}


# The loop model's output phase: offset_hz, one column a source, then total
def read_output(path):
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if not header or header[0] != "offset_hz" or header[-1] != "total" or len(header) < 3:
            sys.exit(f"{path}: header is not offset_hz, the sources, total")
        names = header[1:-1]
        curves = {name: [] for name in names}
        for line, row in enumerate(reader, start=2):
            if len(row) != len(header):
                sys.exit(f"{path}:{line}: expected {len(header)} fields")
            offset = number(row[0], path, line)
            if offset <= 0:
                sys.exit(f"{path}:{line}: offset out of range")
            for name, text in zip(names, row[1:-1]):
                curves[name].append((offset, number(text, path, line)))
    if not curves or not curves[names[0]]:
        sys.exit(f"{path}: no rows")
    return curves


def main():
    parser = argparse.ArgumentParser(description="Phase noise by source, as L(f) in dBc/Hz")
    parser.add_argument("table")
    parser.add_argument("--kind", default="oscillator_phase", help="rows of this kind, in rad^2/Hz one-sided")
    parser.add_argument("--output-phase", action="store_true",
                        help="the table is samdip-model jitter's output phase by source")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    curves = read_output(args.table) if args.output_phase else read_table(args.table, args.kind)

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
        figure.suptitle(fitted(figure, args.title, 10), fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=120)


if __name__ == "__main__":
    main()

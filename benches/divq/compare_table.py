import argparse
import re
import sys
from decimal import Decimal
from pathlib import Path

FIGURES = [
    ("quad_error_ps", False),
    ("quad_rise_ps", False),
    ("quad_fall_ps", False),
    ("fmax_ghz", True),
    ("divq_ma", True),
    ("swing_i_mv", True),
    ("swing_q_mv", True),
    ("f_clock_ghz", True),
    ("cpu_s", True),
    ("fmax_cpu_s", True),
]
VIEWS = ("schematic", "extracted")
NUMBER = re.compile(r"-?\d+(\.\d+)?([eE][-+]?\d+)?")


def read_figures(log):
    """Figures of one run's log. Returns (values, problems)."""
    if not log.is_file():
        return {}, [f"{log} is missing"]
    found, unread, problems = {}, set(), []
    names = {name for name, _ in FIGURES}
    for line in log.read_text(errors="replace").splitlines():
        words = line.replace("=", " ").split()
        if not words or words[0] not in names:
            continue
        name = words[0]
        match = re.fullmatch(rf"{name} = (\S+)", line.strip())
        if not match or not NUMBER.fullmatch(match[1]):
            problems.append(f"{log}: can't read '{line.strip()}'")
            unread.add(name)
        elif name in found:
            problems.append(f"{log}: {name} is printed twice")
        else:
            found[name] = Decimal(match[1])
    problems += [f"{log}: no {name}" for name, _ in FIGURES if name not in found.keys() | unread]
    return found, problems


def change(schematic, extracted, relative):
    difference = extracted - schematic
    text = f"{difference:+}"
    if relative and schematic != 0:
        text += f" ({100 * difference / abs(schematic):+.1f}%)"
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", nargs=3, action="append", metavar=("VIEW", "CORNER", "LOG"), required=True)
    parser.add_argument("--host", required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    corners, figures, problems = [], {}, []
    for view, corner, log in args.run:
        if view not in VIEWS:
            sys.exit(f"divq-compare: unknown view '{view}'")
        if corner not in corners:
            corners.append(corner)
        figures[view, corner], found = read_figures(Path(log))
        problems += [f"{view} at {corner}: {problem}" for problem in found]

    # TABLE
    lines = [
        "# Quadrature divider, schematic against extracted",
        "",
        "Each column is one run of `DIVQ_FMAX=1 signoff sim signoff/samdip_divq.toml divq --corner CORNER`,",
        f"with `--schematic` for the schematic, made by `make divq-compare` on {args.host}.",
        "The change is extracted less schematic.",
    ]
    for corner in corners:
        lines += ["", f"## {corner}", "", "| Figure | Schematic | Extracted | Change |", "|---|---|---|---|"]
        for name, relative in FIGURES:
            cells = []
            for view in VIEWS:
                if (view, corner) not in figures:
                    cells.append("not run")
                else:
                    value = figures[view, corner].get(name)
                    cells.append("missing" if value is None else str(value))
            values = [figures.get((view, corner), {}).get(name) for view in VIEWS]
            cells.append(change(*values, relative) if None not in values else "")
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")

    if problems:
        print("divq-compare: " + "\ndivq-compare: ".join(problems), file=sys.stderr)
        print(f"divq-compare: {args.out} is incomplete", file=sys.stderr)
        return 1
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

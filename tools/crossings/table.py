#!/usr/bin/python3
import argparse
import math
import re
import sys
from pathlib import Path

# CROSSINGS
# Passives aligned with the transistors first, then crossed, at both supply and temperature ends
PROCESSES = [("ss", "aligned", "high", "ss_hot"), ("ss", "crossed", "low", "ss_low"),
             ("ff", "aligned", "low", "ff_cold"), ("ff", "crossed", "high", "ff_high")]
SUPPLIES = ["1.71", "1.89"]
TEMPERATURES = ["-40", "105"]
BENCHES = ["vco", "pump", "div16", "divq"]

# ROWS
# Each row of the short benches, with its heading and the digits it is shown with
ROWS = [
    ("osc_low", "f_low GHz", 3),
    ("osc_high", "f_high GHz", 3),
    ("band_overlap", "overlap %", 0),
    ("band_switch_oxide", "oxide margin V", 4),
    ("drift_hold", "drift hold mV", 1),
    ("spur", "spur dBc", 1),
    ("static_phase", "static phase ps", 1),
    ("fb_fall_offset", "fbclk fall ps", 2),
    ("quad_spacing_corners", "quadrature ps", 2),
]

# AIMS
# The plan's aims for figures that no row holds: (bench, figure, heading, digits, least)
AIMS = [
    ("vco", "tail_vds_v", "tail V (aim 0.2)", 3, 0.2),
    ("vco", "loop_gain", "loop gain (aim 2.5)", 3, 2.5),
    ("vco", "swing_v", "swing V (aim 0.8)", 3, 0.8),
    ("divq", "swing_i_mv", "divq swing I mV (aim 400)", 1, 400.0),
    ("divq", "swing_q_mv", "divq swing Q mV (aim 400)", 1, 400.0),
    ("divq", "divides_2p8", "divides 2.8 GHz", 0, 1.0),
    ("divq", "divides_3p6", "divides 3.6 GHz", 0, 1.0),
]
BIAS_SPREAD = 0.30

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
ROW_LINE = re.compile(rf"^row (\w+), (met|missed|measured|not measured)( on the schematic)?: (.*)$")
ROW_VALUE = re.compile(rf"^({NUMBER})(?: \S+)? \([^)]*\) at (\S+) temp=({NUMBER}) vdd=({NUMBER})$")
BEGIN = "<!-- crossings tables: generated -->"
END = "<!-- crossings tables: end -->"


class SummaryError(Exception):
    pass


def number(text, line):
    if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
        raise SummaryError(f"{line}: '{text}' is not a number")
    return float(text)


def crossing_name(process, passives, vdd, temp):
    return f"{process}_{passives}_{vdd}V_{temp}C"


def expected():
    found = []
    for process, kind, passives, corner in PROCESSES:
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                found.append({"name": crossing_name(process, passives, vdd, temp), "process": process, "kind": kind,
                              "passives": passives, "corner": corner, "vdd": vdd, "temp": temp})
    return found


# READING
def read(path):
    known = {entry["name"]: entry for entry in expected()}
    crossings, nominal, timings, faults, current = {}, {}, [], [], None
    for count, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        place = f"{path}:{count}"
        if not words:
            continue
        if words[0] == "nominal" and len(words) == 4 and words[2] == "=":
            nominal[words[1]] = number(words[3], place)
        elif words[0] == "timing" and len(words) >= 8:
            timings.append({"crossings": int(number(words[1], place)), "wall": number(words[2], place),
                            "cpu": None if words[3] == "none" else number(words[3], place), "jobs": words[4],
                            "cores": words[5], "commit": words[6], "host": " ".join(words[7:])})
        elif words[0] == "fault" and len(words) > 1 and current is None:
            faults.append(line[len("fault "):])
        elif words[0] == "crossing" and len(words) == 6:
            entry = known.get(words[1])
            if entry is None or [entry["process"], entry["kind"], entry["vdd"], entry["temp"]] != words[2:]:
                raise SummaryError(f"{place}: unknown crossing '{line}'")
            if words[1] in crossings:
                raise SummaryError(f"{place}: crossing {words[1]} twice")
            current = crossings[words[1]] = {"entry": entry, "rows": {}, "figures": {}, "runs": {}, "faults": [], "commit": None}
        elif current is None:
            raise SummaryError(f"{place}: '{line}' before any crossing")
        elif words[0] == "commit" and len(words) == 2:
            current["commit"] = words[1]
        elif words[0] == "time" and len(words) == 2:
            number(words[1], place)
        elif words[0] == "fault" and len(words) > 1:
            current["faults"].append(line[len("fault "):])
        elif words[0] == "figure" and len(words) == 5 and words[3] == "=":
            current["figures"].setdefault(words[1], {})[words[2]] = number(words[4], place)
        elif words[0] == "run" and len(words) >= 5 and ":" in line:
            text = line.split(": ", 1)[1] if ": " in line else ""
            current["runs"][words[1]] = "" if re.match(r"^\w+=", text) else (text or "no figures")
        elif words[0] == "row":
            read_row(line, place, current)
        else:
            raise SummaryError(f"{place}: cannot read '{line}'")
    return crossings, nominal, timings, faults


def read_row(line, place, current):
    entry = current["entry"]
    match = ROW_LINE.match(line)
    if not match or match[1] not in [name for name, _, _ in ROWS]:
        raise SummaryError(f"{place}: cannot read the row '{line}'")
    name, status, text = match[1], match[2], match[4]
    value = None
    if status != "not measured":
        found = ROW_VALUE.match(text)
        if not found:
            raise SummaryError(f"{place}: no value in '{line}'")
        if (found[2], float(found[3]), float(found[4])) != (entry["corner"], float(entry["temp"]), float(entry["vdd"])):
            raise SummaryError(f"{place}: the row is from {found[2]} temp={found[3]} vdd={found[4]}, not {entry['name']}")
        value = float(found[1])
    current["rows"][name] = (status, value)


# TABLES
def label(entry):
    temp = entry["temp"].replace("-", "−")
    return f"{entry['process']}, {entry['passives']}, {entry['vdd']} V, {temp} °C"


def shown(value, digits):
    return f"{value:.{digits}f}".replace("-", "−")


def row_cells(entry, crossing):
    cells, misses = [], []
    for name, _, digits in ROWS:
        status, value = crossing["rows"].get(name, ("missing", None))
        if status in ("met", "measured"):
            cells.append(shown(value, digits))
        elif status == "missed":
            cells.append(f"**{shown(value, digits)}** missed")
            misses.append(name)
        else:
            cells.append(status)
            misses.append(f"{name} {status}")
    return cells, misses


def figure(crossing, bench, name):
    return crossing["figures"].get(bench, {}).get(name)


def aim_cells(entry, crossing, nominal):
    cells, below = [], []
    for bench, name, _, digits, least in AIMS:
        value = figure(crossing, bench, name)
        if value is None:
            cells.append("missing")
            below.append(f"{name} missing")
        elif value < least:
            cells.append(f"**{shown(value, digits)}**")
            below.append(name)
        else:
            cells.append(shown(value, digits))

    band, trim = figure(crossing, "pump", "band_used"), figure(crossing, "pump", "trim_used")
    cells.append("missing" if band is None or trim is None else f"{band:.0f}, {trim:.0f}")
    skew = figure(crossing, "pump", "complement_skew_ps")
    cells.append("missing" if skew is None else shown(skew, 1))

    bias, centre = figure(crossing, "spread", "ib_ua"), nominal.get("ib_ua")
    if bias is None or centre is None:
        cells.append("missing")
        below.append("bias missing" if bias is None else "tt bias missing")
    else:
        change = bias / centre - 1
        text = f"{shown(bias, 1)} ({'+' if change >= 0 else '−'}{abs(100 * change):.0f}%)"
        if abs(change) > BIAS_SPREAD:
            cells.append(f"**{text}**")
            below.append("bias spread")
        else:
            cells.append(text)

    starts = [figure(crossing, "startup", f"start_ns_{ramp}") for ramp in ("1u", "100n")]
    if None in starts:
        cells.append("missing")
        below.append("bias start-up missing")
    elif min(starts) < 0:
        cells.append("**no start**")
        below.append("bias start-up")
    else:
        cells.append(f"{starts[0]:.0f}")
    ratios = []
    for ramp in ("1u", "100n"):
        peak, settled = figure(crossing, "startup", f"peak_ib_ua_{ramp}"), figure(crossing, "startup", f"restart_ib_ua_{ramp}")
        ratios.append(None if peak is None or settled is None or settled <= 0 else peak / settled)
    cells.append("missing" if None in ratios else f"{max(ratios):.2f}")
    return cells, below


def tables(crossings, nominal, timings, run_faults):
    row_head = ["Crossing", *[heading for _, heading, _ in ROWS], "Rows missed"]
    aim_head = ["Crossing", *[heading for _, _, heading, _, _ in AIMS], "band, trim", "up/upb skew ps",
                "bias µA (from tt)", "bias start ns", "restart peak/settled", "Below aim"]
    lines = [table_head(row_head)]
    aims = [table_head(aim_head)]
    faults = [f"- {text}." for text in run_faults]
    for entry in expected():
        crossing = crossings.get(entry["name"])
        if crossing is None:
            lines.append(table_line([label(entry), *[""] * (len(row_head) - 2), "not run"]))
            aims.append(table_line([label(entry), *[""] * (len(aim_head) - 2), "not run"]))
            continue
        cells, misses = row_cells(entry, crossing)
        lines.append(table_line([label(entry), *cells, ", ".join(misses) or "none"]))
        cells, below = aim_cells(entry, crossing, nominal)
        aims.append(table_line([label(entry), *cells, ", ".join(below) or "none"]))
        for bench in BENCHES:
            if bench not in crossing["runs"]:
                faults.append(f"- {label(entry)}: the {bench} bench did not run.")
            elif crossing["runs"][bench]:
                faults.append(f"- {label(entry)}: the {bench} bench failed ({crossing['runs'][bench]}).")
        faults += [f"- {label(entry)}: {text}." for text in crossing["faults"]]

    out = ["\n".join(lines), "\n".join(aims)]
    if faults:
        out.append("Faults in the run:\n\n" + "\n".join(faults))
    times = [table_head(["Crossings", "Wall min", "CPU s", "Jobs × cores", "Commit", "Host"])]
    for one in timings:
        times.append(table_line([str(one["crossings"]), f"{one['wall'] / 60:.1f}", "missing" if one["cpu"] is None else f"{one['cpu']:.0f}",
                                 f"{one['jobs']} × {one['cores']}", one["commit"], one["host"]]))
    out.append("\n".join(times))
    return "\n\n".join(out) + "\n"


def table_head(words):
    return table_line(words) + "\n" + "|---" * len(words) + "|"


def table_line(words):
    return "| " + " | ".join(words) + " |"


def first_line(crossings, summary):
    commits = sorted({one["commit"] or "unknown" for one in crossings.values()})
    return (f"The tables in this note are generated by make crossings (tools/crossings/table.py) from {summary}, "
            f"{len(crossings)} of 16 crossings run at {', '.join(commits) or 'no commit'}. The text around them is written by hand.")


# DOCUMENT
def into_document(path, crossings, text, summary):
    lines = Path(path).read_text().splitlines()
    if BEGIN not in lines or END not in lines or lines.index(BEGIN) > lines.index(END):
        raise SummaryError(f"{path} has no '{BEGIN}' ... '{END}' block")
    start, stop = lines.index(BEGIN), lines.index(END)
    body = [first_line(crossings, summary), *lines[1:start + 1], "", text.rstrip("\n"), "", *lines[stop:]]
    Path(path).write_text("\n".join(body) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("summary")
    parser.add_argument("--doc", help="replace the generated block and first line of this note")
    args = parser.parse_args()
    try:
        crossings, nominal, timings, faults = read(args.summary)
        if not crossings:
            raise SummaryError(f"{args.summary} holds no crossing")
        text = tables(crossings, nominal, timings, faults)
        if args.doc:
            into_document(args.doc, crossings, text, args.summary)
        else:
            sys.stdout.write(first_line(crossings, args.summary) + "\n\n" + text)
    except (OSError, SummaryError) as error:
        print(f"crossings table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/python3
import argparse
import math
import re
import subprocess
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

BUDGET_PS = 0.1                 # the supply's own rms share of the jitter row
UNIT_DENSITY = 1e-9             # V/rtHz given to the model, every share scales with it
TONE_V, TONE_HZ = 0.01, 10e6
DECADES = [("10k", "10 to 100 kHz", 10e3), ("100k", "100 kHz to 1 MHz", 100e3), ("1m", "1 to 10 MHz", 1e6),
           ("10m", "10 to 50 MHz", 10e6)]

# Example supplies the limit is held against, white over 10 kHz to 50 MHz
PHY_RMS_V = 10e-3               # the low end of a DRAM PHY supply's switching noise
LDO_DENSITY = 100e-9            # within the tens to hundreds of nV/rtHz of a typical LDO's output
BAND_HZ = 50e6 - 10e3

NUMBER = re.compile(r"^-?[0-9.]+([eE][-+]?[0-9]+)?$")
BENCH_FIGURES = ["supply_pushing_mhz_per_v", "supply_band", "supply_vctrl_v", "supply_tank_cm_per_v",
                 "supply_tail_vds_v", "supply_swing_v"]
RANGE_FIGURES = ["f_low_ghz", "f_high_ghz", "overlap_pct", "tail_vds_v", "swing_v"]

Corner = namedtuple("Corner", "name run params vdd bench loop supply")


class TableError(Exception):
    pass


def figures(text, source):
    found = {}
    for line in text.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2 and re.fullmatch(r"[a-z0-9_]+", parts[0]):
            if parts[0] in found:
                raise TableError(f"{source}: {parts[0]} given twice")
            found[parts[0]] = parts[1].strip()
    return found


def numbers(found, names, source):
    values = {}
    for name in names:
        if name not in found:
            raise TableError(f"{source}: no {name}")
        if not NUMBER.match(found[name]):
            raise TableError(f"{source}: {name} is not a number: '{found[name]}'")
        values[name] = float(found[name])
    return values


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None


def bench_figures(run, names):
    log = Path(run) / "command.log"
    return numbers(figures(read_text(log), log), names, log)


def corner_supply(params, name):
    found = figures(read_text(params), params)
    if found.get("corner") != name:
        raise TableError(f"{params}: not the parameter file of corner {name}")
    return numbers(found, ["vdd_v"], params)["vdd_v"]


def band_points(run, band):
    rows = []
    table = Path(run) / "bands.csv"
    lines = read_text(table).splitlines()
    if not lines or lines[0] != "band,vctrl,freq_hz":
        raise TableError(f"{table}: header is not band,vctrl,freq_hz")
    for line in lines[1:]:
        cells = line.split(",")
        if len(cells) != 3 or not all(NUMBER.match(cell) for cell in cells):
            raise TableError(f"{table}: garbled row '{line}'")
        if int(float(cells[0])) == band:
            rows.append((float(cells[1]), float(cells[2])))
    if len(rows) < 2:
        raise TableError(f"{table}: band {band} has fewer than two points")
    return sorted(rows)


# The operating band's points from the bench's band table, as the model's --tuning table
def write_tuning(run, band, path):
    rows = band_points(run, band)
    Path(path).write_text("vctrl_v,freq_hz\n" + "".join(f"{v:.6g},{f:.9e}\n" for v, f in rows))


def model(binary, arguments, names):
    command = [binary] + arguments
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise TableError(f"{binary}: {error.strerror}") from None
    if result.returncode != 0:
        raise TableError(f"{' '.join(command)} failed: {result.stderr.strip()}")
    return numbers(figures(result.stdout, binary), names, " ".join(command))


def characterise(binary, name, run, params, work):
    vdd = corner_supply(params, name)
    bench = bench_figures(run, BENCH_FIGURES)
    band = int(bench["supply_band"])
    tuning = Path(work) / f"{name}_band{band}.csv"
    write_tuning(run, band, tuning)
    common = ["--params", str(params), "--tuning", str(tuning), "--band", str(band)]
    loop = model(binary, ["linear"] + common, ["band", "trim", "vctrl_lock_v", "kvco_mhz_per_v", "bw_mhz", "peaking_db"])
    shares = ["supply_jitter_ps", "supply_tone_ps_peak"] + [f"supply_jitter_{key}_ps" for key, _, _ in DECADES]
    supply = model(binary, ["jitter"] + common + ["--supply-density", f"{UNIT_DENSITY:g}",
                                                  "--pushing", f"{1e6 * bench['supply_pushing_mhz_per_v']:.6g}",
                                                  "--tone-amplitude", f"{TONE_V:g}", "--tone-offset", f"{TONE_HZ:g}"],
                   shares)
    for key in shares:
        if not supply[key] > 0:
            raise TableError(f"the model gave {key} = {supply[key]} at {name}")
    return Corner(name, run, params, vdd, bench, loop, supply)


# Density in nV/rtHz whose share alone is the budget, the shares being linear in the density
def allowed(share_ps):
    return 1e9 * UNIT_DENSITY * BUDGET_PS / share_ps


def range_limits(path):
    try:
        with open(path, "rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    limits = {}
    for name, figure in (("osc_low", "f_low_ghz"), ("osc_high", "f_high_ghz"), ("band_overlap", "overlap_pct")):
        spec = [row for row in specs if row.get("name") == name]
        if len(spec) != 1 or ("max" in spec[0]) == ("min" in spec[0]):
            raise TableError(f"{path}: no single bound on {name}")
        bound = "max" if "max" in spec[0] else "min"
        limits[figure] = (name, bound, float(spec[0][bound]))
    return limits


def write_document(corners, regulated, limits, commit, out):
    runs = ", ".join(corner.run for corner in corners)
    files = ", ".join(str(corner.params) for corner in corners)
    extra = f" and {regulated[0]}" if regulated else ""
    out.write(f"Generated by make supply-noise-table (tools/supply_noise.py) from the vco bench runs of make supply-noise "
              f"in {runs}{extra}, and {files}, at commit {commit}.\n\n")
    out.write("# Supply noise\n\n")
    out.write(
        "The oscillator, the quadrature divider and the bias run from the IP's one supply. The tank's common mode "
        "follows that supply, while both varactor groups have their wells on voltages held against ground (vctrl and "
        "vslow), so supply noise moves the oscillator by its supply pushing. The loop removes what lies well inside its tracking bandwidth and passes the rest, "
        "1 − H, as the oscillator's own noise. These figures are estimates from the loop model. The pushing comes "
        "from the schematic `vco` bench (extracted divider) at the band that BAND keeps and at that band's 3.2 GHz "
        "control voltage, with the oscillator, divider and bias supplies 1% either side of the corner's own. The loop "
        "is the model's on the corner's parameter file, with that band's tuning points from the same bench run.\n\n")

    worst_white = min(allowed(corner.supply["supply_jitter_ps"]) for corner in corners)
    phy_density = PHY_RMS_V / math.sqrt(BAND_HZ)
    out.write("## Operating conditions\n\n")
    out.write(
        f"A supply noise adds at most {BUDGET_PS:g} ps to the jitter row when its own share of the jitter, integrated "
        "from 10 kHz to 50 MHz through the pushing and 1 − H, is at most "
        f"{BUDGET_PS:g} ps rms on its own. Since the shares add in power, the jitter row itself rises by less. A white "
        f"supply noise must then stay below {worst_white:.1f} nV/√Hz, the lowest figure of the corners below. ")
    if worst_white * 1e-9 < LDO_DENSITY:
        out.write(
            "This is below what a PHY's supply gives. A DRAM PHY's supply carries tens of mV of switching noise "
            f"({PHY_RMS_V * 1e3:g} mV rms spread evenly over the band is {1e6 * phy_density:.2f} µV/√Hz), and a typical "
            "LDO's output noise is tens to hundreds of nV/√Hz. The oscillator, divider and bias therefore need a "
            "supply of their own, regulated by a low-noise regulator or filtered as set out below, and cannot share "
            "the PHY's supply unfiltered.\n\n")
    else:
        out.write("A typical LDO's output meets this without further filtering.\n\n")

    out.write("## Pushing at the operating point\n\n")
    out.write("| Corner | Supply (V) | Band | vctrl (V) | Pushing (MHz/V) | Tank common mode (V/V) | "
              "Model band, trim | Model vctrl (V) | Model Kvco (MHz/V) | Model bandwidth (MHz) |\n"
              "|---|---|---|---|---|---|---|---|---|---|\n")
    for corner in corners:
        b, loop = corner.bench, corner.loop
        out.write(f"| {corner.name} | {corner.vdd:g} | {int(b['supply_band'])} | {b['supply_vctrl_v']:.3f} | "
                  f"{b['supply_pushing_mhz_per_v']:.1f} | {b['supply_tank_cm_per_v']:.3f} | "
                  f"{int(loop['band'])}, {int(loop['trim'])} | {loop['vctrl_lock_v']:.3f} | {loop['kvco_mhz_per_v']:.1f} | "
                  f"{loop['bw_mhz']:.2f} |\n")
    out.write("\nThe tank common mode column is its change per volt of supply. The model's Kvco and bandwidth are "
              "those at its own lock point, where the slow path leaves vctrl at the mid preset once it has settled.\n\n")

    out.write("## Allowed supply noise density\n\n")
    out.write(f"Each row is the density that, lying in that offset band alone, gives the supply a {BUDGET_PS:g} ps rms "
              "share. The last rows hold for a white density across the whole band and for a tone.\n\n")
    names = " | ".join(corner.name for corner in corners)
    out.write(f"| Supply noise (nV/√Hz) | {names} |\n|---|" + "---|" * len(corners) + "\n")
    for key, label, _ in DECADES:
        cells = " | ".join(f"{allowed(corner.supply[f'supply_jitter_{key}_ps']):.1f}" for corner in corners)
        out.write(f"| {label} | {cells} |\n")
    cells = " | ".join(f"{allowed(corner.supply['supply_jitter_ps']):.1f}" for corner in corners)
    out.write(f"| white, 10 kHz to 50 MHz | {cells} |\n\n")
    out.write(f"| {TONE_V * 1e3:g} mV tone at {TONE_HZ / 1e6:g} MHz | {names} |\n|---|" + "---|" * len(corners) + "\n")
    cells = " | ".join(f"{corner.supply['supply_tone_ps_peak']:.2f}" for corner in corners)
    out.write(f"| timing on both clocks (ps peak) | {cells} |\n")
    cells = " | ".join(f"{1e3 * TONE_V * BUDGET_PS / corner.supply['supply_tone_ps_peak']:.3f}" for corner in corners)
    out.write(f"| tone amplitude for {BUDGET_PS:g} ps peak (mV) | {cells} |\n\n")

    out.write("## Filtering\n\n")
    out.write(
        "The table gives the rejection that a filter or regulator ahead of the IP's supply must give at the low end of each "
        f"offset band, against two example supplies: {PHY_RMS_V * 1e3:g} mV rms of PHY switching noise spread "
        f"evenly from 10 kHz to 50 MHz ({1e6 * phy_density:.2f} µV/√Hz) and an LDO output of "
        f"{1e9 * LDO_DENSITY:.0f} nV/√Hz. Neither is a measured supply.\n\n")
    header = " | ".join(f"{corner.name}, PHY | {corner.name}, LDO" for corner in corners)
    out.write(f"| Offset band | {header} |\n|---|" + "---|" * (2 * len(corners)) + "\n")
    corner_hz = []
    for key, label, start in DECADES:
        cells = []
        for corner in corners:
            limit = 1e-9 * allowed(corner.supply[f"supply_jitter_{key}_ps"])
            for density in (phy_density, LDO_DENSITY):
                rejection = 20 * math.log10(density / limit)
                cells.append(f"{rejection:.0f} dB" if rejection > 0 else "none")
            corner_hz.append(start * limit / phy_density)
        out.write(f"| {label} | {' | '.join(cells)} |\n")
    pole = min(corner_hz)
    out.write(
        f"\nA single RC pole gives this against the PHY supply with its corner at or below {pole / 1e3:.2f} kHz. "
        "Since the oscillator, divider and bias draw several mA, that is an off-chip capacitor of microfarads "
        "behind a few tens of ohms, whose drop comes off the tail's headroom. A low-noise LDO for these blocks alone "
        "must keep its own output noise below the white figure above.\n\n")

    if regulated:
        path, supply, bench, points = regulated
        slow = [corner for corner in corners if corner.name == "ss_hot"]
        if not slow or not supply < slow[0].vdd:
            raise TableError("a regulated supply needs the ss_hot corner and a supply below its own")
        out.write("## Regulated supply at ss_hot\n\n")
        out.write(
            f"With the oscillator, divider and bias on a regulator that drops {slow[0].vdd - supply:.2f} V from the "
            f"{slow[0].vdd:g} V supply of ss_hot, they run at {supply:g} V. The `vco` bench at ss_hot with that supply "
            "gives the figures below (schematic, extracted divider).\n\n")
        out.write("| Figure | Value | Row |\n|---|---|---|\n")
        out.write(f"| operating band, vctrl | {int(bench['supply_band'])}, {bench['supply_vctrl_v']:.3f} V | |\n")
        out.write(f"| tail drain-source voltage at the operating point, {0.99 * supply:.3f} V | "
                  f"{bench['supply_tail_vds_v']:.3f} V | |\n")
        out.write(f"| differential swing at the operating point | {bench['supply_swing_v']:.3f} V | |\n")
        out.write(f"| least tail voltage, every band and vctrl | {bench['tail_vds_v']:.3f} V | |\n")
        out.write(f"| least swing, every band and vctrl | {bench['swing_v']:.3f} V | |\n")
        for (v0, f0), (v1, f1) in zip(points, points[1:]):
            out.write(f"| Kvco of the operating band, {v0:g} to {v1:g} V | {(f1 - f0) / (v1 - v0) / 1e6:.1f} MHz/V | |\n")
        out.write(f"| supply pushing | {bench['supply_pushing_mhz_per_v']:.1f} MHz/V | |\n")
        held = []
        for figure in ("f_low_ghz", "f_high_ghz", "overlap_pct"):
            row, bound, limit = limits[figure]
            value = bench[figure]
            ok = value <= limit if bound == "max" else value >= limit
            held.append(ok)
            unit = "%" if figure == "overlap_pct" else " GHz"
            word = "at most" if bound == "max" else "at least"
            out.write(f"| {figure} | {value:.4g}{unit} | `{row}`, {word} {limit:g}{unit}: "
                      f"{'holds' if ok else 'missed'} |\n")
        out.write("\n" + ("The range rows still hold at this supply.\n" if all(held)
                          else "The range rows do not all hold at this supply.\n"))


def main():
    parser = argparse.ArgumentParser(description="Writes the datasheet's supply noise figures from vco bench runs.")
    parser.add_argument("--commit", required=True, help="commit the runs were made at")
    parser.add_argument("--model", required=True, help="samdip-model")
    parser.add_argument("--limits", required=True, help="the locked limits file, for the range rows")
    parser.add_argument("--work", required=True, help="folder for the tuning tables given to the model")
    parser.add_argument("--regulated", nargs=2, metavar=("RUN", "VDD"), help="the vco bench's folder at ss_hot on a lower supply")
    parser.add_argument("runs", nargs="+", help="CORNER RUN PARAMS for each corner, RUN being the vco bench's folder")
    arguments = parser.parse_args()
    if len(arguments.runs) % 3:
        parser.error("give CORNER RUN PARAMS for every corner")

    try:
        corners = [characterise(arguments.model, *arguments.runs[k : k + 3], arguments.work)
                   for k in range(0, len(arguments.runs), 3)]
        limits = range_limits(arguments.limits)
        regulated = None
        if arguments.regulated:
            run, vdd = arguments.regulated
            if not NUMBER.match(vdd) or not float(vdd) > 0:
                raise TableError(f"the regulated supply is not a voltage: '{vdd}'")
            bench = bench_figures(run, BENCH_FIGURES + RANGE_FIGURES)
            regulated = (run, float(vdd), bench, band_points(run, int(bench["supply_band"])))
        write_document(corners, regulated, limits, arguments.commit, sys.stdout)
    except TableError as error:
        print(f"supply_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

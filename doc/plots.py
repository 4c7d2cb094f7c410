# BOORA datasheet plots

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

ROOT = Path(__file__).resolve().parent.parent

CORNERS = ("tt", "slow_cold", "fast_hot", "sf_cold", "fs_hot")
COLOURS = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#17becf", "#7f7f7f")
CODES = tuple(range(-8, 8))
TRIM_TEMPERATURE = 27
TARGET_V = 1.60
LOW_LIMIT_V = 1.54
HIGH_LIMIT_V = 1.66

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TRIPS_HEADER = ["code", "temp_c", "trip_v"]
RAMP_HEADER = ["corner", "source", "rate_v_per_s", "fall_v", "rise_v"]
WAVE_HEADER = ["time", "v(vdd)", "v(reset_n)"]
SOURCES = ("model", "transistors")

WIDTH_IN = 6.4
HEIGHT_IN = 4.0
DPI = 100


class InputError(RuntimeError):
    pass


# Reading

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not a finite number")
    return value


def read_csv(path, header):
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [name.strip() for name in rows[0]] != header:
        found = ",".join(rows[0]) if rows else "an empty file"
        raise InputError(f"{path}: expected the header {','.join(header)}, found {found}")
    body = []
    for line, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(header):
            raise InputError(f"{path}:{line}: expected {len(header)} fields, found {len(row)}")
        body.append((line, [field.strip() for field in row]))
    if not body:
        raise InputError(f"{path}: no data rows")
    return body


def corner_order(names):
    known = [name for name in CORNERS if name in names]
    return known + sorted(set(names) - set(CORNERS))


def read_trips(run):
    path = run / "spec" / "values.csv"
    print(f"plots: reading {path}")
    trips = {"trip_fall": {}, "trip_rise": {}}
    netlists = set()
    for line, (row, where, value, unit, netlist) in read_csv(path, VALUES_HEADER):
        if row not in trips:
            continue
        place = f"{path}:{line}"
        match = re.fullmatch(r"(\S+) temp=(-?\d+(?:\.\d+)?)", where)
        if not match:
            raise InputError(f"{place}: cannot read the corner and temperature from '{where}'")
        if unit != "V":
            raise InputError(f"{place}: expected the unit V, found '{unit}'")
        if not netlist:
            raise InputError(f"{place}: the netlist column is empty")
        key = (match.group(1), float(match.group(2)))
        if key in trips[row]:
            raise InputError(f"{place}: {row} at '{where}' is listed twice")
        trips[row][key] = number(value, place)
        netlists.add(netlist)

    # every corner needs both trips at the same temperatures
    for row, points in trips.items():
        if not points:
            raise InputError(f"{path}: no {row} rows")
    if trips["trip_fall"].keys() != trips["trip_rise"].keys():
        corner, temp = sorted(trips["trip_fall"].keys() ^ trips["trip_rise"].keys())[0]
        raise InputError(f"{path}: {corner} at {temp:g} C has only one of trip_fall and trip_rise")
    corners = corner_order({corner for corner, _ in trips["trip_fall"]})
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise InputError(f"{path}: no trip rows at {', '.join(missing)}")
    temperatures = sorted({temp for _, temp in trips["trip_fall"]})
    for corner in corners:
        absent = [temp for temp in temperatures if (corner, temp) not in trips["trip_fall"]]
        if absent:
            raise InputError(f"{path}: {corner} has no trip at {', '.join(f'{temp:g}' for temp in absent)} C")

    return corners, temperatures, trips, " and ".join(sorted(netlists))


def read_trim(run, corners):
    transfer = {}
    for corner in corners:
        path = run / "spec" / "trim" / corner / "trips.csv"
        print(f"plots: reading {path}")
        points = {}
        for line, (code, temp, trip) in read_csv(path, TRIPS_HEADER):
            place = f"{path}:{line}"
            if number(temp, place) != TRIM_TEMPERATURE:
                continue
            code_value = number(code, place)
            if code_value not in CODES:
                raise InputError(f"{place}: trim code {code} is outside -8 to 7")
            if code_value in points:
                raise InputError(f"{place}: code {code} at {TRIM_TEMPERATURE} C is listed twice")
            points[int(code_value)] = number(trip, place)
        missing = [code for code in CODES if code not in points]
        if missing:
            raise InputError(f"{path}: no trip at {TRIM_TEMPERATURE} C for code {', '.join(map(str, missing))}")
        transfer[corner] = [points[code] for code in CODES]
    return transfer


def read_wave(folder):
    path = folder / "wave.dat"
    print(f"plots: reading {path}")
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    names = lines[0].lower().split() if lines else []
    if names != WAVE_HEADER:
        raise InputError(f"{path}: expected the columns {' '.join(WAVE_HEADER)}, found {' '.join(names) or 'none'}")
    rows = []
    for line, text in enumerate(lines[1:], start=2):
        fields = text.split()
        if not fields:
            continue
        if len(fields) != len(WAVE_HEADER):
            raise InputError(f"{path}:{line}: expected {len(WAVE_HEADER)} columns, found {len(fields)}")
        rows.append([number(field, f"{path}:{line}") for field in fields])
    data = np.array(rows).reshape(-1, len(WAVE_HEADER))
    if len(data) < 2:
        raise InputError(f"{path}: fewer than two time points")
    if np.any(np.diff(data[:, 0]) < 0):
        raise InputError(f"{path}: time runs backwards")
    return data[:, 0], data[:, 1], data[:, 2]


def read_ramp(records):
    path = records / "ramp_rate.csv"
    print(f"plots: reading {path}")
    series = {}
    skipped = []
    for line, (corner, source, rate, fall, rise) in read_csv(path, RAMP_HEADER):
        place = f"{path}:{line}"
        if not corner:
            raise InputError(f"{place}: the corner is empty")
        if source not in SOURCES:
            raise InputError(f"{place}: source '{source}' is neither model nor transistors")
        rate_value = number(rate, place)
        if rate_value <= 0:
            raise InputError(f"{place}: the ramp rate must be positive, found {rate}")
        for edge, text in (("fall", fall), ("rise", rise)):
            if not text:
                skipped.append(f"{corner} {source} {edge} at {rate_value:g} V/s")
                continue
            series.setdefault((corner, source, edge), []).append((rate_value, number(text, place)))
    if not series:
        raise InputError(f"{path}: no trip values")
    for key in series:
        series[key].sort()
    return series, skipped


# Figures

def new_figure():
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, layout="constrained")
    axes.grid(True, color="#dddddd", linewidth=0.6)
    axes.set_axisbelow(True)
    return figure, axes


def limit_lines(axes):
    for level in (LOW_LIMIT_V, HIGH_LIMIT_V):
        axes.axhline(level, color="#555555", linestyle="--", linewidth=1)


def colour_of(corners):
    return {corner: COLOURS[index % len(COLOURS)] for index, corner in enumerate(corners)}


# Stack the corners in reverse, so tt is drawn last and stays visible where the others lie on it.
def layer(corners, corner):
    return 3 + len(corners) - corners.index(corner)


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py"})
    plt.close(figure)
    print(f"plots: wrote {path} ({path.stat().st_size / 1024:.1f} kB)")


def plot_temperature(corners, temperatures, trips, netlist, path):
    figure, axes = new_figure()
    colours = colour_of(corners)
    for corner in corners:
        for row, marker, style in (("trip_fall", "v", "-"), ("trip_rise", "^", ":")):
            values = [trips[row][(corner, temp)] for temp in temperatures]
            axes.plot(temperatures, values, color=colours[corner], marker=marker, linestyle=style,
                      markersize=4, linewidth=1.2, zorder=layer(corners, corner))
    limit_lines(axes)
    axes.set_xticks(temperatures)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Trip (V)")
    netlists = "netlists" if " and " in netlist else "netlist"
    axes.set_title(f"Trip against temperature, TRIM = 0000, {netlist} {netlists}", fontsize=10)
    corner_keys = [Line2D([], [], color=colours[corner], linewidth=2, label=corner) for corner in corners]
    style_keys = [
        Line2D([], [], color="black", marker="v", linestyle="-", markersize=4, label="falling"),
        Line2D([], [], color="black", marker="^", linestyle=":", markersize=4, label="rising"),
        Line2D([], [], color="#555555", linestyle="--", label="limits"),
    ]
    axes.legend(handles=corner_keys + style_keys, fontsize=7, ncol=2, loc="lower center")
    save(figure, path)


def plot_trim(corners, transfer, path):
    figure, axes = new_figure()
    colours = colour_of(corners)
    for corner in corners:
        axes.plot(CODES, transfer[corner], color=colours[corner], marker="o", markersize=3,
                  linewidth=1.2, label=corner, zorder=layer(corners, corner))
    axes.axhline(TARGET_V, color="#555555", linestyle="--", linewidth=1, label=f"{TARGET_V:.2f} V target")
    axes.set_xticks(CODES)
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("Falling trip (V)")
    axes.set_title(f"Trim transfer at {TRIM_TEMPERATURE} C", fontsize=10)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, path)


def plot_wave(time, supply, reset_n, title, path):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI,
                                         layout="constrained")
    top_v = max(2.0, supply.max(), reset_n.max()) + 0.1
    for axes, values, name, colour in ((top, supply, "VDD", "#1f77b4"), (bottom, reset_n, "RESET_N", "#d62728")):
        axes.plot(time * 1e6, values, color=colour, linewidth=1.4)
        axes.set_ylim(-0.1, top_v)
        axes.set_ylabel(f"{name} (V)")
        axes.grid(True, color="#dddddd", linewidth=0.6)
        axes.set_axisbelow(True)
    bottom.set_xlim(time[0] * 1e6, time[-1] * 1e6)
    bottom.set_xlabel("Time (us)")
    top.set_title(title, fontsize=10)
    save(figure, path)


def plot_ramp(series, path):
    figure, axes = new_figure()
    corners = corner_order({corner for corner, _, _ in series})
    colours = colour_of(corners)
    styles = {
        ("model", "fall"): {"linestyle": "-", "linewidth": 1.2},
        ("model", "rise"): {"linestyle": "-.", "linewidth": 1.2},
        ("transistors", "fall"): {"linestyle": "none", "marker": "v", "markersize": 5},
        ("transistors", "rise"): {"linestyle": "none", "marker": "^", "markersize": 5},
    }
    for (corner, source, edge), points in sorted(series.items(), key=lambda item: SOURCES.index(item[0][1])):
        rates, trips = zip(*points)
        axes.plot(rates, trips, color=colours[corner], zorder=layer(corners, corner), **styles[(source, edge)])
    limit_lines(axes)
    axes.set_xscale("log")
    axes.set_xlabel("Supply ramp rate (V/s)")
    axes.set_ylabel("Trip (V)")
    axes.set_title("Trip against supply ramp rate", fontsize=10)
    corner_keys = [Line2D([], [], color=colours[corner], linewidth=2, label=corner) for corner in corners]
    style_keys = [
        Line2D([], [], color="black", label=f"{edge}, {source}", **styles[(source, edge)])
        for source in SOURCES for edge in ("fall", "rise")
    ]
    style_keys.append(Line2D([], [], color="#555555", linestyle="--", label="limits"))
    axes.legend(handles=corner_keys + style_keys, fontsize=7, ncol=2, loc="best")
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="Make the BOORA datasheet plots from a sign-off run.")
    parser.add_argument("--run", type=Path, required=True, help="sign-off output folder, such as build/signoff/boora")
    parser.add_argument("--records", type=Path, required=True, help="folder holding ramp_rate.csv")
    parser.add_argument("--wave", type=Path, required=True, help="folder holding wave.dat")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files (default doc)")
    arguments = parser.parse_args()

    # read and check every input before the first figure is written
    try:
        corners, temperatures, trips, netlist = read_trips(arguments.run)
        transfer = read_trim(arguments.run, corners)
        time, supply, reset_n = read_wave(arguments.wave)
        series, skipped = read_ramp(arguments.records)
    except (InputError, OSError, csv.Error) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    if skipped:
        print(f"plots: left out {len(skipped)} ramp-rate points without a trip: {', '.join(skipped)}")

    # waveform title names the corner when the folder is a corner's run
    title = "Power-up and brown-out"
    if arguments.wave.name in corners:
        title += f" at {arguments.wave.name}"

    arguments.out.mkdir(parents=True, exist_ok=True)
    plot_temperature(corners, temperatures, trips, netlist, arguments.out / "trip_temperature.png")
    plot_trim(corners, transfer, arguments.out / "trim.png")
    plot_wave(time, supply, reset_n, title, arguments.out / "waveforms.png")
    plot_ramp(series, arguments.out / "ramp_rate.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

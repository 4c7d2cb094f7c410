# BOORA dVBE measurement

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from boora import spice

K_OVER_Q = 8.617333262e-5
ZERO_C_K = 273.15

LOWEST_C = -60.0
HIGHEST_C = 200.0
LOWEST_VBE_V = 0.2
HIGHEST_VBE_V = 1.2
MIN_POINTS = 3

# PTAT bounds, as fractions of the mean dVBE
INTERCEPT_FRACTION = 0.10  # PTAT meets 0 V at 0 K, and VAR and ISE of the SKY130 pnp move that by under 1 % of dVBE
RESIDUAL_FRACTION = 0.02  # kT/q ln N is straight in T, and the SKY130 pair bows by under 0.1 % of dVBE

# Bench
TEMPERATURES = (-40, -15, 10, 27, 45, 65, 85, 105)
REPORT_TEMPERATURE = 27
THEVENIN_OHMS = 95e3
LOAD_F = 100e-15
SWEEP_START_V = 1.0
SWEEP_STOP_V = 1.6
SWEEP_STEP_V = 1e-3
SAVED = ("vdiv", "a", "b", "xcore.e12")
SIMULATOR = spice.SIMULATOR


class MeasurementError(ValueError):
    pass


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Fit:
    slope_v_per_k: float
    ratio: float
    intercept_v: float
    max_residual_v: float
    dvbe_v: np.ndarray


# Input checks

def as_vector(name, values):
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} are not numbers") from None
    if vector.ndim != 1:
        raise MeasurementError(f"{name} must be a list of values, not an array of {vector.ndim} dimensions")
    if not np.all(np.isfinite(vector)):
        raise MeasurementError(f"{name} hold a value that is not finite")
    return vector


def as_current(name, values, size):
    try:
        current = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number") from None
    if current.ndim == 0:
        current = np.full(size, float(current))
    elif current.shape != (size,):
        raise MeasurementError(f"{name} has {current.size} values for {size} temperatures")
    if not np.all(np.isfinite(current)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    if np.any(current <= 0):
        raise MeasurementError(f"{name} must be positive, got {current.min():g} A")
    return current


def check_temperatures(temperatures):
    if temperatures.size < MIN_POINTS:
        raise MeasurementError(f"a slope needs at least {MIN_POINTS} temperatures, got {temperatures.size}")
    steps = np.diff(temperatures)
    if np.any(steps == 0):
        repeated = temperatures[1:][steps == 0][0]
        raise MeasurementError(f"temperature {repeated:g} C is repeated")
    if np.any(steps < 0):
        raise MeasurementError("temperatures must be in rising order")
    if temperatures[0] < LOWEST_C or temperatures[-1] > HIGHEST_C:
        raise MeasurementError(f"temperatures run from {temperatures[0]:g} to {temperatures[-1]:g} C, "
                               f"outside {LOWEST_C:g} to {HIGHEST_C:g} C")


def check_vbe(name, vbe):
    outside = (vbe < LOWEST_VBE_V) | (vbe > HIGHEST_VBE_V)
    if np.any(outside):
        raise MeasurementError(f"{name} of {vbe[outside][0]:.4f} V is outside "
                               f"{LOWEST_VBE_V:g} to {HIGHEST_VBE_V:g} V")


# Slope and area ratio

def measure(temperatures_c, vbe_single, vbe_multiple, current_single=None, current_multiple=None):
    temperatures = as_vector("temperatures", temperatures_c)
    single = as_vector("single VBE values", vbe_single)
    multiple = as_vector("multiple VBE values", vbe_multiple)
    if not temperatures.size == single.size == multiple.size:
        raise MeasurementError(f"{temperatures.size} temperatures, {single.size} single and "
                               f"{multiple.size} multiple VBE values differ in length")
    check_temperatures(temperatures)
    check_vbe("single VBE", single)
    check_vbe("multiple VBE", multiple)

    kelvin = temperatures + ZERO_C_K
    dvbe = single - multiple

    # remove the part set by unequal currents, leaving VT ln N
    if (current_single is None) != (current_multiple is None):
        raise MeasurementError("give both currents or neither")
    if current_single is not None:
        single_a = as_current("single current", current_single, kelvin.size)
        multiple_a = as_current("multiple current", current_multiple, kelvin.size)
        dvbe = dvbe - K_OVER_Q * kelvin * np.log(single_a / multiple_a)

    if np.any(dvbe <= 0):
        index = int(np.argmax(dvbe <= 0))
        raise MeasurementError(f"dVBE is {dvbe[index] * 1e3:.3f} mV at {temperatures[index]:g} C, "
                               "so the implied area ratio is below 1 and the pair looks swapped")

    slope, intercept = np.polyfit(kelvin, dvbe, 1)
    if slope <= 0:
        raise MeasurementError(f"dVBE falls by {-slope * 1e6:.2f} uV/K, so the implied area ratio is "
                               "below 1 and the pair looks swapped")

    # PTAT shape
    level = float(np.mean(dvbe))
    residual = dvbe - (slope * kelvin + intercept)
    max_residual = float(np.max(np.abs(residual)))
    if abs(intercept) > INTERCEPT_FRACTION * level:
        raise MeasurementError(f"the fitted dVBE is {intercept * 1e3:.3f} mV at 0 K, more than "
                               f"{INTERCEPT_FRACTION:.0%} of its mean {level * 1e3:.3f} mV, so it is not PTAT")
    if max_residual > RESIDUAL_FRACTION * level:
        raise MeasurementError(f"dVBE leaves the fitted line by {max_residual * 1e3:.3f} mV, more than "
                               f"{RESIDUAL_FRACTION:.0%} of its mean {level * 1e3:.3f} mV, so it is not PTAT")

    return Fit(
        slope_v_per_k=float(slope),
        ratio=math.exp(slope / K_OVER_Q),
        intercept_v=float(intercept),
        max_residual_v=max_residual,
        dvbe_v=dvbe,
    )


# Deck

def data_path(folder, temp):
    return Path(folder) / f"dvbe_t{temp}.dat"


def build_deck(header, netlist, folder, temperatures=TEMPERATURES):
    lines = [
        "* BOORA dVBE bench",
        f".include {header}",
        f".include {netlist}",
        "",
        "vsupply VDD 0 {vdd}",
        f"vdivider source 0 {SWEEP_START_V}",
        f"rthevenin source vdiv {THEVENIN_OHMS:g}",
        "xcore VDD 0 vdiv nbias o1 a b boora_core",
        "xbias VDD 0 nbias boora_bias",
        f"cload o1 0 {LOAD_F:g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    saved = " ".join(f"v({node})" for node in SAVED)
    for temp in temperatures:
        lines += [
            "",
            f"* {temp} C",
            f"set temp = {temp}",
            f"dc vdivider {SWEEP_START_V} {SWEEP_STOP_V} {SWEEP_STEP_V:g}",
            f"wrdata {data_path(folder, temp)} {saved}",
            "destroy all",
            f"echo swept {temp} C",
        ]
    lines += ["", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# Simulator output

def check_log(returncode, log, runs):
    try:
        spice.check_log(returncode, log, marker="swept ", runs=runs)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None


def read_sweep(path):
    try:
        table = spice.read_table(path, [f"v({node})" for node in SAVED])
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None
    return {node: table[f"v({node})"] for node in SAVED}


@dataclass(frozen=True)
class Crossing:
    vdiv_v: float
    vbe_single_v: float
    vbe_multiple_v: float


def find_crossing(sweep):
    vdiv, node_a, node_b, node_e12 = (np.asarray(sweep[node], dtype=float) for node in SAVED)
    if not vdiv.shape == node_a.shape == node_b.shape == node_e12.shape or vdiv.size < 2:
        raise BenchError("sweep vectors are short or of unequal length")
    if not np.all(np.diff(vdiv) > 0):
        raise BenchError("vdiv does not rise through the sweep")

    # a sits above b at low current and below it past the balance
    margin = node_a - node_b
    if margin[0] <= 0 or margin[-1] >= 0:
        raise BenchError(f"a - b runs from {margin[0] * 1e3:.3f} to {margin[-1] * 1e3:.3f} mV over vdiv "
                         f"{vdiv[0]:.4f} to {vdiv[-1]:.4f} V, so the balance is not bracketed")
    falls = np.nonzero((margin[:-1] > 0) & (margin[1:] <= 0))[0]
    rises = np.nonzero((margin[:-1] <= 0) & (margin[1:] > 0))[0]
    if falls.size != 1 or rises.size != 0:
        raise BenchError(f"a crosses b {falls.size + rises.size} times over the sweep")

    index = falls[0]
    fraction = margin[index] / (margin[index] - margin[index + 1])

    def at_balance(vector):
        return float(vector[index] + fraction * (vector[index + 1] - vector[index]))

    return Crossing(at_balance(vdiv), at_balance(node_a), at_balance(node_e12))


def progress(text):
    print(text, file=sys.stderr, flush=True)


def run_bench(folder, header, netlist, temperatures=TEMPERATURES, simulator=SIMULATOR, report=progress):
    folder = Path(folder)

    # clear earlier sweeps
    for temp in temperatures:
        data_path(folder, temp).unlink(missing_ok=True)

    # write and run the deck
    done = 0

    def count(line):
        nonlocal done
        if line.startswith("swept "):
            done += 1
            report(f"sweep {done} of {len(temperatures)}, {line.strip()}")

    try:
        returncode, log = spice.run(build_deck(header, netlist, folder, temperatures), folder, "dvbe",
                                    simulator, on_line=count)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None
    check_log(returncode, log, len(temperatures))

    crossings = {}
    for temp in temperatures:
        try:
            crossings[temp] = find_crossing(read_sweep(data_path(folder, temp)))
        except BenchError as error:
            raise BenchError(f"{temp} C: {error}") from None
    return crossings


# Figures

def bench_figures(crossings):
    if REPORT_TEMPERATURE not in crossings:
        raise BenchError(f"no crossing at {REPORT_TEMPERATURE} C")
    temperatures = sorted(crossings)

    # R1a and R1b both run from vdiv and match, so at a = b the branch currents are equal and no
    # current correction applies
    fit = measure(temperatures,
                  [crossings[temp].vbe_single_v for temp in temperatures],
                  [crossings[temp].vbe_multiple_v for temp in temperatures])
    room = crossings[REPORT_TEMPERATURE]
    return {
        "slope_uv_per_c": fit.slope_v_per_k * 1e6,
        "ratio": fit.ratio,
        "dvbe_27c_mv": (room.vbe_single_v - room.vbe_multiple_v) * 1e3,
    }, fit


def crossing_table(crossings):
    lines = ["balance of a and b against temperature",
             f"{'temp_c':>7} {'vdiv_v':>9} {'vbe1_v':>9} {'vbe12_v':>9} {'dvbe_mv':>9}"]
    for temp in sorted(crossings):
        point = crossings[temp]
        dvbe_mv = (point.vbe_single_v - point.vbe_multiple_v) * 1e3
        lines.append(f"{temp:>7} {point.vdiv_v:>9.5f} {point.vbe_single_v:>9.5f} "
                     f"{point.vbe_multiple_v:>9.5f} {dvbe_mv:>9.4f}")
    return lines


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"dVBE bench needs {error.args[0]} in the environment", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    progress(f"dVBE bench at corner {corner}, {len(TEMPERATURES)} sweeps")
    try:
        crossings = run_bench(folder, header, netlist)
        for line in crossing_table(crossings):
            progress(line)
        figures, fit = bench_figures(crossings)
    except (BenchError, MeasurementError) as error:
        print(f"dVBE bench failed: {error}", file=sys.stderr)
        return 1

    # keep the balance points beside the log
    with open(folder / "crossings.csv", "w") as table:
        table.write("temp_c,vdiv_v,vbe1_v,vbe12_v\n")
        for temp in sorted(crossings):
            point = crossings[temp]
            table.write(f"{temp},{point.vdiv_v:.6f},{point.vbe_single_v:.6f},{point.vbe_multiple_v:.6f}\n")

    progress(f"fitted line meets {fit.intercept_v * 1e3:.3f} mV at 0 K, largest residual "
             f"{fit.max_residual_v * 1e6:.1f} uV")
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

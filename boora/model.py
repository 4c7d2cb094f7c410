# BOORA model fit and comparison

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from boora import spice

ROOT = Path(__file__).resolve().parent.parent
MONITOR = ROOT / "ip" / "boora.spice"
TESTBENCH = ROOT / "benches" / "testbench.spice"
TRIP_BENCH = ROOT / "benches" / "trip.sp"
MODEL_SOURCE = ROOT / "model" / "boora.va"
MODEL_OSDI = ROOT / "build" / "model" / "boora.osdi"

NOMINAL_C = 27.0
FIT_TEMPERATURES = (-40, -22, -4, 14, 27, 45, 65, 85, 105)
CHECK_TEMPERATURES = (-40, 0, 27, 65, 105)
CODES = tuple(range(-8, 8))
TRIP_DEGREE = 3
HYST_DEGREE = 2
HOLD_DEGREE = 3

# Comparator sweeps (V at the core input) and divider sweep (V at the supply)
# Each point of a sweep costs milliseconds under the kit's models, so the comparator is swept in
# 10 mV, then 1 mV and then 0.1 mV steps about its crossing, and the divider, which is nearly linear in
# the supply, in 75 mV steps (0.014 mV of model_trip at tt against 25 mV steps).
FIRST_SUPPLY_V = 1.60
INPUT_SWEEP = (0.85, 1.30, 10e-3)
MEDIUM_SWEEP = (12e-3, 1e-3)
FINE_SWEEP = (4e-3, 0.1e-3)
SUPPLY_SWEEP = (1.40, 1.85, 75e-3)

# Response run: high level, overdrives below the falling trip and the low level before release
HIGH_V = 1.80
OVERDRIVES_V = (0.02, 0.06, 0.20)
RELEASE_FROM_V = 0.05
EDGE_S = 100e-9
RELEASE_AT_S = 2e-6
STEP_AT_S = 30e-6
RESPONSE_STOP_S = 45e-6

# Hold run: 1 mV/us, as in the power-up bench
HOLD_RAMP_S = 1500e-6
HOLD_TOP_V = 1.50

MODEL_NAME = "boora_fitted"
RISING_MARK = "* rising run"
SIMULATOR = spice.SIMULATOR


class FitError(RuntimeError):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


# Numbers from sweeps

def crossing(x, y, level, rising=True):
    """x where y first passes level in the given sense, by linear interpolation."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or x.size < 2:
        raise FitError("sweep vectors are short or of unequal length")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise FitError("sweep holds a value that is not finite")
    level = np.broadcast_to(np.asarray(level, dtype=float), y.shape)
    above = y - level
    if rising:
        hits = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        hits = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    if hits.size == 0:
        sense = "rise" if rising else "fall"
        raise FitError(f"no {sense} through the level between {x[0]:.4g} and {x[-1]:.4g}")
    index = hits[0]
    fraction = above[index] / (above[index] - above[index + 1])
    return float(x[index] + fraction * (x[index + 1] - x[index]))


def value_at(x, y, point):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if not x[0] <= point <= x[-1]:
        raise FitError(f"{point:.4g} lies outside the sweep from {x[0]:.4g} to {x[-1]:.4g}")
    return float(np.interp(point, x, y))


def fit_polynomial(temperatures, values, degree):
    """Coefficients c0, c1, ... of sum(c_k (T - 27 C)^k), by least squares."""
    temperatures = np.asarray(temperatures, dtype=float)
    values = np.asarray(values, dtype=float)
    if temperatures.shape != values.shape or temperatures.ndim != 1:
        raise FitError("temperatures and values differ in length")
    if temperatures.size < degree + 2:
        raise FitError(f"{temperatures.size} points can't check a polynomial of degree {degree}")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(temperatures)):
        raise FitError("a fitted value is not finite")
    if np.unique(temperatures).size != temperatures.size:
        raise FitError("a temperature is repeated")
    offsets = temperatures - NOMINAL_C
    matrix = np.vander(offsets, degree + 1, increasing=True)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = float(np.max(np.abs(matrix @ coefficients - values)))
    return coefficients, residual


def polynomial(coefficients, temperature):
    offset = temperature - NOMINAL_C
    return float(sum(c * offset ** k for k, c in enumerate(coefficients)))


def fit_lag(margin_v, overdrives_v, delays_s):
    """Fixed delay and lag time constant from step delays.

    A lag of time constant tau on a margin that steps from +margin to -overdrive crosses zero
    after tau ln((margin + overdrive) / overdrive); the fixed delay adds to that.
    """
    overdrives_v = np.asarray(overdrives_v, dtype=float)
    delays_s = np.asarray(delays_s, dtype=float)
    if overdrives_v.shape != delays_s.shape or overdrives_v.size < 2:
        raise FitError("the lag needs at least two step delays, one an overdrive")
    if np.any(overdrives_v <= 0) or margin_v <= 0:
        raise FitError("overdrives and the margin must be positive")
    if not np.all(np.isfinite(delays_s)) or np.any(delays_s <= 0):
        raise FitError("a step delay is not a positive number")
    if np.unique(overdrives_v).size != overdrives_v.size:
        raise FitError("an overdrive is repeated")
    logs = np.log((margin_v + overdrives_v) / overdrives_v)
    matrix = np.column_stack([np.ones_like(logs), logs])
    (delay, lag), *_ = np.linalg.lstsq(matrix, delays_s, rcond=None)
    if lag <= 0:
        raise FitError("the step delays do not fall with overdrive, so no lag can be fitted")

    # a lag alone where the fit asks for a negative fixed delay
    if delay < 0:
        delay = 0.0
        lag = float(np.dot(logs, delays_s) / np.dot(logs, logs))
    fitted = np.array([delay, lag])
    residual = float(np.max(np.abs(matrix @ fitted - delays_s)))
    return float(delay), float(lag), residual


def lag_crossing_s(lag, before_v, after_v):
    """Time for a lag to carry a margin from -before to zero on its way to +after."""
    if before_v <= 0 or after_v <= 0:
        raise FitError("a lag crossing needs a margin on each side")
    return lag * math.log((before_v + after_v) / after_v)


def worst_error(model, transistors):
    """Largest |model - transistors| over the temperatures of both, and its temperature."""
    if not model or not transistors:
        raise FitError("no trips to compare")
    if set(model) != set(transistors):
        missing = sorted(set(model) ^ set(transistors))
        raise FitError(f"trips of model and transistors differ in temperature ({missing[0]} C)")
    errors = {}
    for temp in model:
        for value in (model[temp], transistors[temp]):
            if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
                raise FitError(f"trip at {temp} C is not a number: {value!r}")
        errors[temp] = abs(model[temp] - transistors[temp])
    temp = max(errors, key=lambda key: errors[key])
    return errors[temp], temp


# Simulator

def header_at(header, temperature, folder):
    """Copy of the corner header at another temperature."""
    text = Path(header).read_text()
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.lower().startswith(".temp")]
    if len(found) != 1:
        raise FitError(f"the header holds {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temperature:g}"
    path = Path(folder) / f"header_t{temperature:g}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def header_params(header):
    params = {}
    for line in Path(header).read_text().splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            params[match.group(1).lower()] = match.group(2)
    return params


def simulate(deck_text, folder, name, simulator=SIMULATOR):
    try:
        returncode, log = spice.run(deck_text, folder, name, simulator)
        spice.check_log(returncode, log)
    except spice.SimulationError as error:
        raise FitError(f"{name}: {error}") from None
    return log


def read_table(path, columns):
    try:
        return spice.read_table(path, columns)
    except spice.SimulationError as error:
        raise FitError(str(error)) from None


def read_measure(log, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(values) != 1:
        raise FitError(f"the log holds {len(values)} values of {name}, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise FitError(f"{name} reads {values[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{name} is not finite")
    return value


def control_lines():
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


def code_pattern(code):
    if code not in CODES:
        raise FitError(f"trim code {code} is outside -8 to 7")
    return code & 0xF


def code_of_pattern(pattern):
    pattern = int(round(float(pattern)))
    if not 0 <= pattern <= 15:
        raise FitError(f"trim pattern {pattern} is outside 0 to 15")
    return pattern - 16 if pattern >= 8 else pattern


def trim_nodes(code):
    pattern = code_pattern(code)
    return ["VDD" if pattern >> bit & 1 else "0" for bit in (3, 2, 1, 0)]


# Block runs

def comparator_deck(header, netlist, folder, supplies):
    start, stop, step = INPUT_SWEEP
    medium_span, medium_step = MEDIUM_SWEEP
    fine_span, fine_step = FINE_SWEEP
    lines = [
        "* BOORA comparator block, core input swept",
        f".include {header}",
        f".include {netlist}",
        "vsup VDD 0 1.6",
        "vin vdiv 0 1.0",
        "xcore VDD 0 vdiv nbias o1 a b boora_core",
        "xbias VDD 0 nbias boora_bias",
        "xstage2 VDD 0 o1 nbias 0 VDD ok uv boora_stage2",
        "",
        *control_lines(),
    ]
    for temp in FIT_TEMPERATURES:
        half = 0.5 * supplies[temp]
        lines += [
            "",
            f"* {temp} C, coarse, medium and fine about the crossing",
            f"set temp = {temp}",
            f"alter vsup dc = {supplies[temp]:.6f}",
            f"dc vin {start} {stop} {step}",
            f"meas dc coarse when v(xstage2.cs)={half:.6f} rise=1",
            f"let medium_start = coarse - {medium_span}",
            f"let medium_stop = coarse + {medium_span}",
            f"dc vin $&medium_start $&medium_stop {medium_step}",
            f"meas dc medium when v(xstage2.cs)={half:.6f} rise=1",
            f"let fine_start = medium - {fine_span}",
            f"let fine_stop = medium + {fine_span}",
            f"dc vin $&fine_start $&fine_stop {fine_step}",
            f"wrdata {folder}/comparator_t{temp}.dat v(vdiv) v(xstage2.cs) v(VDD) i(vin)",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_comparator(folder):
    crossings = {}
    for temp in FIT_TEMPERATURES:
        table = read_table(Path(folder) / f"comparator_t{temp}.dat",
                           ["v(vdiv)", "v(xstage2.cs)", "v(vdd)", "i(vin)"])
        try:
            point = crossing(table["v(vdiv)"], table["v(xstage2.cs)"], 0.5 * table["v(vdd)"])
        except FitError as error:
            raise FitError(f"comparator at {temp} C: {error}") from None
        current = -value_at(table["v(vdiv)"], table["i(vin)"], point)
        crossings[temp] = (point, current)
    return crossings


def divider_deck(header, netlist, folder, corner_code, loads):
    start, stop, step = SUPPLY_SWEEP
    lines = [
        "* BOORA divider under the core's input current",
        f".include {header}",
        f".include {netlist}",
        ".param load = 1u",
        "vsup VDD 0 1.6",
    ]

    # every code reading good, the corner's code reading low, and the corner's code unloaded
    for code in CODES:
        pins = " ".join(trim_nodes(code))
        lines += [f"xdivider_{code + 8} VDD 0 {pins} 0 vdiv_{code + 8} boora_divider",
                  f"iload_{code + 8} vdiv_{code + 8} 0 {{load}}"]
    pins = " ".join(trim_nodes(corner_code))
    lines += [f"xdivider_low VDD 0 {pins} VDD vdiv_low boora_divider",
              "iload_low vdiv_low 0 {load}",
              f"xdivider_open VDD 0 {pins} 0 vdiv_open boora_divider",
              "", *control_lines()]
    saved = " ".join(["v(VDD)"] + [f"v(vdiv_{code + 8})" for code in CODES] + ["v(vdiv_low)", "v(vdiv_open)"])
    sources = [f"iload_{code + 8}" for code in CODES] + ["iload_low"]
    for temp in FIT_TEMPERATURES:
        lines += ["", f"* {temp} C"]
        lines += [f"alter {source} dc = {loads[temp]:.6e}" for source in sources]
        lines += [
            f"set temp = {temp}",
            f"dc vsup {start} {stop} {step}",
            f"wrdata {folder}/divider_t{temp}.dat {saved}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_divider(folder, crossings, corner_code):
    trips = {}
    for temp in FIT_TEMPERATURES:
        names = [f"v(vdiv_{code + 8})" for code in CODES] + ["v(vdiv_low)", "v(vdiv_open)"]
        table = read_table(Path(folder) / f"divider_t{temp}.dat", ["v(vdd)"] + names)
        supply = table["v(vdd)"]
        level, current = crossings[temp]
        try:
            falling = {code: crossing(supply, table[f"v(vdiv_{code + 8})"], level) for code in CODES}
            rising = crossing(supply, table["v(vdiv_low)"], level)
        except FitError as error:
            raise FitError(f"divider at {temp} C: {error}") from None

        # Thevenin source of the corner's code at its falling trip
        trip = falling[corner_code]
        opened = value_at(supply, table["v(vdiv_open)"], trip)
        loaded = value_at(supply, table[f"v(vdiv_{corner_code + 8})"], trip)
        ratio = opened / trip
        resistance = (opened - loaded) / current if current > 0 else float("nan")
        trips[temp] = {"falling": falling, "rising": rising, "ratio": ratio,
                       "resistance": resistance}
    return trips


def hold_deck(header, netlist, folder):
    lines = [
        "* BOORA hold on a 1 mV/us power-up ramp",
        f".include {header}",
        f".include {netlist}",
        f"vsup VDD 0 pwl(0 0 {HOLD_RAMP_S:g} {HOLD_TOP_V})",
        "xhold VDD 0 hold boora_hold",
        "",
        *control_lines(),
    ]
    for temp in FIT_TEMPERATURES:
        lines += [
            "",
            f"set temp = {temp}",
            f"tran 1u {HOLD_RAMP_S:g} 0 2u",
            f"wrdata {folder}/hold_t{temp}.dat v(VDD) v(hold)",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_hold(folder):
    levels = {}
    for temp in FIT_TEMPERATURES:
        table = read_table(Path(folder) / f"hold_t{temp}.dat", ["time", "v(vdd)", "v(hold)"])
        supply = table["v(vdd)"]

        # from 0.4 V on, where the hold has come up
        powered = supply >= 0.4
        try:
            levels[temp] = crossing(supply[powered], table["v(hold)"][powered],
                                    0.5 * supply[powered], rising=False)
        except FitError as error:
            raise FitError(f"hold at {temp} C: {error}") from None
    return levels


def response_deck(header, netlist, folder, levels):
    """Decision and output path with the hold low, driven through the divider's source resistance."""
    lines = [
        "* BOORA decision and output path, supply and core input stepped together",
        f".include {header}",
        f".include {netlist}",
        ".param low_v = 1.5",
        ".param source_low = 1.1",
        f"vsup sup 0 pwl(0 {HIGH_V} {STEP_AT_S:g} {HIGH_V} {STEP_AT_S + EDGE_S:g} {{low_v}})",
        "rsup sup VDD 1",
        f"vin source 0 pwl(0 {levels['release_from']:.6f} {RELEASE_AT_S:g} {levels['release_from']:.6f}"
        f" {RELEASE_AT_S + EDGE_S:g} {levels['high']:.6f} {STEP_AT_S:g} {levels['high']:.6f}"
        f" {STEP_AT_S + EDGE_S:g} {{source_low}})",
        f"rin source vdiv {levels['resistance']:.6e}",
        "xcore VDD 0 vdiv nbias o1 a b boora_core",
        "xbias VDD 0 nbias boora_bias",
        "xstage2 VDD 0 o1 nbias 0 released ok uv boora_stage2",
        "xoutput VDD 0 ok 0 released a b RESET_N boora_output",
        "xload RESET_N 0 0 VDD VDD load_out sky130_fd_sc_hd__buf_4",
        "cload RESET_N 0 0.5p",
        "",
        *control_lines(),
    ]
    for index, (low, source_low) in enumerate(levels["steps"]):
        lines += [
            "",
            f"alterparam low_v = {low:.6f}",
            f"alterparam source_low = {source_low:.6f}",
            "reset",
            f"tran 2n {RESPONSE_STOP_S:g} 0 20n",
            f"wrdata {folder}/response_{index}.dat v(VDD) v(RESET_N)",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_response(folder, count):
    releases, asserts = [], []
    for index in range(count):
        table = read_table(Path(folder) / f"response_{index}.dat", ["time", "v(vdd)", "v(reset_n)"])
        time = table["time"]
        half = table["v(reset_n)"] - 0.5 * table["v(vdd)"]
        if np.any(half[time < RELEASE_AT_S] > 0):
            raise FitError(f"response run {index}: RESET_N is high before the release step")
        released = crossing(time, half, 0.0)
        asserted = crossing(time[time > STEP_AT_S], half[time > STEP_AT_S], 0.0, rising=False)
        releases.append(released - RELEASE_AT_S)
        asserts.append(asserted - STEP_AT_S)
    return releases, asserts


# Fit

def fit_model(crossings, dividers, holds, responses, corner_temp, corner_code):
    temps = list(FIT_TEMPERATURES)
    falling = [dividers[temp]["falling"][corner_code] for temp in temps]
    rising = [dividers[temp]["rising"] for temp in temps]
    trip, trip_residual = fit_polynomial(temps, falling, TRIP_DEGREE)
    hyst, hyst_residual = fit_polynomial(temps, np.subtract(rising, falling), HYST_DEGREE)
    hold, hold_residual = fit_polynomial(temps, [holds[temp] for temp in temps], HOLD_DEGREE)

    # trim step from every code at 27 C
    room = [dividers[NOMINAL_C]["falling"][code] for code in CODES]
    step = float(np.polyfit(CODES, room, 1)[0])

    # lag and delays at the corner's temperature
    releases, asserts = responses
    margin = HIGH_V - polynomial(trip, corner_temp)
    delay, lag, lag_residual = fit_lag(margin, OVERDRIVES_V, asserts)
    hysteresis = polynomial(hyst, corner_temp)
    release_lag = lag_crossing_s(lag, RELEASE_FROM_V + hysteresis, margin - hysteresis)
    release = max(float(np.mean(releases)) - release_lag, delay)

    params = {
        "trip_27": trip[0] - step * corner_code,
        "trip_tc1": trip[1], "trip_tc2": trip[2], "trip_tc3": trip[3],
        "trim_step": step,
        "hyst_27": hyst[0], "hyst_tc1": hyst[1], "hyst_tc2": hyst[2],
        "lag": lag, "delay_assert": delay, "delay_release": release,
        "hold_27": hold[0], "hold_tc1": hold[1], "hold_tc2": hold[2], "hold_tc3": hold[3],
    }
    residuals = {"trip_fit_mv": trip_residual * 1e3, "hyst_fit_mv": hyst_residual * 1e3,
                 "hold_fit_mv": hold_residual * 1e3, "lag_fit_us": lag_residual * 1e6}
    return {name: float(value) for name, value in params.items()}, residuals


def model_card(params):
    fields = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    return "\n".join([
        "* BOORA model with fitted parameters, written by boora.model",
        f".model {MODEL_NAME} boora_model {fields}",
        ".subckt boora VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 RESET_N",
        f"nmodel VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 RESET_N {MODEL_NAME}",
        ".ends boora",
        "",
    ])


# Trip bench

def trip_deck(header, netlist, monitor, osdi=None):
    """The falling run of the trip bench as it stands, with the corner's models and cells and a given monitor."""
    text = TRIP_BENCH.read_text()
    lines = text.splitlines()

    # Stop before the rising run. It adds nothing here, and a monitor with a wiring fault can
    # chatter through it for minutes.
    marks = [index for index, line in enumerate(lines) if line.lower().startswith(RISING_MARK)]
    if len(marks) != 1:
        raise FitError(f"the trip bench holds {len(marks)} lines starting '{RISING_MARK}', not one")
    lines = lines[:marks[0]] + ["quit", ".endc", ".end"]

    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".include ip/boora.spice":
            body.append(f".include {monitor}")
        elif line.strip().lower() == ".include benches/testbench.spice":
            body.append(f".include {TESTBENCH}")
        elif line.strip().lower() == ".control" and osdi is not None:
            body += [line, f"pre_osdi {osdi}"]
        else:
            body.append(line)
    if sum(1 for line in body if line == f".include {monitor}") != 1:
        raise FitError("the trip bench no longer includes ip/boora.spice once")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def trip_runs(header, netlist, folder, monitor, name, osdi=None):
    """Falling trips at each check temperature, the runs side by side, one ngspice thread each."""
    def run(temp):
        header_file = header_at(header, temp, folder)
        log = simulate(trip_deck(header_file, netlist, monitor, osdi), folder, f"{name}_t{temp}")
        return temp, read_measure(log, "fall_v")

    trips = {}
    with ThreadPoolExecutor(max_workers=len(CHECK_TEMPERATURES)) as pool:
        for temp, trip in pool.map(run, CHECK_TEMPERATURES):
            trips[temp] = trip
            progress(f"{name}: falling trip {trip:.4f} V at {temp} C")
    return trips


# Bench

def run_bench(folder, header, netlist, corner_temp, corner_code, osdi=MODEL_OSDI, preload=False):
    folder = Path(folder)
    if not Path(osdi).is_file():
        raise FitError(f"{Path(osdi).name} is missing; run make model")

    # comparator crossing, first at a nominal supply, then at each temperature's trip
    supplies = {temp: FIRST_SUPPLY_V for temp in FIT_TEMPERATURES}
    for attempt in (1, 2):
        simulate(comparator_deck(header, netlist, folder, supplies), folder, f"comparator_{attempt}")
        crossings = read_comparator(folder)
        loads = {temp: crossings[temp][1] for temp in FIT_TEMPERATURES}
        simulate(divider_deck(header, netlist, folder, corner_code, loads), folder, f"divider_{attempt}")
        dividers = read_divider(folder, crossings, corner_code)
        supplies = {temp: dividers[temp]["falling"][corner_code] for temp in FIT_TEMPERATURES}
        progress(f"block pass {attempt}: falling trip {supplies[NOMINAL_C]:.4f} V at 27 C")

    simulate(hold_deck(header, netlist, folder), folder, "hold")
    holds = read_hold(folder)
    progress(f"hold releases at {holds[NOMINAL_C]:.3f} V at 27 C")

    # steps at the corner's temperature, through the divider's source
    nearest = min(FIT_TEMPERATURES, key=lambda temp: abs(temp - corner_temp))
    ratio = dividers[nearest]["ratio"]
    trip = dividers[nearest]["falling"][corner_code]
    levels = {
        "resistance": dividers[nearest]["resistance"],
        "release_from": ratio * (trip - RELEASE_FROM_V),
        "high": ratio * HIGH_V,
        "steps": [(trip - overdrive, ratio * (trip - overdrive)) for overdrive in OVERDRIVES_V],
    }
    header_file = header_at(header, nearest, folder)
    simulate(response_deck(header_file, netlist, folder, levels), folder, "response")
    responses = read_response(folder, len(OVERDRIVES_V))
    progress("assertion delays " + ", ".join(f"{delay * 1e6:.2f} us" for delay in responses[1]))

    params, residuals = fit_model(crossings, dividers, holds, responses, corner_temp, corner_code)
    card = folder / "boora_model.spice"
    card.write_text(model_card(params))

    # the model and the transistors on the trip bench's supply sweep
    model_trips = trip_runs(header, netlist, folder, card, "model",
                            osdi=Path(osdi).resolve() if preload else None)
    transistor_trips = trip_runs(header, netlist, folder, MONITOR, "transistors")
    error, temp = worst_error(model_trips, transistor_trips)
    return params, residuals, model_trips, transistor_trips, error, temp


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        print(f"model bench needs {error.args[0]} in the environment", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    try:
        pattern = header_params(header).get("trim", os.environ.get("SIGNOFF_TRIM"))
        if pattern is None:
            raise FitError("the corner sets no trim parameter")
        corner_code = code_of_pattern(pattern)
        progress(f"model fit at corner {corner}, code {corner_code}")

        # The sign-off tool's spice init already loads the compiled model.
        params, residuals, model_trips, transistor_trips, error, temp = run_bench(
            folder, header, netlist, corner_temp, corner_code)
    except FitError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print("temp_c  model_v  transistors_v")
    for temp in CHECK_TEMPERATURES:
        print(f"{temp:>6d}  {model_trips[temp]:.5f}  {transistor_trips[temp]:.5f}")
    for name, value in params.items():
        print(f"param_{name} = {value:.6g}")
    for name, value in residuals.items():
        print(f"{name} = {value:.4f}")
    print(f"worst_temp_c = {temp:g}")
    print(f"trip_error_mv = {error * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

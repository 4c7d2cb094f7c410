# BOORA trim search

import math
import os
import sys
from pathlib import Path

import numpy as np

from boora import spice

ROOT = Path(__file__).resolve().parent.parent
MONITOR = ROOT / "ip" / "boora.spice"
TESTBENCH = ROOT / "benches" / "testbench.spice"

TARGET_V = 1.600
NOMINAL_STEP_V = 0.008
CODES = tuple(range(-8, 8))
TEMPERATURES = (-40, 0, 27, 65, 105)
TRIM_TEMPERATURE = 27

# Supply profile (s, V, V/s)
# Every run powers up, settles at 1.75 V, steps down to the top of its ramp and ramps down. A first ramp
# at 1 mV/us places a 16 mV window, which a second run crosses at 0.05 mV/us. The slow crossing lay
# 0.3 mV above to 2.3 mV below the fast one in every trim run of the sign-off.
POWER_UP_S = 20e-6
APPROACH_S = 60e-6
RAMP_START_S = 80e-6
HIGH_V = 1.75
FAST_SPAN_V = 0.30
FAST_RATE = 1e3
SLOW_SPAN_V = 0.016
SLOW_RATE = 50.0
WINDOW_ABOVE_V = 0.010
STEP_S = 0.5e-6
MAX_STEP_S = 2e-6

# A trip this close to the top of the slow ramp may still carry the approach
SETTLE_V = 5e-3

PINS = ("trim3", "trim2", "trim1", "trim0")
SAVED = ("vdd", "reset_n") + PINS
BIT_WEIGHTS = (-8, 4, 2, 1)

SIMULATOR = spice.SIMULATOR


class SearchError(RuntimeError):
    pass


# Code and pin levels

def trim_pattern(code):
    if code not in CODES:
        raise ValueError(f"trim code {code} is outside -8 to 7")
    return code & 0xF


def decode_levels(levels, supply):
    if len(levels) != len(PINS):
        raise SearchError(f"expected {len(PINS)} TRIM levels, got {len(levels)}")
    code = 0
    for pin, level, weight in zip(PINS, levels, BIT_WEIGHTS):
        if level > 0.9 * supply:
            code += weight
        elif level >= 0.1 * supply:
            raise SearchError(f"{pin} sits at {level:.3f} V, not at a rail of {supply:.3f} V")
    return code


# Deck

def run_plan():
    return [(code, temp) for temp in TEMPERATURES for code in CODES]


def check_plan(code):
    return [(code, temp) for temp in TEMPERATURES if temp != TRIM_TEMPERATURE]


def data_path(folder, code, temp):
    return Path(folder) / f"trip_c{code}_t{temp}.dat"


def ramp_end_s(span, rate):
    return RAMP_START_S + span / rate


def pin_alters(pattern):
    lines = []
    for bit in range(4):
        high = (pattern >> bit) & 1
        lines += [
            f"alter rt{bit}u = {1e3 if high else 1e12:g}",
            f"alter rt{bit}d = {1e12 if high else 1e3:g}",
        ]
    return lines


def ramp_points(top, bottom, span, rate):
    return (f"0 0 {POWER_UP_S:g} {HIGH_V} {APPROACH_S:g} {HIGH_V} "
            f"{APPROACH_S + 10e-6:g} {top} {RAMP_START_S:g} {top} {ramp_end_s(span, rate):g} {bottom}")


def ramp_alter(top, bottom, span, rate):
    return f"alter @vsup[pwl] = [ {ramp_points(top, bottom, span, rate)} ]"


def build_deck(header, netlist, monitor, testbench, folder, plan):
    fast_stop = ramp_end_s(FAST_SPAN_V, FAST_RATE) + 5e-6
    slow_stop = ramp_end_s(SLOW_SPAN_V, SLOW_RATE) + 5e-6
    lines = [
        "* BOORA trim search",
        f".include {header}",
        f".include {netlist}",
        f".include {monitor}",
        f".include {testbench}",
        "",
        "* The ramps are quasi-static, so they run at reltol=1e-3 (recorded runs, \"Bench cost\"), with",
        "* xmu=0.4 to damp the trapezoidal rule, which at this tolerance can ring a latch into a false edge.",
        ".options reltol=1e-3 xmu=0.4",
        "",
        f"vsup sup 0 pwl({ramp_points(HIGH_V, f'{HIGH_V - FAST_SPAN_V:g}', FAST_SPAN_V, FAST_RATE)})",
        "",
        "* Each run rewrites the TRIM resistors and the supply corners with alter, which keeps the",
        "* parsed circuit. A reset would read the netlist and the models again, 0.3 s a run.",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    saved = " ".join(f"v({node})" for node in SAVED)
    for code, temp in plan:
        pattern = trim_pattern(code)
        lines += ["", f"* code {code} at {temp} C, fast ramp"]
        lines += pin_alters(pattern)
        lines += [
            ramp_alter(HIGH_V, f"{HIGH_V - FAST_SPAN_V:g}", FAST_SPAN_V, FAST_RATE),
            f"set temp = {temp}",
            f"tran {STEP_S:g} {fast_stop:g} 0 {MAX_STEP_S:g}",
            "let margin = v(reset_n) - 0.5 * v(vdd)",
            f"meas tran fast_time when margin=0 fall=1 td={RAMP_START_S:g}",
            "meas tran fast_trip find v(vdd) at=fast_time",
            f"let window_top = fast_trip + {WINDOW_ABOVE_V}",
            f"let window_bottom = window_top - {SLOW_SPAN_V}",
            'set window_top = "$&window_top"',
            'set window_bottom = "$&window_bottom"',
            "destroy all",
            "",
            "* slow ramp through the window",
            ramp_alter("$window_top", "$window_bottom", SLOW_SPAN_V, SLOW_RATE),
            f"tran {STEP_S:g} {slow_stop:g} 0 {MAX_STEP_S:g}",
            f"wrdata {data_path(folder, code, temp)} {saved}",
            "destroy all",
            f"echo swept code {code} at {temp} C",
        ]
    lines += ["", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# Simulator output

def check_log(returncode, log, runs):
    try:
        spice.check_log(returncode, log, marker="swept code ", runs=runs)
    except spice.SimulationError as error:
        raise SearchError(str(error)) from None


def read_sweep(path):
    columns = ["time"] + [f"v({node})" for node in SAVED]
    try:
        table = spice.read_table(path, columns)
    except spice.SimulationError as error:
        raise SearchError(str(error)) from None
    sweep = {node: table[f"v({node})"] for node in SAVED}
    sweep["time"] = table["time"]
    return sweep


def falling_trip(time, supply, reset_n, span=SLOW_SPAN_V, rate=SLOW_RATE):
    time, supply, reset_n = (np.asarray(vector, dtype=float) for vector in (time, supply, reset_n))
    if not time.shape == supply.shape == reset_n.shape or time.size < 2:
        raise SearchError("sweep vectors are short or of unequal length")
    if not np.all(np.diff(time) > 0):
        raise SearchError("time does not advance through the sweep")
    ramp_end = ramp_end_s(span, rate)
    if time[-1] < ramp_end:
        raise SearchError(f"the run stops at {time[-1] * 1e6:.1f} us, before the ramp ends")
    margin = reset_n - 0.5 * supply

    # released after power-up and through the approach
    held = (time >= APPROACH_S) & (time <= RAMP_START_S)
    if not np.any(held) or np.any(margin[held] <= 0):
        raise SearchError("RESET_N is not high before the ramp")

    # first fall on the ramp
    ramp = np.nonzero(time > RAMP_START_S)[0]
    low = ramp[margin[ramp] <= 0]
    if low.size == 0:
        raise SearchError(f"RESET_N never falls down to {supply[-1]:.4f} V")
    index = low[0]
    if np.any(margin[index:] > 0):
        raise SearchError("RESET_N rises again after the fall")
    fraction = margin[index - 1] / (margin[index - 1] - margin[index])
    crossing = time[index - 1] + fraction * (time[index] - time[index - 1])
    trip = supply[index - 1] + fraction * (supply[index] - supply[index - 1])

    # inside the settled part of the ramp, at the planned rate
    top = np.interp(RAMP_START_S, time, supply)
    if crossing > ramp_end or top - trip < SETTLE_V:
        raise SearchError(f"the fall at {trip:.4f} V lies outside the ramp from {top:.4f} V")
    early = (time > RAMP_START_S) & (time < crossing)
    if np.count_nonzero(early) >= 2:
        slope = np.polyfit(time[early], supply[early], 1)[0]
        if abs(-slope / rate - 1) > 0.1:
            raise SearchError(f"the ramp falls at {-slope * 1e-3:.4f} mV/us, not {rate * 1e-3:.4f} mV/us")
    return trip


def collect_trips(folder, plan):
    trips = {}
    for code, temp in plan:
        sweep = read_sweep(data_path(folder, code, temp))
        supply = sweep["vdd"]
        start = np.argmin(np.abs(sweep["time"] - RAMP_START_S))
        applied = decode_levels([sweep[pin][start] for pin in PINS], supply[start])
        if applied != code:
            raise SearchError(f"sweep for code {code} at {temp} C ran with code {applied} on the pins")
        try:
            trips[code, temp] = falling_trip(sweep["time"], supply, sweep["reset_n"])
        except SearchError as error:
            raise SearchError(f"code {code} at {temp} C: {error}") from None
    return trips


def progress(text):
    print(text, flush=True)


def run_search(folder, header, netlist, monitor=MONITOR, testbench=TESTBENCH, simulator=SIMULATOR,
               report=progress, plan=None, name="trim"):
    folder = Path(folder)
    plan = run_plan() if plan is None else plan

    # clear earlier sweeps
    for code, temp in plan:
        data_path(folder, code, temp).unlink(missing_ok=True)

    # write and run the deck
    done = 0

    def count(line):
        nonlocal done
        if line.startswith("swept code "):
            done += 1
            report(f"sweep {done} of {len(plan)}, {line[6:].strip()}")

    try:
        returncode, log = spice.run(build_deck(header, netlist, monitor, testbench, folder, plan), folder,
                                    name, simulator, on_line=count)
    except spice.SimulationError as error:
        raise SearchError(str(error)) from None
    check_log(returncode, log, len(plan))

    return collect_trips(folder, plan)


def search_part(folder, header, netlist, monitor=MONITOR, testbench=TESTBENCH, simulator=SIMULATOR,
                report=progress):
    def sweep(plan, name):
        return run_search(folder, header, netlist, monitor, testbench, simulator, report, plan=plan, name=name)

    # the untrimmed code and the nearest code at the trim temperature, then that code at the others
    trips, code = walk_to_nearest(sweep)
    report(f"code {code} is nearest {TARGET_V:.3f} V at {TRIM_TEMPERATURE} C")
    trips.update(sweep(check_plan(code), "trim_check"))
    return trips


def walk_to_nearest(sweep):
    """Sweep code 0, then the code that the nominal step predicts and its neighbours, until the nearest is bracketed."""
    trips = sweep([(0, TRIM_TEMPERATURE)], "trim_untrimmed")
    centre = predicted_code(trips[0, TRIM_TEMPERATURE])
    for round_number in range(1, len(CODES) + 1):
        plan = neighbour_plan(trips, centre)
        if not plan:
            return trips, centre
        trips.update(sweep(plan, f"trim_codes_{round_number}"))
        centre = nearest_code(trips)
    raise SearchError("the walk to the nearest code did not settle")


def predicted_code(untrimmed_v):
    code = round((TARGET_V - untrimmed_v) / NOMINAL_STEP_V)
    return min(max(code, CODES[0]), CODES[-1])


def neighbour_plan(trips, centre):
    return [(code, TRIM_TEMPERATURE) for code in (centre - 1, centre, centre + 1)
            if code in CODES and (code, TRIM_TEMPERATURE) not in trips]


# Figures

def check_grid(trips):
    missing = [(code, temp) for temp in TEMPERATURES for code in CODES if (code, temp) not in trips]
    if missing:
        listed = ", ".join(f"code {code} at {temp} C" for code, temp in missing[:4])
        raise SearchError(f"{len(missing)} trips are missing ({listed})")
    for (code, temp), value in trips.items():
        check_trip(code, temp, value)


def check_trip(code, temp, value):
    if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise SearchError(f"trip for code {code} at {temp} C is not a number: {value!r}")


def trim_figures(trips):
    check_grid(trips)
    codes = np.array(CODES, dtype=float)
    room = np.array([trips[code, TRIM_TEMPERATURE] for code in CODES])

    # step, range and linearity at the trim temperature
    step_mv = np.polyfit(codes, room, 1)[0] * 1e3
    range_mv = (trips[CODES[-1], TRIM_TEMPERATURE] - trips[CODES[0], TRIM_TEMPERATURE]) * 1e3
    step_errors = np.diff(room) * 1e3 - step_mv
    max_step_error_mv = float(np.max(np.abs(step_errors)))

    # best code after one trim at 27 C
    best = best_code(trips)
    best_error_mv = part_error_mv(trips, best)

    # projected error of every code: its own drift plus half a step
    projected = {}
    for code in CODES:
        drift_mv = max(abs(trips[code, temp] - trips[code, TRIM_TEMPERATURE])
                       for temp in TEMPERATURES) * 1e3
        projected[code] = drift_mv + abs(step_mv) / 2
    worst = max(CODES, key=lambda code: projected[code])

    return {
        "step_mv": float(step_mv),
        "range_mv": float(range_mv),
        "untrimmed_v": float(trips[0, TRIM_TEMPERATURE]),
        "code": best,
        "max_step_error_mv": max_step_error_mv,
        "best_error_mv": float(best_error_mv),
        "worst_code": worst,
        "error_mv": float(max(best_error_mv, projected[worst])),
    }


def best_code(trips):
    missing = [code for code in CODES if (code, TRIM_TEMPERATURE) not in trips]
    if missing:
        raise SearchError(f"no trip at {TRIM_TEMPERATURE} C for code {missing[0]}")
    return min(CODES, key=lambda code: abs(trips[code, TRIM_TEMPERATURE] - TARGET_V))


def part_error_mv(trips, code):
    missing = [temp for temp in TEMPERATURES if (code, temp) not in trips]
    if missing:
        raise SearchError(f"no trip for code {code} at {missing[0]} C")
    for temp in TEMPERATURES:
        check_trip(code, temp, trips[code, temp])
    return float(max(abs(trips[code, temp] - TARGET_V) for temp in TEMPERATURES) * 1e3)


def nearest_code(trips):
    swept = [code for code in CODES if (code, TRIM_TEMPERATURE) in trips]
    if not swept:
        raise SearchError(f"no trip at {TRIM_TEMPERATURE} C")
    for code in swept:
        check_trip(code, TRIM_TEMPERATURE, trips[code, TRIM_TEMPERATURE])
    return min(swept, key=lambda code: abs(trips[code, TRIM_TEMPERATURE] - TARGET_V))


def part_figures(trips):
    code = nearest_code(trips)
    unswept = [other for other in (code - 1, code + 1) if other in CODES and (other, TRIM_TEMPERATURE) not in trips]
    if unswept:
        raise SearchError(f"code {code} is nearest, but code {unswept[0]} was not swept at {TRIM_TEMPERATURE} C")
    if (0, TRIM_TEMPERATURE) not in trips:
        raise SearchError(f"no trip at {TRIM_TEMPERATURE} C for code 0")
    return {
        "untrimmed_v": float(trips[0, TRIM_TEMPERATURE]),
        "code": code,
        "error_mv": part_error_mv(trips, code),
    }


def trip_table(trips):
    lines = ["falling trip in V, code against temperature",
             "code" + "".join(f"{temp:>8d} C" for temp in TEMPERATURES)]
    for code in CODES:
        cells = [f"{trips[code, temp]:>10.4f}" if (code, temp) in trips else f"{'-':>10}"
                 for temp in TEMPERATURES]
        lines.append(f"{code:>4d}" + "".join(cells))
    return lines


def figure_lines(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, int):
            lines.append(f"{name} = {value}")
        else:
            lines.append(f"{name} = {value:.5f}")
    return lines


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"trim search needs {error.args[0]} in the environment", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    part = "--part" in sys.argv[1:]

    try:
        if part:
            # trim this part at 27 C, then sweep its code over temperature
            progress(f"trim of one part at corner {corner}, seed {os.environ.get('SIGNOFF_SEED', 'none')}")
            trips = search_part(folder, header, netlist)
            figures = part_figures(trips)
        else:
            progress(f"trim search at corner {corner}, {len(run_plan())} sweeps")
            trips = run_search(folder, header, netlist)
            figures = trim_figures(trips)
    except SearchError as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        return 1

    # keep the trips beside the log
    with open(folder / "trips.csv", "w") as table:
        table.write("code,temp_c,trip_v\n")
        for (code, temp), trip in sorted(trips.items()):
            table.write(f"{code},{temp},{trip:.6f}\n")

    for line in trip_table(trips):
        print(line)
    for line in figure_lines(figures):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

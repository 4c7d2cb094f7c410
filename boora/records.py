# BOORA long records from the model

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from boora import model
from boora.model import FitError

CORNERS = ("tt", "slow_cold", "fast_hot", "sf_cold", "fs_hot")

# Ramp rates in V/s, 1 mV/ms to 1 V/us; the transistors run at falls of 100, 30 and 10 us from 1.8 V
MODEL_RATES = (1.0, 10.0, 100.0, 1e3, 1e4, 1.8e4, 3e4, 6e4, 1e5, 1.8e5, 3e5, 1e6)
TRANSISTOR_RATES = (1.8e4, 6e4, 1.8e5)
TOP_V = 1.80
FALL_END_V = 0.30
SETTLE_S = 100e-6
TRIP_LOW_V = 1.54
TRIP_HIGH_V = 1.66

# Yield
SAMPLES = 1000
SEED = 1
MIN_SAMPLES = 10
CHUNK = 50
WORKERS = 4
YIELD_TEMPERATURES = (-40, 27, 105)
RISE_MAX_V = 1.71
HYST_MIN_MV = 20.0
HYST_MAX_MV = 40.0
HOLD_MAX_V = 0.2
HOLD_FROM_V = 0.8


def progress(text):
    print(text, flush=True)


# Model runs

def corner_files(run, corner):
    folder = Path(run).resolve() / "spec" / "model" / corner
    files = {name: folder / name for name in ("boora_model.spice", "header.spice", "cells.spice")}
    for path in files.values():
        if not path.is_file():
            raise FitError(f"{path} is missing; run the model bench at {corner} first")
    return files


def read_card(path):
    """Fitted parameters from a model card written by the model bench."""
    text = Path(path).read_text()
    match = re.search(rf"^\.model\s+{model.MODEL_NAME}\s+boora_model\s+(.*)$", text, re.MULTILINE)
    if not match:
        raise FitError(f"{path} holds no fitted model card")
    params = {}
    for field in match.group(1).split():
        name, _, value = field.partition("=")
        try:
            params[name] = float(value)
        except ValueError:
            raise FitError(f"{path}: {field!r} is not a parameter") from None
    return params


def ramp_deck(header, netlist, monitor, rates, folder, osdi=None):
    """Falling and rising ramps at each rate, through the testbench's supply resistor."""
    lines = [
        "* BOORA trip against supply ramp rate",
        f".include {header}",
        f".include {netlist}",
        f".include {monitor}",
        f".include {model.TESTBENCH}",
        ".param rate = 1e3",
        ".param rising = 0",
        f"vsup sup 0 pwl(0 0 {{rising ? {TOP_V} / rate : 20u}} {TOP_V} {{rising ? {TOP_V} / rate + 1 : "
        f"{SETTLE_S:g}}} {TOP_V} {{rising ? {TOP_V} / rate + 2 : {SETTLE_S:g} + {TOP_V} / rate}} "
        f"{{rising ? {TOP_V} : 0}})",
        "",
        *model.control_lines(),
    ]
    if osdi is not None:
        lines.append(f"pre_osdi {osdi}")
    for rate in rates:
        fall_stop = SETTLE_S + (TOP_V - FALL_END_V) / rate
        rise_stop = TOP_V / rate + 30e-6
        for rising, stop in ((0, fall_stop), (1, rise_stop)):
            step = 0.5e-3 / rate
            lines += [
                "",
                f"alterparam rate = {rate:g}",
                f"alterparam rising = {rising}",
                "reset",
                f"tran {step:g} {stop:g} 0 {step:g}",
                f"wrdata {folder}/ramp_{'rise' if rising else 'fall'}_{rate:g}.dat v(VDD) v(RESET_N)",
                "destroy all",
            ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def ramp_trips(folder, rates):
    trips = {}
    for rate in rates:
        fall = model.read_table(Path(folder) / f"ramp_fall_{rate:g}.dat", ["time", "v(vdd)", "v(reset_n)"])
        rise = model.read_table(Path(folder) / f"ramp_rise_{rate:g}.dat", ["time", "v(vdd)", "v(reset_n)"])

        # falling: the supply where RESET_N passes half of it after the settled top
        settled = fall["time"] > SETTLE_S
        half = fall["v(reset_n)"] - 0.5 * fall["v(vdd)"]
        if np.any(half[(fall["time"] > 0.8 * SETTLE_S) & (fall["time"] <= SETTLE_S)] <= 0):
            raise FitError(f"RESET_N is not high before the fall at {rate:g} V/s")
        try:
            fall_v = model.crossing(fall["time"][settled], half[settled], 0.0, rising=False)
            fall_v = float(np.interp(fall_v, fall["time"], fall["v(vdd)"]))
        except FitError:
            fall_v = math.nan

        # rising: the supply at the release, from 0.8 V on
        powered = rise["v(vdd)"] >= HOLD_FROM_V
        half = rise["v(reset_n)"] - 0.5 * rise["v(vdd)"]
        try:
            when = model.crossing(rise["time"][powered], half[powered], 0.0)
            rise_v = float(np.interp(when, rise["time"], rise["v(vdd)"]))
        except FitError:
            rise_v = math.nan
        trips[rate] = (fall_v, rise_v)
    return trips


def fastest_in_band(trips):
    """Fastest falling rate of an unbroken run from the slowest whose trip stays in the band."""
    best = None
    for rate in sorted(trips):
        fall_v = trips[rate][0]
        if not (math.isfinite(fall_v) and TRIP_LOW_V <= fall_v <= TRIP_HIGH_V):
            break
        best = rate
    return best


def ramp_rate(run, out, corners=CORNERS, osdi=model.MODEL_OSDI):
    out = Path(out).resolve()
    rows = []
    for corner in corners:
        files = corner_files(run, corner)
        for source, monitor, rates in (("model", files["boora_model.spice"], MODEL_RATES),
                                       ("transistors", model.MONITOR, TRANSISTOR_RATES)):
            folder = out / "ramp_rate" / corner / source
            folder.mkdir(parents=True, exist_ok=True)
            deck = ramp_deck(files["header.spice"], files["cells.spice"], monitor, rates, folder,
                             osdi=Path(osdi).resolve() if source == "model" else None)
            model.simulate(deck, folder, "ramp")
            trips = ramp_trips(folder, rates)
            for rate, (fall_v, rise_v) in trips.items():
                rows.append((corner, source, rate, fall_v, rise_v))
                progress(f"{corner} {source} {rate:g} V/s: fall {fall_v:.4f} V, release {rise_v:.4f} V")
            if source == "model":
                best = fastest_in_band(trips)
                text = f"{best:g} V/s" if best else "none"
                progress(f"{corner}: fastest fall with the model's trip inside 1.60 V +/- 60 mV: {text}")

    with open(out / "ramp_rate.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["corner", "source", "rate_v_per_s", "fall_v", "rise_v"])
        for corner, source, rate, fall_v, rise_v in rows:
            writer.writerow([corner, source, f"{rate:g}",
                             "" if math.isnan(fall_v) else f"{fall_v:.5f}",
                             "" if math.isnan(rise_v) else f"{rise_v:.5f}"])
    progress(f"wrote {out / 'ramp_rate.csv'}")
    return rows


# Yield

def sample_values(folders, name):
    values = []
    for folder in folders:
        log = folder / "run.log"
        if not log.is_file():
            raise FitError(f"{log} is missing")
        values.append(model.read_measure(log.read_text(), name))
    return np.array(values)


def read_spread(run):
    """Sample sigma of the falling trip, the hysteresis and the hold in the mismatch runs of a sign-off run."""
    spec = Path(run) / "spec"
    spread = {}
    for corner in CORNERS:
        trips, hysts = [], []
        for temp in YIELD_TEMPERATURES:
            folders = sorted((spec / "trip").glob(f"{corner}_temp_{temp}_sample_*"))
            if len(folders) < MIN_SAMPLES:
                raise FitError(f"{spec / 'trip'} holds {len(folders)} samples of {corner} at {temp} C")
            trips.append(np.std(sample_values(folders, "fall_v"), ddof=1))
            hysts.append(np.std(sample_values(folders, "hyst_mv"), ddof=1) * 1e-3)
        folders = sorted((spec / "por").glob(f"{corner}_ramp_1m_sample_*"))
        if len(folders) < MIN_SAMPLES:
            raise FitError(f"{spec / 'por'} holds {len(folders)} samples of {corner} on the 1 ms ramp")
        holds = sample_values(folders, "hold_v")

        # the model moves its whole trip curve with a sample, so take the widest temperature
        spread[corner] = {"trip_27": float(max(trips)), "hyst_27": float(max(hysts)),
                          "hold_27": float(np.std(holds, ddof=1))}
    return spread


def yield_deck(header, params_list, folder, osdi, profile, name):
    """Every sample as its own model instance on one supply, so that one run serves them all."""
    lines = ["* BOORA model samples", f".include {header}"]
    for index, params in enumerate(params_list):
        fields = " ".join(f"{name}={value:.9g}" for name, value in params.items())
        lines += [f".model sample_{index} boora_model {fields}",
                  f"nsample_{index} VDD 0 0 0 0 0 out_{index} sample_{index}",
                  f"cload_{index} out_{index} 0 0.5p"]
    names = " ".join(f"v(out_{index})" for index in range(len(params_list)))

    # Keep the output at the print step, because a thousand full waveforms fill gigabytes.
    lines += [
        f"vsup VDD 0 pwl({PROFILES[profile]['pwl']})",
        ".options interp",
        f".save v(VDD) {names}",
        *model.control_lines(),
        f"pre_osdi {osdi}",
        f"tran {PROFILES[profile]['step']} {PROFILES[profile]['stop']} 0 {PROFILES[profile]['step']}",
        f"wrdata {folder}/{name}.dat v(VDD) {names}",
        "quit", ".endc", ".end", "",
    ]
    return "\n".join(lines)


# A 1 ms power-up, then 0.05 mV/us down and up through the trips; and a 10 us power-up alone
PROFILES = {
    "slow": {"pwl": "0 0 1m 1.8 1.1m 1.8 1.11m 1.70 5.11m 1.50 5.12m 1.50 9.52m 1.72",
             "step": "2u", "stop": "9.52m"},
    "fast": {"pwl": "0 0 10u 1.8", "step": "20n", "stop": "40u"},
}
WINDOWS = {"power_up_1m": (0.0, 1.1e-3), "fall": (1.11e-3, 5.11e-3), "rise": (5.12e-3, 9.52e-3)}


def simulate_chunk(header, params_list, folder, osdi, first):
    """Figures of a few samples, run side by side in one deck for each supply profile."""
    tables = {}
    columns = ["v(vdd)"] + [f"v(out_{index})" for index in range(len(params_list))]
    for profile in PROFILES:
        name = f"{profile}_{first}"
        deck = yield_deck(header, params_list, folder, osdi, profile, name)
        model.simulate(deck, folder, name)
        tables[profile] = model.read_table(Path(folder) / f"{name}.dat", ["time"] + columns)
        (Path(folder) / f"{name}.dat").unlink()
    slow, fast = tables["slow"], tables["fast"]
    return [sample_figures((slow["time"], slow["v(vdd)"], slow[f"v(out_{index})"]),
                           (fast["time"], fast["v(vdd)"], fast[f"v(out_{index})"]))
            for index in range(len(params_list))]


def crossing_supply(time, supply, half, window, rising):
    inside_window = (time >= window[0]) & (time <= window[1])
    try:
        when = model.crossing(time[inside_window], half[inside_window], 0.0, rising=rising)
    except FitError:
        return math.nan
    return float(np.interp(when, time, supply))


def highest_until(time, supply, reset_n, window, rise_v):
    """Highest RESET_N from 0.8 V up to the sample's static rising trip."""
    chosen = (time >= window[0]) & (time <= window[1]) & (supply >= HOLD_FROM_V)
    if math.isfinite(rise_v):
        chosen &= supply <= rise_v
    return float(np.max(reset_n[chosen])) if np.any(chosen) else math.nan


def sample_figures(slow, fast):
    time, supply, reset_n = slow
    half = reset_n - 0.5 * supply
    figures = {
        "fall_v": crossing_supply(time, supply, half, WINDOWS["fall"], rising=False),
        "rise_v": crossing_supply(time, supply, half, WINDOWS["rise"], rising=True),
    }
    figures["power_up_1m"] = highest_until(time, supply, reset_n, WINDOWS["power_up_1m"], figures["rise_v"])
    time, supply, reset_n = fast
    figures["power_up_10u"] = highest_until(time, supply, reset_n, (0.0, time[-1]), figures["rise_v"])
    return figures


def inside(figures):
    checks = {
        "fall": TRIP_LOW_V <= figures["fall_v"] <= TRIP_HIGH_V,
        "rise": figures["rise_v"] <= RISE_MAX_V,
        "hysteresis": HYST_MIN_MV <= (figures["rise_v"] - figures["fall_v"]) * 1e3 <= HYST_MAX_MV,
        "power_up_hold": figures["power_up_1m"] <= HOLD_MAX_V and figures["power_up_10u"] <= HOLD_MAX_V,
    }
    return {name: bool(value) for name, value in checks.items()}


def yield_run(run, mismatch, out, corners=CORNERS, osdi=model.MODEL_OSDI, samples=SAMPLES,
              workers=WORKERS):
    out = Path(out).resolve()
    spread = read_spread(mismatch)
    rng = np.random.default_rng(SEED)
    summary = []
    for corner in corners:
        nominal = read_card(corner_files(run, corner)["boora_model.spice"])
        draws = {name: rng.normal(0.0, sigma, samples) for name, sigma in spread[corner].items()}
        params_list = []
        for index in range(samples):
            params = dict(nominal)
            for name, values in draws.items():
                params[name] = nominal[name] + values[index]
            params_list.append(params)
        progress(f"{corner}: sigma of trip {spread[corner]['trip_27'] * 1e3:.2f} mV, hysteresis "
                 f"{spread[corner]['hyst_27'] * 1e3:.2f} mV, hold {spread[corner]['hold_27'] * 1e3:.1f} mV")

        passed = {}
        for temp in YIELD_TEMPERATURES:
            folder = out / "yield" / corner / f"t{temp}"
            folder.mkdir(parents=True, exist_ok=True)
            header = model.header_at(corner_files(run, corner)["header.spice"], temp, folder)
            chunks = [range(start, min(start + CHUNK, samples)) for start in range(0, samples, CHUNK)]

            def run_chunk(chunk):
                return chunk, simulate_chunk(header, [params_list[index] for index in chunk], folder,
                                             Path(osdi).resolve(), chunk.start)

            with ThreadPoolExecutor(max_workers=workers) as pool:
                for chunk, figures_list in pool.map(run_chunk, chunks):
                    for index, figures in zip(chunk, figures_list):
                        for check, ok in inside(figures).items():
                            passed.setdefault(check, np.ones(samples, dtype=bool))[index] &= ok
            progress(f"{corner} at {temp} C: {samples} samples run")

        every = np.logical_and.reduce(list(passed.values()))
        shares = {name: float(np.mean(values)) for name, values in passed.items()}
        shares["every_limit"] = float(np.mean(every))
        summary.append((corner, shares))
        progress(f"{corner}: " + ", ".join(f"{name} {share:.1%}" for name, share in shares.items()))

    with open(out / "yield.csv", "w", newline="") as table:
        writer = csv.writer(table)
        names = list(summary[0][1])
        writer.writerow(["corner", "samples"] + names)
        for corner, shares in summary:
            writer.writerow([corner, samples] + [f"{shares[name]:.4f}" for name in names])
    progress(f"wrote {out / 'yield.csv'}")
    return summary


def main():
    parser = argparse.ArgumentParser(description="BOORA long records from the model")
    parser.add_argument("record", choices=["ramp-rate", "yield"])
    parser.add_argument("--run", required=True, help="output folder of a model bench run at every corner")
    parser.add_argument("--mismatch", help="output folder of a sign-off run with its mismatch samples")
    parser.add_argument("--out", default="build/records")
    args = parser.parse_args()
    try:
        if args.record == "ramp-rate":
            ramp_rate(args.run, args.out)
        else:
            if not args.mismatch:
                raise FitError("the yield needs --mismatch, the folder of a sign-off run")
            yield_run(args.run, args.mismatch, args.out)
    except (FitError, OSError) as error:
        print(f"record failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

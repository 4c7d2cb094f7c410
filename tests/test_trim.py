# Trim search tests

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from boora import trim
from boora.trim import CODES, TEMPERATURES, SearchError

CASES = Path(__file__).parent / "cases" / "trim"

BOW_MV = {-40: -3.0, 0: -1.0, 27: 0.0, 65: -1.5, 105: -4.5}
TILT_MV_PER_C = 0.01


def pin_bits(code):
    pattern = trim.trim_pattern(code)
    return [(pattern >> shift) & 1 for shift in (3, 2, 1, 0)]


def pin_shift(code):
    return sum(weight * bit for weight, bit in zip((-8, 4, 2, 1), pin_bits(code)))


def synthetic_trips():
    # The trip follows the pin pattern, so a wrong bit encoding moves the figures
    trips = {}
    for code in CODES:
        shift = pin_shift(code)
        for temp in TEMPERATURES:
            drift_mv = BOW_MV[temp] + TILT_MV_PER_C * shift * (temp - 27)
            trips[code, temp] = 1.6235 + 0.008 * shift + drift_mv * 1e-3
    return trips


def flat_trips(base, step=0.008):
    return {(code, temp): base + step * code for code in CODES for temp in TEMPERATURES}


def supply_profile(time, top):
    ramp_end = trim.ramp_end_s(trim.SLOW_SPAN_V, trim.SLOW_RATE)
    return np.interp(time, [0, trim.POWER_UP_S, trim.APPROACH_S, trim.APPROACH_S + 10e-6, trim.RAMP_START_S, ramp_end],
                     [0, trim.HIGH_V, trim.HIGH_V, top, top, top - trim.SLOW_SPAN_V])


def slow_run(trip, top=None):
    time = np.arange(0, 786e-6, 1e-6)
    supply = supply_profile(time, trip + 0.008 if top is None else top)
    reset_n = supply * 0.5 * (1 + np.tanh((supply - trip) / 0.5e-3))
    return time, supply, reset_n


def write_sweep(path, trip, code):
    time, supply, reset_n = slow_run(trip)
    levels = [supply * bit for bit in pin_bits(code)]
    names = ["time"] + [f"v({node})" for node in trim.SAVED]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, value in enumerate(time):
            row = [value, supply[index], reset_n[index]] + [level[index] for level in levels]
            handle.write(" ".join(f"{number:.10e}" for number in row) + "\n")


def write_all_sweeps(folder, trips):
    for code, temp in trim.run_plan():
        write_sweep(trim.data_path(folder, code, temp), trips[code, temp], code)


# Code and pin levels

@pytest.mark.parametrize("code, pattern", [(-8, 0b1000), (-1, 0b1111), (0, 0), (1, 0b0001), (7, 0b0111), (-5, 0b1011)])
def test_trim_pattern_twos_complement(code, pattern):
    assert trim.trim_pattern(code) == pattern


@pytest.mark.parametrize("code", [-9, 8])
def test_trim_pattern_outside_range(code):
    with pytest.raises(ValueError):
        trim.trim_pattern(code)


def test_decode_levels():
    assert trim.decode_levels([1.7, 0.0, 0.0, 0.0], 1.7) == -8
    assert trim.decode_levels([0.0, 0.0, 0.0, 1.7], 1.7) == 1
    assert trim.decode_levels([0.0, 1.7, 1.7, 1.7], 1.7) == 7
    for code in CODES:
        levels = [1.6 * bit for bit in pin_bits(code)]
        assert trim.decode_levels(levels, 1.6) == code


def test_decode_levels_rejects_midrail():
    with pytest.raises(SearchError):
        trim.decode_levels([0.9, 0.0, 0.0, 0.0], 1.8)


# Known answer

def test_known_answer():
    figures = trim.trim_figures(synthetic_trips())
    assert figures["step_mv"] == pytest.approx(8.0, abs=1e-6)
    assert figures["range_mv"] == pytest.approx(120.0, abs=1e-6)
    assert figures["untrimmed_v"] == pytest.approx(1.6235, abs=1e-9)
    assert figures["code"] == -3
    assert figures["max_step_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["best_error_mv"] == pytest.approx(7.34, abs=1e-6)
    assert figures["worst_code"] == -8
    assert figures["error_mv"] == pytest.approx(10.74 + 4.0, abs=1e-6)


def test_step_error_catches_a_bad_step():
    trips = flat_trips(1.6)
    for temp in TEMPERATURES:
        trips[3, temp] += 0.004
    figures = trim.trim_figures(trips)
    assert figures["step_mv"] == pytest.approx(8.041176, abs=1e-6)
    assert figures["max_step_error_mv"] == pytest.approx(4.041176, abs=1e-6)


# Picking a best or worst, extreme first and last

def test_best_code_first_and_last():
    assert trim.trim_figures(flat_trips(1.601 + 0.064))["code"] == -8
    assert trim.trim_figures(flat_trips(1.599 - 0.056))["code"] == 7


def test_worst_code_first_and_last():
    for extreme in (CODES[0], CODES[-1]):
        trips = flat_trips(1.6)
        trips[extreme, 105] += 0.006
        trips[5 if extreme < 0 else -5, -40] -= 0.003
        figures = trim.trim_figures(trips)
        assert figures["worst_code"] == extreme
        assert figures["error_mv"] == pytest.approx(6.0 + 4.0, abs=1e-6)


def test_best_error_first_and_last_temperature():
    for temp, other in ((TEMPERATURES[0], TEMPERATURES[-1]), (TEMPERATURES[-1], TEMPERATURES[0])):
        trips = flat_trips(1.6)
        trips[0, temp] -= 0.009
        trips[0, other] += 0.005
        assert trim.trim_figures(trips)["best_error_mv"] == pytest.approx(9.0, abs=1e-6)


def test_step_error_first_and_last_step():
    for code in (CODES[0], CODES[-1]):
        trips = flat_trips(1.6)
        for temp in TEMPERATURES:
            trips[code, temp] += 0.002 if code < 0 else -0.002
        figures = trim.trim_figures(trips)
        assert figures["step_mv"] == pytest.approx(7.955882, abs=1e-6)
        assert figures["max_step_error_mv"] == pytest.approx(1.955882, abs=1e-6)


# One trimmed part

def test_part_known_answer():
    figures = trim.part_figures(synthetic_trips())
    assert figures["code"] == -3
    assert figures["untrimmed_v"] == pytest.approx(1.6235, abs=1e-9)
    assert figures["error_mv"] == pytest.approx(7.34, abs=1e-6)


def test_part_uses_its_own_code_only():
    trips = flat_trips(1.6)
    trips[1, 105] += 0.030
    trips[0, -40] -= 0.004
    assert trim.part_figures(trips)["error_mv"] == pytest.approx(4.0, abs=1e-6)


def test_part_error_first_and_last_temperature():
    for temp, other in ((TEMPERATURES[0], TEMPERATURES[-1]), (TEMPERATURES[-1], TEMPERATURES[0])):
        trips = flat_trips(1.6)
        trips[0, temp] += 0.011
        trips[0, other] -= 0.006
        assert trim.part_figures(trips)["error_mv"] == pytest.approx(11.0, abs=1e-6)


def test_part_plans():
    assert trim.check_plan(-5) == [(-5, temp) for temp in (-40, 0, 65, 105)]
    assert trim.neighbour_plan({(-6, 27): 1.55}, -5) == [(-5, 27), (-4, 27)]
    assert trim.neighbour_plan({}, 7) == [(6, 27), (7, 27)]
    assert trim.neighbour_plan({}, -8) == [(-8, 27), (-7, 27)]


@pytest.mark.parametrize("untrimmed, code", [(1.6235, -3), (1.6, 0), (1.5, 7), (1.75, -8), (1.597, 0), (1.603, 0)])
def test_predicted_code(untrimmed, code):
    assert trim.predicted_code(untrimmed) == code


def walk(trips):
    swept = []

    def sweep(plan, name):
        swept.extend(plan)
        return {key: trips[key] for key in plan}

    found, code = trim.walk_to_nearest(sweep)
    assert set(found) == set(swept)
    return code, swept


@pytest.mark.parametrize("base, step", [(1.6235, 0.008), (1.6235, 0.005), (1.6235, 0.012), (1.58, 0.004),
                                        (1.50, 0.008), (1.70, 0.008), (1.6, 0.008)])
def test_walk_finds_the_code_of_a_full_sweep(base, step):
    trips = flat_trips(base, step)
    nearest = min(CODES, key=lambda code: abs(trips[code, 27] - 1.6))
    code, swept = walk(trips)
    assert code == nearest
    assert len(swept) < len(CODES)
    assert all(temp == 27 for _, temp in swept)
    assert (0, 27) in swept


def test_walk_follows_the_measured_trips_not_the_prediction():
    # A step of a third of the nominal one puts the predicted code far off; the walk must still end
    # at the code nearest 1.600 V.
    trips = flat_trips(1.619, 0.008 / 3)
    code, swept = walk(trips)
    assert code == -7
    assert (-8, 27) in swept and (-6, 27) in swept


def test_part_missing_temperature_raises():
    trips = {key: value for key, value in flat_trips(1.6).items() if key != (0, 65)}
    with pytest.raises(SearchError, match="65 C"):
        trim.part_figures(trips)


def test_part_missing_code_at_trim_temperature_raises():
    trips = {key: value for key, value in flat_trips(1.6).items() if key != (1, 27)}
    with pytest.raises(SearchError, match="code 1 was not swept"):
        trim.part_figures(trips)


def test_part_missing_untrimmed_code_raises():
    trips = {key: value for key, value in flat_trips(1.5).items() if key != (0, 27)}
    with pytest.raises(SearchError, match="code 0"):
        trim.part_figures(trips)


@pytest.mark.parametrize("value", [float("nan"), "1.6"])
def test_part_bad_trip_value_raises(value):
    trips = flat_trips(1.6)
    trips[0, -40] = value
    with pytest.raises(SearchError, match="not a number"):
        trim.part_figures(trips)


# Missing or garbled results

def test_missing_code_raises():
    trips = synthetic_trips()
    for temp in TEMPERATURES:
        del trips[7, temp]
    with pytest.raises(SearchError):
        trim.trim_figures(trips)


def test_missing_temperature_raises():
    trips = synthetic_trips()
    del trips[-8, 105]
    with pytest.raises(SearchError):
        trim.trim_figures(trips)


@pytest.mark.parametrize("value", [math.nan, math.inf, "1.6", None])
def test_bad_trip_value_raises(value):
    trips = synthetic_trips()
    trips[0, 27] = value
    with pytest.raises(SearchError):
        trim.trim_figures(trips)


def test_sweep_files_give_the_trips(tmp_path):
    trips = synthetic_trips()
    write_all_sweeps(tmp_path, trips)
    found = trim.collect_trips(tmp_path, trim.run_plan())
    assert set(found) == set(trips)
    for key, trip in trips.items():
        assert found[key] == pytest.approx(trip, abs=0.05e-3)
    assert trim.trim_figures(found)["code"] == -3


def test_missing_sweep_file_raises(tmp_path):
    write_all_sweeps(tmp_path, synthetic_trips())
    trim.data_path(tmp_path, 4, 65).unlink()
    with pytest.raises(SearchError, match="missing"):
        trim.collect_trips(tmp_path, trim.run_plan())


def test_empty_sweep_file_raises(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("")
    with pytest.raises(SearchError, match="empty"):
        trim.read_sweep(path)


def test_non_numeric_sweep_raises(tmp_path):
    path = tmp_path / "sweep.dat"
    write_sweep(path, 1.6, 0)
    lines = path.read_text().splitlines()
    fields = lines[400].split()
    fields[2] = "nan(ind)"
    lines[400] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SearchError):
        trim.read_sweep(path)


def test_short_sweep_raises(tmp_path):
    path = trim.data_path(tmp_path, 0, 27)
    write_sweep(path, 1.6, 0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:300]) + "\n")
    with pytest.raises(SearchError, match="before the ramp ends"):
        trim.collect_trips(tmp_path, [(0, 27)])


def test_missing_column_raises(tmp_path):
    path = tmp_path / "sweep.dat"
    write_sweep(path, 1.6, 0)
    path.write_text(path.read_text().replace("v(reset_n)", "v(other)", 1))
    with pytest.raises(SearchError, match="lacks"):
        trim.read_sweep(path)


def test_wrong_code_on_the_pins_raises(tmp_path):
    trips = synthetic_trips()
    write_all_sweeps(tmp_path, trips)
    write_sweep(trim.data_path(tmp_path, -8, 0), trips[-8, 0], 0)
    with pytest.raises(SearchError, match="code -8 at 0 C"):
        trim.collect_trips(tmp_path, trim.run_plan())


@pytest.mark.parametrize("trip", [1.6, 1.612345, 1.5432109])
def test_falling_trip_known_answer(trip):
    assert trim.falling_trip(*slow_run(trip)) == pytest.approx(trip, abs=1e-6)


def test_reset_that_never_falls_raises():
    time, supply, reset_n = slow_run(1.6)
    with pytest.raises(SearchError, match="never"):
        trim.falling_trip(time, supply, supply)


def test_reset_low_before_the_ramp_raises():
    time, supply, reset_n = slow_run(1.6)
    reset_n[(time > 65e-6) & (time < 67e-6)] = 0
    with pytest.raises(SearchError, match="before the ramp"):
        trim.falling_trip(time, supply, reset_n)


def test_reset_that_rises_again_raises():
    time, supply, reset_n = slow_run(1.6)
    reset_n[-5:] = supply[-5:]
    with pytest.raises(SearchError, match="rises again"):
        trim.falling_trip(time, supply, reset_n)


def test_fall_at_the_top_of_the_ramp_raises():
    time, supply, reset_n = slow_run(1.6, top=1.602)
    with pytest.raises(SearchError, match="outside the ramp"):
        trim.falling_trip(time, supply, reset_n)


def test_fast_ramp_raises():
    time = np.arange(0, 786e-6, 1e-6)
    fast_end = trim.RAMP_START_S + trim.SLOW_SPAN_V / (2 * trim.SLOW_RATE)
    supply = np.interp(time, [0, trim.POWER_UP_S, trim.APPROACH_S, trim.RAMP_START_S, fast_end],
                       [0, trim.HIGH_V, trim.HIGH_V, 1.62, 1.62 - trim.SLOW_SPAN_V])
    reset_n = supply * 0.5 * (1 + np.tanh((supply - 1.61) / 0.5e-3))
    with pytest.raises(SearchError, match="mV/us"):
        trim.falling_trip(time, supply, reset_n)


@pytest.mark.parametrize("returncode, log, message", [
    (1, "swept code 0 at 27 C\n", "status 1"),
    (0, "", "empty"),
    (0, "Error: no such vector vdd\nswept code 0 at 27 C\n", "no such vector"),
    (0, "dc simulation(s) aborted\nswept code 0 at 27 C\n", "aborted"),
    (0, "swept code 0 at 27 C\n", "1 of 2"),
])
def test_bad_run_raises(returncode, log, message):
    with pytest.raises(SearchError, match=message):
        trim.check_log(returncode, log, 2)


def test_failing_simulator_raises(tmp_path):
    with pytest.raises(SearchError, match="status 3"):
        trim.run_search(tmp_path, CASES / "header.spice", CASES / "cells.spice", CASES / "monitor.spice",
                        simulator=(sys.executable, "-c", "import sys; sys.exit(3)"), report=lambda text: None)


def test_silent_simulator_raises(tmp_path):
    with pytest.raises(SearchError, match="empty"):
        trim.run_search(tmp_path, CASES / "header.spice", CASES / "cells.spice", CASES / "monitor.spice",
                        simulator=(sys.executable, "-c", "pass"), report=lambda text: None)


# Whole search in ngspice on a behavioural monitor

def test_search_on_behavioural_monitor(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the trim search"
    lines = []
    trips = trim.run_search(tmp_path, CASES / "header.spice", CASES / "cells.spice", CASES / "monitor.spice",
                            report=lines.append)
    assert len(lines) == len(trim.run_plan())

    # the fold of the upper branch, not the rising trip, is found
    for (code, temp), trip in trips.items():
        expected = 1.6235 + 0.008 * code - 1e-6 * (temp - 27) ** 2 + 1e-5 * code * (temp - 27)
        assert trip == pytest.approx(expected, abs=0.25e-3), (code, temp)

    figures = trim.trim_figures(trips)
    assert figures["step_mv"] == pytest.approx(8.0, abs=0.05)
    assert figures["code"] == -3
    assert figures["worst_code"] == -8
    assert figures["error_mv"] == pytest.approx(0.001 * 78 ** 2 + 0.08 * 78 + 4.0, abs=0.3)


def test_part_search_on_behavioural_monitor(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the trim search"
    lines = []
    trips = trim.search_part(tmp_path, CASES / "header.spice", CASES / "cells.spice", CASES / "monitor.spice",
                             report=lines.append)
    swept = [(0, 27), (-4, 27), (-3, 27), (-2, 27)] + trim.check_plan(-3)
    assert sorted(trips) == sorted(swept)
    assert "code -3 is nearest 1.600 V at 27 C" in lines
    figures = trim.part_figures(trips)
    assert figures["code"] == -3
    assert figures["error_mv"] == pytest.approx(0.001 * 78 ** 2 + 0.03 * 78 + 0.5, abs=0.3)

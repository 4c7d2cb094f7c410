# dVBE measurement tests

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from boora import dvbe
from boora.dvbe import K_OVER_Q, BenchError, MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "dvbe"

TEMPERATURES = [-40, -15, 10, 27, 45, 65, 85, 105]
LN12_UV = K_OVER_Q * math.log(12) * 1e6

# Diode law of one unit (Is at 27 C, XTI, Eg)
UNIT_IS = 7.1e-18
XTI = 5.0
EG = 1.125


def diode_vbe(temperatures_c, current, area=1):
    kelvin = np.asarray(temperatures_c, dtype=float) + 273.15
    thermal = K_OVER_Q * kelvin
    saturation = area * UNIT_IS * (kelvin / 300.15) ** XTI * np.exp(EG / (K_OVER_Q * 300.15) - EG / thermal)
    return thermal * np.log(current / saturation)


def ptat_current(temperatures_c, at_27c=1e-6):
    return at_27c * (np.asarray(temperatures_c, dtype=float) + 273.15) / 300.15


def pair(ratio=12, single_a=None, multiple_a=None, temperatures=TEMPERATURES):
    single_a = ptat_current(temperatures) if single_a is None else single_a
    multiple_a = single_a if multiple_a is None else multiple_a
    return diode_vbe(temperatures, single_a), diode_vbe(temperatures, multiple_a, ratio)


def fit_of(single, multiple, temperatures=TEMPERATURES, **currents):
    return dvbe.measure(temperatures, single, multiple, **currents)


# Known answers

def test_twelve_to_one_gives_kt_ln12():
    fit = fit_of(*pair(12))
    assert LN12_UV == pytest.approx(214.1, abs=0.05)
    assert fit.slope_v_per_k * 1e6 == pytest.approx(214.1, abs=0.5)
    assert fit.ratio == pytest.approx(12, rel=0.01)
    assert fit.intercept_v == pytest.approx(0, abs=1e-9)


def test_eight_to_one_gives_kt_ln8():
    fit = fit_of(*pair(8))
    assert fit.slope_v_per_k * 1e6 == pytest.approx(179.2, abs=0.05)
    assert fit.ratio == pytest.approx(8, rel=1e-6)


def test_unequal_currents_are_corrected():
    single_a = 2 * ptat_current(TEMPERATURES)
    multiple_a = ptat_current(TEMPERATURES)
    single, multiple = pair(12, single_a, multiple_a)

    # the uncorrected difference reads as 24:1
    assert fit_of(single, multiple).slope_v_per_k * 1e6 == pytest.approx(273.9, abs=0.05)

    fit = fit_of(single, multiple, current_single=single_a, current_multiple=multiple_a)
    assert fit.slope_v_per_k * 1e6 == pytest.approx(214.1, abs=0.5)
    assert fit.ratio == pytest.approx(12, rel=1e-6)

    # scalar currents, and the pair read with its currents swapped
    assert fit_of(single, multiple, current_single=2e-6, current_multiple=1e-6).ratio == pytest.approx(12, rel=1e-3)
    assert fit_of(single, multiple, current_single=1e-6, current_multiple=2e-6).ratio == pytest.approx(48, rel=1e-3)


def test_three_temperatures_are_enough():
    temperatures = [-40, 27, 105]
    fit = fit_of(*pair(12, temperatures=temperatures), temperatures=temperatures)
    assert fit.ratio == pytest.approx(12, rel=1e-6)


# Swapped pair

def test_swapped_pair_fails():
    single, multiple = pair(12)
    with pytest.raises(MeasurementError, match="swapped"):
        fit_of(multiple, single)


def test_falling_difference_fails():
    single, multiple = pair(12)
    falling = multiple + 0.150 - (single - multiple)
    with pytest.raises(MeasurementError, match="swapped"):
        fit_of(single, falling)


@pytest.mark.parametrize("index", [0, -1])
def test_one_negative_difference_fails(index):
    single, multiple = pair(12)
    multiple[index] = single[index] + 1e-3
    with pytest.raises(MeasurementError, match="swapped"):
        fit_of(single, multiple)


# Garbled input

def garble(name):
    temperatures = np.array(TEMPERATURES, dtype=float)
    single, multiple = pair(12)
    currents = {}
    if name == "short temperatures":
        temperatures = temperatures[:-1]
    elif name == "short single":
        single = single[:-1]
    elif name == "short multiple":
        multiple = multiple[:-1]
    elif name == "two temperatures":
        temperatures, single, multiple = temperatures[:2], single[:2], multiple[:2]
    elif name == "nan temperature":
        temperatures[3] = math.nan
    elif name == "inf single":
        single[2] = math.inf
    elif name == "nan multiple":
        multiple[5] = math.nan
    elif name == "repeated first":
        temperatures[1] = temperatures[0]
    elif name == "repeated last":
        temperatures[-2] = temperatures[-1]
    elif name == "unsorted":
        temperatures[[2, 3]] = temperatures[[3, 2]]
    elif name == "falling":
        temperatures, single, multiple = temperatures[::-1], single[::-1], multiple[::-1]
    elif name == "too cold":
        temperatures[0] = -61
    elif name == "too hot":
        temperatures[-1] = 201
    elif name == "single too low":
        single[0] = 0.19
    elif name == "single too high":
        single[-1] = 1.21
    elif name == "multiple too low":
        multiple[-1] = 0.19
    elif name == "multiple too high":
        multiple[0] = 1.21
    elif name == "zero current":
        currents = {"current_single": 0.0, "current_multiple": 1e-6}
    elif name == "negative current":
        currents = {"current_single": 1e-6, "current_multiple": -1e-6}
    elif name == "negative first current":
        currents = {"current_single": [-1e-6] + [1e-6] * 7, "current_multiple": 1e-6}
    elif name == "negative last current":
        currents = {"current_single": 1e-6, "current_multiple": [1e-6] * 7 + [-1e-6]}
    elif name == "nan current":
        currents = {"current_single": math.nan, "current_multiple": 1e-6}
    elif name == "short currents":
        currents = {"current_single": [1e-6] * 7, "current_multiple": 1e-6}
    elif name == "one current":
        currents = {"current_single": 1e-6}
    elif name == "text":
        single = ["0.7"] * 7 + ["high"]
    return temperatures, single, multiple, currents


@pytest.mark.parametrize("name", [
    "short temperatures", "short single", "short multiple", "two temperatures", "nan temperature",
    "inf single", "nan multiple", "repeated first", "repeated last", "unsorted", "falling", "too cold",
    "too hot", "single too low", "single too high", "multiple too low", "multiple too high", "zero current",
    "negative current", "negative first current", "negative last current", "nan current", "short currents",
    "one current", "text",
])
def test_garbled_input_fails(name):
    temperatures, single, multiple, currents = garble(name)
    with pytest.raises(MeasurementError):
        dvbe.measure(temperatures, single, multiple, **currents)


def test_error_is_a_value_error():
    assert issubclass(MeasurementError, ValueError)


def test_limits_of_the_range_pass():
    temperatures = [-60, 27, 200]
    fit = fit_of(*pair(12, single_a=1e-6, temperatures=temperatures), temperatures=temperatures)
    assert fit.ratio == pytest.approx(12, rel=1e-6)


# Not PTAT

@pytest.mark.parametrize("offset_v", [8e-3, -8e-3])
def test_offset_difference_fails(offset_v):
    single, multiple = pair(12)
    with pytest.raises(MeasurementError, match="at 0 K"):
        fit_of(single + offset_v, multiple)


@pytest.mark.parametrize("offset_v", [4e-3, -4e-3])
def test_small_offset_passes(offset_v):
    single, multiple = pair(12)
    fit = fit_of(single + offset_v, multiple)
    assert fit.intercept_v == pytest.approx(offset_v, abs=1e-9)


@pytest.mark.parametrize("index", [1, -2])
def test_bowed_difference_fails(index):
    single, multiple = pair(12)
    single[index] += 3e-3
    with pytest.raises(MeasurementError, match="fitted line"):
        fit_of(single, multiple)


@pytest.mark.parametrize("index", [1, -2])
def test_small_bow_passes(index):
    single, multiple = pair(12)
    single[index] += 0.5e-3
    fit = fit_of(single, multiple)

    # a bump of one point stays in its own residual less its leverage
    spread = np.array(TEMPERATURES) - np.mean(TEMPERATURES)
    leverage = 1 / len(TEMPERATURES) + spread[index] ** 2 / np.sum(spread ** 2)
    assert fit.max_residual_v == pytest.approx(0.5e-3 * (1 - leverage), rel=1e-6)


# Balance point of a sweep

def linear_sweep(vdiv, balance_v=1.05):
    node_a = 0.68 + 0.5 * (vdiv - balance_v)
    node_b = 0.68 + 0.9 * (vdiv - balance_v)
    node_e12 = node_b - 0.065 - 0.3 * (vdiv - balance_v)
    return {"vdiv": vdiv, "a": node_a, "b": node_b, "xcore.e12": node_e12}


def test_crossing_known_answer():
    point = dvbe.find_crossing(linear_sweep(np.arange(0.9, 1.2, 0.001), 1.0504))
    assert point.vdiv_v == pytest.approx(1.0504, abs=1e-9)
    assert point.vbe_single_v == pytest.approx(0.68, abs=1e-9)
    assert point.vbe_multiple_v == pytest.approx(0.615, abs=1e-9)


@pytest.mark.parametrize("balance_v", [0.8, 1.3])
def test_crossing_outside_the_sweep_fails(balance_v):
    with pytest.raises(BenchError, match="not bracketed"):
        dvbe.find_crossing(linear_sweep(np.arange(0.9, 1.2, 0.001), balance_v))


def test_second_crossing_fails():
    sweep = linear_sweep(np.arange(0.9, 1.2, 0.001))
    sweep["b"][50:60] = sweep["a"][50:60] + 1e-3
    with pytest.raises(BenchError, match="3 times"):
        dvbe.find_crossing(sweep)


def test_falling_sweep_fails():
    with pytest.raises(BenchError, match="does not rise"):
        dvbe.find_crossing(linear_sweep(np.arange(1.2, 0.9, -0.001)))


# Simulator output

@pytest.mark.parametrize("returncode, log, message", [
    (1, "swept 27 C\n", "status 1"),
    (0, "", "empty"),
    (0, "Error: no such vector a\nswept 27 C\n", "no such vector"),
    (0, "dc simulation(s) aborted\nswept 27 C\n", "aborted"),
    (0, "swept 27 C\n", "1 of 2"),
])
def test_bad_run_raises(returncode, log, message):
    with pytest.raises(BenchError, match=message):
        dvbe.check_log(returncode, log, 2)


def test_missing_sweep_file_raises(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        dvbe.read_sweep(tmp_path / "dvbe_t27.dat")


def test_missing_column_raises(tmp_path):
    path = tmp_path / "dvbe_t27.dat"
    path.write_text("v-sweep v(vdiv) v(a) v(b)\n0.6 0.59 0.58 0.55\n0.7 0.69 0.6 0.57\n")
    with pytest.raises(BenchError, match="lacks"):
        dvbe.read_sweep(path)


def test_non_numeric_sweep_raises(tmp_path):
    path = tmp_path / "dvbe_t27.dat"
    path.write_text("v-sweep v(vdiv) v(a) v(b) v(xcore.e12)\n"
                    "0.6 0.59 0.58 0.55 0.54\n0.7 0.69 nan(ind) 0.57 0.56\n")
    with pytest.raises(BenchError):
        dvbe.read_sweep(path)


def test_failing_simulator_raises(tmp_path):
    with pytest.raises(BenchError, match="status 3"):
        dvbe.run_bench(tmp_path, CASES / "header.spice", CASES / "cells.spice",
                       simulator=(sys.executable, "-c", "import sys; sys.exit(3)"), report=lambda text: None)


# Whole bench in ngspice on a diode pair

def run_command(tmp_path, cells):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(CASES / "header.spice"),
                       SIGNOFF_NETLIST=str(CASES / cells), SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, "-m", "boora.dvbe"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_bench_on_diode_pair(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the dVBE bench"
    result = run_command(tmp_path, "cells.spice")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["slope_uv_per_c"]) == pytest.approx(LN12_UV, abs=0.05)
    assert float(figures["ratio"]) == pytest.approx(12, rel=1e-4)
    assert float(figures["dvbe_27c_mv"]) == pytest.approx(LN12_UV * 300.15e-3, abs=0.01)
    assert result.stderr.count("swept") == len(dvbe.TEMPERATURES)


def test_bench_without_balance_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the dVBE bench"
    result = run_command(tmp_path, "unbalanced.spice")
    assert result.returncode != 0
    assert "not bracketed" in result.stderr
    assert " = " not in result.stdout

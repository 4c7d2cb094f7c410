# Model fit and comparison

import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from boora import model
from boora.model import FitError

TEMPS = np.array(model.FIT_TEMPERATURES, dtype=float)


# Crossings

def test_crossing_interpolates_rising_and_falling():
    x = np.linspace(0.0, 1.0, 11)
    assert model.crossing(x, x - 0.45, 0.0) == pytest.approx(0.45)
    assert model.crossing(x, 0.45 - x, 0.0, rising=False) == pytest.approx(0.45)


def test_crossing_follows_a_moving_level():
    x = np.linspace(0.0, 1.0, 101)
    assert model.crossing(x, 2 * x, 0.5 + x) == pytest.approx(0.5)


def test_crossing_takes_the_first_of_two():
    x = np.linspace(0.0, 1.0, 101)
    y = np.where(x < 0.5, x - 0.2, x - 0.7)
    assert model.crossing(x, y, 0.0) == pytest.approx(0.2)


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_not_bracketed_fails(rising):
    x = np.linspace(0.0, 1.0, 11)
    with pytest.raises(FitError, match="no"):
        model.crossing(x, x + 2.0, 0.0, rising=rising)


def test_crossing_garbled_input_fails():
    with pytest.raises(FitError):
        model.crossing([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(FitError):
        model.crossing([0.0, 1.0, 2.0], [0.0, math.nan, 2.0], 0.5)


# Polynomials

def test_polynomial_fit_known_answer():
    truth = [1.6005, 2.5e-5, -9.2e-7, 6e-10]
    values = [model.polynomial(truth, temp) for temp in TEMPS]
    coefficients, residual = model.fit_polynomial(TEMPS, values, 3)
    assert coefficients == pytest.approx(truth, rel=1e-6, abs=1e-12)
    assert residual < 1e-9

    # about 27 C, not 0 C, and with its sign
    assert model.polynomial(coefficients, 27.0) == pytest.approx(1.6005)
    assert model.polynomial(coefficients, 105.0) == pytest.approx(
        1.6005 + 2.5e-5 * 78 - 9.2e-7 * 78 ** 2 + 6e-10 * 78 ** 3)


def test_polynomial_fit_garbled_input_fails():
    with pytest.raises(FitError, match="length"):
        model.fit_polynomial(TEMPS, TEMPS[:-1], 2)
    with pytest.raises(FitError, match="points"):
        model.fit_polynomial([-40, 27, 105], [1.6, 1.6, 1.6], 2)
    with pytest.raises(FitError, match="repeated"):
        model.fit_polynomial([-40, 27, 27, 65, 105], [1.6] * 5, 2)
    with pytest.raises(FitError, match="finite"):
        model.fit_polynomial(TEMPS, [1.6] * 8 + [math.inf], 2)


# Lag

def test_lag_fit_known_answer():
    margin = 0.2
    overdrives = np.array(model.OVERDRIVES_V)
    delays = 0.35e-6 + 0.44e-6 * np.log((margin + overdrives) / overdrives)
    delay, lag, residual = model.fit_lag(margin, overdrives, delays)
    assert delay == pytest.approx(0.35e-6, rel=1e-6)
    assert lag == pytest.approx(0.44e-6, rel=1e-6)
    assert residual < 1e-12


def test_lag_fit_rejects_delays_that_grow_with_overdrive():
    overdrives = np.array(model.OVERDRIVES_V)
    delays = 0.3e-6 + 1e-6 * overdrives
    with pytest.raises(FitError, match="overdrive"):
        model.fit_lag(0.2, overdrives, delays)


def test_lag_fit_garbled_input_fails():
    with pytest.raises(FitError):
        model.fit_lag(0.2, [0.02], [1e-6])
    with pytest.raises(FitError):
        model.fit_lag(0.2, [0.02, 0.02], [1e-6, 1e-6])
    with pytest.raises(FitError):
        model.fit_lag(0.2, [0.02, 0.06], [1e-6, -1e-6])
    with pytest.raises(FitError):
        model.fit_lag(-0.2, [0.02, 0.06], [1e-6, 0.8e-6])


def test_lag_crossing_known_answer():
    assert model.lag_crossing_s(1e-6, 0.1, 0.1) == pytest.approx(1e-6 * math.log(2))
    with pytest.raises(FitError):
        model.lag_crossing_s(1e-6, 0.0, 0.1)


# Worst error

@pytest.mark.parametrize("order", [(-40, 105), (105, -40)])
def test_worst_error_in_either_order(order):
    first, second = order
    model_trips = {first: 1.6010, second: 1.5900}
    transistors = {first: 1.6000, second: 1.5950}
    error, temp = model.worst_error(model_trips, transistors)
    assert error == pytest.approx(5e-3)
    assert temp == second


def test_worst_error_takes_the_magnitude():
    error, temp = model.worst_error({27: 1.595, 105: 1.601}, {27: 1.600, 105: 1.600})
    assert error == pytest.approx(5e-3)
    assert temp == 27


def test_worst_error_missing_or_garbled_fails():
    with pytest.raises(FitError):
        model.worst_error({}, {})
    with pytest.raises(FitError, match="temperature"):
        model.worst_error({27: 1.6}, {27: 1.6, 105: 1.6})
    with pytest.raises(FitError, match="number"):
        model.worst_error({27: math.nan}, {27: 1.6})
    with pytest.raises(FitError, match="number"):
        model.worst_error({27: 1.6}, {27: "1.6"})


# Simulator output

def test_read_table(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep v(vdiv) v(x.cs)\n 1.0 1.0 0.1\n 1.1 1.1 0.2\n")
    table = model.read_table(path, ["v(vdiv)", "v(x.cs)"])
    assert table["v(x.cs)"] == pytest.approx([0.1, 0.2])


@pytest.mark.parametrize("text, message", [
    (" v(a) v(b)\n 1 2\n", "points"),
    (" v(a)\n 1\n 2\n", "lacks"),
    (" v(a) v(b)\n 1 2\n 3\n", "fields"),
    (" v(a) v(b)\n 1 2\n 3 x\n", "numeric"),
    (" v(a) v(b)\n 1 2\n 3 nan\n", "finite"),
])
def test_read_table_garbled_fails(tmp_path, text, message):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    with pytest.raises(FitError, match=message):
        model.read_table(path, ["v(a)", "v(b)"])


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(FitError, match="missing"):
        model.read_table(tmp_path / "absent.dat", ["v(a)"])


def test_read_measure():
    assert model.read_measure("fall_v              =  1.594193e+00\n", "fall_v") == pytest.approx(1.594193)
    with pytest.raises(FitError, match="0 values"):
        model.read_measure("rise_v = 1.6\n", "fall_v")
    with pytest.raises(FitError, match="2 values"):
        model.read_measure("fall_v = 1.6\nfall_v = 1.5\n", "fall_v")
    with pytest.raises(FitError, match="not a number"):
        model.read_measure("fall_v = failed\n", "fall_v")


def test_header_at_replaces_the_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n")
    copy = model.header_at(header, -40, tmp_path)
    assert ".temp -40" in copy.read_text()
    assert ".temp 27" not in copy.read_text()
    header.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(FitError, match="0 .temp"):
        model.header_at(header, -40, tmp_path)


def test_trim_codes():
    assert model.code_of_pattern("8") == -8
    assert model.code_of_pattern(7) == 7
    assert model.code_of_pattern(0) == 0
    assert model.trim_nodes(-8) == ["VDD", "0", "0", "0"]
    assert model.trim_nodes(1) == ["0", "0", "0", "VDD"]
    with pytest.raises(FitError):
        model.code_of_pattern(16)


def test_trip_deck_swaps_the_monitor(tmp_path):
    deck = model.trip_deck("h.spice", "n.spice", tmp_path / "card.spice", osdi="m.osdi")
    assert deck.count(f".include {tmp_path / 'card.spice'}") == 1
    assert ".include ip/boora.spice" not in deck
    assert "pre_osdi m.osdi" in deck
    assert deck.splitlines()[1] == ".include h.spice"


# Model source

def test_model_uses_no_events():
    source = model.MODEL_SOURCE.read_text()
    code = re.sub(r"//.*", "", source)
    for name in ("cross", "timer", "transition", "idtmod", "absdelay", "@"):
        assert not re.search(rf"\b{re.escape(name)}\b" if name != "@" else "@", code), name


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to run the model")
    folder = tmp_path_factory.mktemp("model")
    osdi = folder / "boora.osdi"
    subprocess.run(["openvaf", str(model.MODEL_SOURCE), "-o", str(osdi)], check=True,
                   capture_output=True)
    return folder, osdi


def ramp_trips(folder, osdi, params, temp, trim_pins=("0", "0", "0", "0")):
    """Falling and rising trips of the model on a 1 mV/us ramp down and up."""
    card = model.model_card(params)
    deck = "\n".join([
        "* model ramp",
        card,
        "vsup VDD 0 pwl(0 1.8 50u 1.8 450u 1.4 850u 1.8)",
        f"xdut VDD 0 {' '.join(trim_pins)} RESET_N boora",
        "cload RESET_N 0 0.5p",
        ".control",
        f"pre_osdi {osdi}",
        f"set temp = {temp}",
        "tran 0.1u 850u 0 0.2u",
        "let half = v(RESET_N) - 0.5 * v(VDD)",
        "meas tran t_fall when half=0 fall=1",
        "meas tran t_rise when half=0 rise=1 td=t_fall",
        "meas tran fall_v find v(VDD) at=t_fall",
        "meas tran rise_v find v(VDD) at=t_rise",
        ".endc",
        ".end",
        "",
    ])
    log = model.simulate(deck, folder, f"ramp_{temp}_{''.join(trim_pins)}")
    return model.read_measure(log, "fall_v"), model.read_measure(log, "rise_v")


PARAMS = {
    "trip_27": 1.600, "trip_tc1": 2e-5, "trip_tc2": -1e-6, "trip_tc3": 0.0, "trim_step": 8e-3,
    "hyst_27": 0.033, "hyst_tc1": 3.6e-5, "hyst_tc2": 0.0,
    "lag": 0.4e-6, "delay_assert": 0.35e-6, "delay_release": 5e-6,
    "hold_27": 1.0, "hold_tc1": -3e-3, "hold_tc2": 0.0, "hold_tc3": 0.0,
}


@pytest.mark.parametrize("temp", [27, 105])
def test_model_trips_where_its_parameters_say(compiled, temp):
    folder, osdi = compiled
    fall, rise = ramp_trips(folder, osdi, PARAMS, temp)
    offset = temp - 27
    trip = 1.600 + 2e-5 * offset - 1e-6 * offset ** 2
    hyst = 0.033 + 3.6e-5 * offset

    # a 1 mV/us ramp adds the lag and delays, under 1 mV down and about 5 mV up
    assert fall == pytest.approx(trip, abs=1e-3)
    assert trip - fall > 0
    assert rise - (trip + hyst) == pytest.approx(5.5e-3, abs=1.5e-3)


def test_model_trim_moves_the_trip_up(compiled):
    folder, osdi = compiled
    plain, _ = ramp_trips(folder, osdi, PARAMS, 27)
    up, _ = ramp_trips(folder, osdi, PARAMS, 27, trim_pins=("0", "0", "0", "VDD"))
    down, _ = ramp_trips(folder, osdi, PARAMS, 27, trim_pins=("VDD", "0", "0", "0"))
    assert up - plain == pytest.approx(8e-3, abs=0.2e-3)
    assert plain - down == pytest.approx(64e-3, abs=0.5e-3)

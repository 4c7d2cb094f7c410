# Long records from the model

import math

import numpy as np
import pytest

from boora import records
from boora.model import FitError


# Fastest ramp inside the band

@pytest.mark.parametrize("order", [1, -1])
def test_fastest_in_band_in_either_order(order):
    trips = {1.0: (1.601, 1.63), 1e4: (1.593, 1.69), 6e4: (1.553, 1.80), 1e5: (1.522, 1.80)}
    trips = dict(list(trips.items())[::order])
    assert records.fastest_in_band(trips) == 6e4


def test_fastest_in_band_stops_at_the_first_miss():
    trips = {1.0: (1.601, 1.63), 1e3: (1.530, 1.64), 1e4: (1.560, 1.69)}
    assert records.fastest_in_band(trips) == 1.0
    assert records.fastest_in_band({1.0: (math.nan, 1.63)}) is None


# Limits of one sample

def test_inside_every_limit():
    figures = {"fall_v": 1.60, "rise_v": 1.633, "power_up_1m": 0.01, "power_up_10u": 0.02}
    assert all(records.inside(figures).values())


@pytest.mark.parametrize("change, failed", [
    ({"fall_v": 1.535, "rise_v": 1.568}, "fall"),
    ({"fall_v": 1.665, "rise_v": 1.70}, "fall"),
    ({"rise_v": 1.715, "fall_v": 1.68}, "rise"),
    ({"rise_v": 1.615}, "hysteresis"),
    ({"rise_v": 1.645}, "hysteresis"),
    ({"power_up_10u": 0.25}, "power_up_hold"),
    ({"power_up_1m": 0.25}, "power_up_hold"),
    ({"fall_v": math.nan}, "fall"),
])
def test_inside_catches_each_limit(change, failed):
    figures = {"fall_v": 1.60, "rise_v": 1.633, "power_up_1m": 0.01, "power_up_10u": 0.02}
    figures.update(change)
    assert not records.inside(figures)[failed]


def test_sample_figures_known_answer():
    time = np.linspace(0.0, 9.52e-3, 9521)
    supply = np.interp(time, [0, 1e-3, 1.1e-3, 1.11e-3, 5.11e-3, 5.12e-3, 9.52e-3],
                       [0, 1.8, 1.8, 1.70, 1.50, 1.50, 1.72])
    power_up = time < 1.1e-3
    falling = (time >= 1.1e-3) & (time < 5.12e-3)
    rising = time >= 5.12e-3
    low = (power_up & (supply < 1.633)) | (falling & (supply < 1.60)) | (rising & (supply < 1.633))
    reset_n = np.where(low, 0.0, supply)
    fast_time = np.linspace(0, 40e-6, 2001)
    fast_supply = np.minimum(fast_time / 10e-6 * 1.8, 1.8)
    fast = (fast_time, fast_supply, np.where(fast_supply < 1.633, 0.05, fast_supply))
    figures = records.sample_figures((time, supply, reset_n), fast)
    assert figures["fall_v"] == pytest.approx(1.60, abs=0.5e-3)
    assert figures["rise_v"] == pytest.approx(1.633, abs=0.5e-3)
    assert figures["power_up_10u"] == pytest.approx(0.05)


# Inputs

def test_read_card(tmp_path):
    card = tmp_path / "card.spice"
    card.write_text("* fitted\n.model boora_fitted boora_model trip_27=1.6 lag=4e-07\n")
    assert records.read_card(card) == {"trip_27": 1.6, "lag": 4e-7}
    card.write_text("* fitted\n.model boora_fitted boora_model trip_27=abc\n")
    with pytest.raises(FitError, match="parameter"):
        records.read_card(card)
    card.write_text("* empty\n")
    with pytest.raises(FitError, match="no fitted"):
        records.read_card(card)


def write_samples(run, corners, fall_step=1e-3, hyst_step=0.1, hold_step=2e-3):
    for corner in corners:
        for temp in records.YIELD_TEMPERATURES:
            for sample in range(1, 13):
                folder = run / "spec" / "trip" / f"{corner}_temp_{temp}_sample_{sample}"
                folder.mkdir(parents=True)
                (folder / "run.log").write_text(
                    f"fall_v              =  {1.6 + fall_step * sample:.6e}\nhyst_mv = {33 + hyst_step * sample}\n")
        for sample in range(1, 13):
            folder = run / "spec" / "por" / f"{corner}_ramp_1m_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"hold_v              =  {1.0 + hold_step * sample:.6e}\n")


def test_read_spread_known_answer(tmp_path):
    write_samples(tmp_path, records.CORNERS)
    spread = records.read_spread(tmp_path)["tt"]
    sigma = np.std(np.arange(1, 13), ddof=1)
    assert spread["trip_27"] == pytest.approx(1e-3 * sigma)
    assert spread["hyst_27"] == pytest.approx(0.1e-3 * sigma)
    assert spread["hold_27"] == pytest.approx(2e-3 * sigma)


def test_read_spread_needs_every_corner(tmp_path):
    write_samples(tmp_path, records.CORNERS[:-1])
    with pytest.raises(FitError, match=records.CORNERS[-1]):
        records.read_spread(tmp_path)


def test_read_spread_garbled_log_fails(tmp_path):
    write_samples(tmp_path, records.CORNERS)
    log = tmp_path / "spec" / "trip" / "tt_temp_27_sample_3" / "run.log"
    log.write_text("fall_v = failed\nhyst_mv = 33\n")
    with pytest.raises(FitError, match="not a number"):
        records.read_spread(tmp_path)

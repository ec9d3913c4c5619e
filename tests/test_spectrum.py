import math

import numpy as np
import pytest

from measure.ac import MeasureError
from measure.spectrum import hd3_dbc, mean_level, selectivity_db, tone, window, worst

F0 = 20e6


def uneven_time(stop, per_period=60, seed=5):
    rng = np.random.default_rng(seed)
    steps = (0.6 + 0.8 * rng.random(int(stop * F0 * per_period * 1.3))) / (F0 * per_period)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_third_harmonic_at_minus_40_dbc():
    time = uneven_time(1e-6)
    value = 0.02 * np.sin(2 * np.pi * F0 * time) + 0.0002 * np.sin(6 * np.pi * F0 * time + 0.7) + 2.4
    hd3, fundamental = hd3_dbc(time, value, F0, 8)
    assert hd3 == pytest.approx(-40.0, abs=0.1)
    assert fundamental == pytest.approx(0.02, rel=1e-3)


def test_half_amplitude_harmonic_reads_6_db_lower():
    time = uneven_time(1e-6)
    value = 0.02 * np.sin(2 * np.pi * F0 * time) + 0.0001 * np.sin(6 * np.pi * F0 * time)
    hd3, _ = hd3_dbc(time, value, F0, 8)
    assert hd3 == pytest.approx(-46.02, abs=0.1)


def test_second_harmonic_is_not_taken_for_the_third():
    time = uneven_time(1e-6)
    value = 0.02 * np.sin(2 * np.pi * F0 * time) + 0.002 * np.sin(4 * np.pi * F0 * time) \
        + 0.0002 * np.sin(6 * np.pi * F0 * time)
    hd3, _ = hd3_dbc(time, value, F0, 8)
    assert hd3 == pytest.approx(-40.0, abs=0.1)


def test_tone_phase_sign():
    time = uneven_time(0.5e-6)
    grid, samples = window(time, 0.01 * np.cos(2 * np.pi * F0 * time + math.radians(30)), F0, 4)
    amplitude, phase = tone(grid, samples, F0)
    assert amplitude == pytest.approx(0.01, rel=1e-3)
    assert phase == pytest.approx(30.0, abs=0.2)


def three_tones(centre, half, double):
    time = uneven_time(1.2e-6)
    value = (half * np.sin(np.pi * F0 * time) + centre * np.sin(2 * np.pi * F0 * time + 1.0)
             + double * np.sin(4 * np.pi * F0 * time + 2.0))
    return time, value


def test_selectivity_takes_the_larger_side_tone_in_both_orders():
    assert selectivity_db(*three_tones(1e-3, 1e-4, 0.5e-4), F0, 4) == pytest.approx(20.0, abs=0.05)
    assert selectivity_db(*three_tones(1e-3, 0.5e-4, 1e-4), F0, 4) == pytest.approx(20.0, abs=0.05)
    assert selectivity_db(*three_tones(1e-3, 2e-4, 1e-4), F0, 4) == pytest.approx(13.98, abs=0.05)


def test_worst_of_ranges_in_both_orders():
    assert worst({"2m": 21.0, "20m": 25.0}) == ("2m", 21.0)
    assert worst({"2m": 25.0, "20m": 21.0}) == ("20m", 21.0)
    assert worst({"2m": -41.0, "20m": -35.0}, higher_is_better=False) == ("20m", -35.0)
    assert worst({"2m": -35.0, "20m": -41.0}, higher_is_better=False) == ("2m", -35.0)


def test_worst_of_nothing_or_nan_raises():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError, match="20m"):
        worst({"2m": 21.0, "20m": math.nan})


def test_window_longer_than_record_raises():
    time = uneven_time(0.3e-6)
    with pytest.raises(MeasureError, match="shorter"):
        hd3_dbc(time, np.sin(2 * np.pi * F0 * time), F0, 8)


def test_tone_off_the_window_raises():
    time = uneven_time(0.5e-6)
    grid, samples = window(time, np.sin(2 * np.pi * F0 * time), F0, 4)
    with pytest.raises(MeasureError, match="whole number"):
        tone(grid, samples, 1.1 * F0)


def test_garbled_record_raises():
    time = uneven_time(1e-6)
    value = np.sin(2 * np.pi * F0 * time)
    value[100] = np.inf
    with pytest.raises(MeasureError, match="non-finite"):
        hd3_dbc(time, value, F0, 8)
    with pytest.raises(MeasureError, match="matching"):
        hd3_dbc(time[:-3], value, F0, 8)


def test_mean_level_over_whole_periods():
    time = uneven_time(1e-6)
    # a start-up ramp that is over before the last four periods, under a level with a large tone
    value = 2.5 + 0.4 * np.sin(2 * math.pi * F0 * time) - 0.3 * np.exp(-time / 20e-9)
    assert mean_level(time, value, F0, 4) == pytest.approx(2.5, abs=1e-5)
    assert mean_level(time, 2 * value, F0, 4) == pytest.approx(5.0, abs=1e-5)


def test_mean_level_of_a_short_or_garbled_record_fails():
    time = uneven_time(1e-7)
    with pytest.raises(MeasureError, match="shorter"):
        mean_level(time, np.ones_like(time), F0, 4)
    with pytest.raises(MeasureError):
        mean_level(time[::-1], np.ones_like(time), F0, 1)

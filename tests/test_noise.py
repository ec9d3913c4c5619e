import math

import numpy as np
import pytest

from measure.ac import MeasureError
from measure.noise import BOLTZMANN, integrated_rms, level_at, source_rms, thd


def test_flat_density_integrates_to_root_bandwidth():
    frequency = np.logspace(5, 8, 301)
    density = np.full_like(frequency, 10e-9)
    assert integrated_rms(frequency, density, 1e6, 5e6) == pytest.approx(10e-9 * math.sqrt(4e6), rel=1e-9)


def test_band_outside_sweep_fails():
    frequency = np.logspace(6, 7, 11)
    with pytest.raises(MeasureError):
        integrated_rms(frequency, np.ones(11), 1e5, 5e6)


def test_garbled_density_fails():
    frequency = np.logspace(6, 7, 11)
    density = np.ones(11)
    density[3] = np.nan
    with pytest.raises(MeasureError):
        integrated_rms(frequency, density, 2e6, 5e6)


def test_source_noise_of_a_unity_gain():
    frequency = np.linspace(1e6, 2e6, 101)
    expected = math.sqrt(4 * BOLTZMANN * 300 * 2e3 * 1e6)
    assert source_rms(frequency, np.ones(101), 2e3, 300, 1e6, 2e6) == pytest.approx(expected, rel=1e-9)
    assert source_rms(frequency, 2 * np.ones(101), 2e3, 300, 1e6, 2e6) == pytest.approx(2 * expected, rel=1e-9)


def tone_record(f0, amplitudes):
    time = np.linspace(0, 12 / f0, 12 * 400 + 1)
    value = sum(a * np.sin(2 * np.pi * (k + 1) * f0 * time) for k, a in enumerate(amplitudes))
    return time, value


def test_thd_of_known_harmonics():
    time, value = tone_record(1e6, [1.0, 0.0, 0.01, 0.0, 0.005])
    distortion, fundamental = thd(time, value, 1e6, 8)
    assert fundamental == pytest.approx(1.0, rel=1e-4)
    assert distortion == pytest.approx(math.hypot(0.01, 0.005), rel=1e-3)


def test_thd_catches_a_doubled_harmonic():
    time, value = tone_record(1e6, [1.0, 0.0, 0.02])
    assert thd(time, value, 1e6, 8)[0] == pytest.approx(0.02, rel=1e-3)


def test_level_at_interpolates_on_log_scales():
    points = [(10e-3, 0.0025), (20e-3, 0.01 * 4 / 4), (40e-3, 0.04)]
    assert level_at(points, 0.01) == pytest.approx(20e-3, rel=1e-9)
    assert level_at([(10e-3, 0.0025), (40e-3, 0.04)], 0.01) == pytest.approx(20e-3, rel=1e-9)


def test_level_not_bracketed_fails():
    with pytest.raises(MeasureError):
        level_at([(10e-3, 0.001), (20e-3, 0.004)], 0.01)


def test_level_with_falling_output_fails():
    with pytest.raises(MeasureError):
        level_at([(20e-3, 0.001), (10e-3, 0.04)], 0.01)

import math

import numpy as np
import pytest

from measure.ac import MeasureError
from measure.envelope import envelope_ratio, envelope_tau, windows

F0 = 2e6
T_STEP = 0.5e-6


def ringing(tau, offset=0.0, stop=20e-6, per_period=80, seed=3):
    # uneven time steps, as a simulator writes them
    rng = np.random.default_rng(seed)
    steps = (0.5 + rng.random(int(stop * F0 * per_period * 1.2))) / (F0 * per_period)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    after = np.clip(time - T_STEP, 0, None)
    value = offset + 5e-3 * np.exp(-after / tau) * np.sin(2 * np.pi * F0 * after)
    return time, value


def expected_ratio(tau):
    (early, _), (late, _) = windows(T_STEP, F0)
    return math.exp(-(late - early) / tau)


def test_windows_are_whole_periods_and_far_enough_apart():
    (early, early_stop), (late, late_stop) = windows(T_STEP, F0)
    assert early == pytest.approx(T_STEP + 2 / F0)
    gap = (late - early) * F0
    assert gap == pytest.approx(round(gap))
    assert late - early >= 4 * envelope_tau(F0)
    assert envelope_tau(F0) == pytest.approx(13 / (math.pi * F0))


def test_decaying_ring_matches_its_time_constant():
    tau = 9.5 / (math.pi * F0)
    time, value = ringing(tau, offset=1.7)
    ratio = envelope_ratio(time, value, T_STEP, F0)
    assert ratio < 1
    # the late window's mean takes up part of a fast decay, so the ratio reads a little low
    assert ratio == pytest.approx(expected_ratio(tau), rel=0.05)


def test_slow_decay_reads_larger_than_fast_decay():
    fast = envelope_ratio(*ringing(9.5 / (math.pi * F0)), T_STEP, F0)
    slow = envelope_ratio(*ringing(40 / (math.pi * F0)), T_STEP, F0)
    assert fast < slow < 1
    assert slow == pytest.approx(expected_ratio(40 / (math.pi * F0)), rel=0.02)


def test_growing_oscillation_reads_above_one():
    tau = -60 / (math.pi * F0)
    time, value = ringing(tau, offset=-0.4)
    ratio = envelope_ratio(time, value, T_STEP, F0)
    assert ratio > 1
    assert ratio == pytest.approx(expected_ratio(tau), rel=0.02)


def test_oscillation_growing_into_a_limit_cycle_reads_above_one():
    time, value = ringing(-20 / (math.pi * F0))
    value = np.clip(value, -20e-3, 20e-3)
    assert envelope_ratio(time, value, T_STEP, F0) > 1


def test_record_too_short_raises():
    time, value = ringing(9.5 / (math.pi * F0), stop=8e-6)
    with pytest.raises(MeasureError, match="needs"):
        envelope_ratio(time, value, T_STEP, F0)


def test_no_response_raises():
    time, value = ringing(9.5 / (math.pi * F0))
    with pytest.raises(MeasureError, match="no response"):
        envelope_ratio(time, np.full_like(value, 0.3), T_STEP, F0)


def test_garbled_transient_raises():
    time, value = ringing(9.5 / (math.pi * F0))
    with pytest.raises(MeasureError, match="does not rise"):
        envelope_ratio(time[::-1], value[::-1], T_STEP, F0)
    value[500] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        envelope_ratio(time, value, T_STEP, F0)

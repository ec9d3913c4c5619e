from pathlib import Path

import numpy as np
import pytest

from measure.ac import MeasureError, read_ac, read_tran, read_tran_vectors, resonance

CASES = Path(__file__).parent / "cases"
Q0 = 0.7071


def sweep(f0, low=0.2, high=5.0, per_decade=200):
    return np.logspace(np.log10(low * f0), np.log10(high * f0),
                       int(round(np.log10(high / low) * per_decade)) + 1)


def bandpass(frequency, f0, q, gain=1.0):
    s = 1j * frequency / f0
    return gain * (s / q) / (s * s + s / q + 1)


def closed_loop(frequency, f0, loop_gain, a1=0.5):
    # a1 bp0 / (1 - L bp0), bp0 a bandpass of Q0 with unit peak
    return a1 * bandpass(frequency, f0, Q0) / (1 - loop_gain * bandpass(frequency, f0, Q0))


@pytest.mark.parametrize("f0, q", [(2e6, 10.0), (20.7e6, 10.0), (1.93e6, 7.0), (19e6, 13.0)])
def test_known_bandpass(f0, q):
    frequency = sweep(2e6 if f0 < 5e6 else 20e6)
    result = resonance(frequency, bandpass(frequency, f0, q, gain=13.0))
    assert result.f0 == pytest.approx(f0, rel=2e-4)
    assert result.q == pytest.approx(q, rel=5e-3)
    assert result.gain == pytest.approx(13.0, rel=1e-3)
    assert abs(result.phase_deg) < 1.0
    assert not result.inverted


def test_q_of_half_bandwidth_is_not_confused():
    frequency = sweep(2e6)
    narrow = resonance(frequency, bandpass(frequency, 2e6, 10.0))
    wide = resonance(frequency, bandpass(frequency, 2e6, 5.0))
    assert narrow.q / wide.q == pytest.approx(2.0, rel=1e-2)
    assert narrow.f_high - narrow.f_low == pytest.approx(2e5, rel=5e-3)


def test_phase_sign():
    frequency = sweep(2e6)
    lead = resonance(frequency, bandpass(frequency, 2e6, 10.0) * np.exp(1j * np.radians(40)))
    lag = resonance(frequency, bandpass(frequency, 2e6, 10.0) * np.exp(-1j * np.radians(40)))
    assert lead.phase_deg == pytest.approx(40, abs=0.5)
    assert lag.phase_deg == pytest.approx(-40, abs=0.5)
    assert not lead.inverted and not lag.inverted


def test_negated_response_is_inverted_against_zero_and_not_against_180():
    frequency = sweep(2e6)
    response = -bandpass(frequency, 2e6, 10.0)
    assert resonance(frequency, response).inverted
    assert not resonance(frequency, response, expected_phase_deg=180.0).inverted
    assert resonance(frequency, -response, expected_phase_deg=180.0).inverted


def test_loop_gain_above_one_gives_same_magnitude_inverted_peak():
    frequency = sweep(2e6)
    below = resonance(frequency, closed_loop(frequency, 2e6, 0.93))
    above = resonance(frequency, closed_loop(frequency, 2e6, 1.07))
    assert below.q == pytest.approx(Q0 / 0.07, rel=5e-3)
    assert above.q == pytest.approx(below.q, rel=1e-3)
    assert above.gain == pytest.approx(below.gain, rel=1e-3)
    assert not below.inverted
    assert above.inverted
    assert abs(abs(above.phase_deg) - 180) < 2


def test_peak_at_the_sweep_end_raises():
    frequency = sweep(2e6)
    with pytest.raises(MeasureError, match="no peak"):
        resonance(frequency, bandpass(frequency, 12e6, 10.0))


def test_band_edges_outside_the_sweep_raise():
    frequency = np.linspace(1.96e6, 2.04e6, 41)
    with pytest.raises(MeasureError, match="-3 dB"):
        resonance(frequency, bandpass(frequency, 2e6, 10.0))


def test_nan_in_response_raises():
    frequency = sweep(2e6)
    response = bandpass(frequency, 2e6, 10.0)
    response[10] = np.nan
    with pytest.raises(MeasureError):
        resonance(frequency, response)


def test_read_ac_round_trip(tmp_path):
    frequency = sweep(2e6)
    response = bandpass(frequency, 2e6, 10.0)
    path = tmp_path / "ac.txt"
    np.savetxt(path, np.column_stack([frequency, response.real, response.imag]))
    read_frequency, read_response = read_ac(path)
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(read_response, response)


@pytest.mark.parametrize("name, message", [
    ("no_such_file.txt", "no such file"),
    ("ac_empty.txt", "0 data rows"),
    ("ac_garbled.txt", "not a number"),
    ("ac_short_row.txt", "columns"),
])
def test_bad_ac_files_raise(name, message):
    with pytest.raises(MeasureError, match=message):
        read_ac(CASES / name)


def test_tran_time_must_rise():
    with pytest.raises(MeasureError, match="does not rise"):
        read_tran(CASES / "tran_time_backwards.txt")


def test_tran_vectors_each_after_its_time(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = tmp_path / "tran.txt"
    np.savetxt(path, np.column_stack([time, 2 * time, time, 3 - time]))
    read_time, first, second = read_tran_vectors(path, 2)
    assert np.allclose(read_time, time)
    assert np.allclose(first, 2 * time)
    assert np.allclose(second, 3 - time)


def test_tran_vectors_on_different_times_or_too_few_columns_fail(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = tmp_path / "tran.txt"
    np.savetxt(path, np.column_stack([time, 2 * time, time * 1.01, 3 - time]))
    with pytest.raises(MeasureError, match="not the time"):
        read_tran_vectors(path, 2)
    np.savetxt(path, np.column_stack([time, 2 * time]))
    with pytest.raises(MeasureError, match="columns"):
        read_tran_vectors(path, 2)

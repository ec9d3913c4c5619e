from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, columns, header_lines=0, falling=False):
    """Rows of a wrdata file whose first column rises strictly, or falls strictly if falling."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (the analysis wrote no data)")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if number <= header_lines:
                continue
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    if not np.all((-1 if falling else 1) * np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{path}: first column does not {'fall' if falling else 'rise'} strictly")
    return data


def read_ac(path):
    # wrdata writes frequency, real and imaginary part for one complex vector
    data = read_wrdata(path, 3)
    if data[0, 0] <= 0:
        raise MeasureError(f"{path}: frequency must be positive")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_tran(path):
    data = read_wrdata(path, 2)
    return data[:, 0], data[:, 1]


def read_tran_vectors(path, count):
    """Time and `count` vectors of a wrdata file that repeats the time before each vector."""
    data = read_wrdata(path, 2 * count)
    for column in range(2, 2 * count, 2):
        if not np.array_equal(data[:, column], data[:, 0]):
            raise MeasureError(f"{path}: column {column + 1} is not the time of column 1")
    return data[:, 0], *(data[:, column] for column in range(1, 2 * count, 2))


@dataclass
class Resonance:
    f0: float
    q: float
    gain: float
    phase_deg: float
    inverted: bool
    f_low: float
    f_high: float


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def _crossing(log_f, level_db, index, target_db, step):
    # walk from the peak until the magnitude drops under the target, then interpolate
    j = index
    while 0 <= j + step < len(level_db):
        if level_db[j + step] < target_db:
            a, b = level_db[j], level_db[j + step]
            fraction = (a - target_db) / (a - b)
            return log_f[j] + fraction * (log_f[j + step] - log_f[j])
        j += step
    return None


def resonance(frequency, response, expected_phase_deg=0.0):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.size < 5:
        raise MeasureError("sweep needs at least 5 points of frequency and response")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError("sweep holds non-finite values")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasureError("sweep holds a zero response")

    log_f = np.log10(frequency)
    level_db = 20 * np.log10(magnitude)
    index = int(np.argmax(level_db))
    if index == 0 or index == len(level_db) - 1:
        raise MeasureError(f"no peak inside the sweep (maximum at {frequency[index]:.6g} Hz, an end)")

    # parabola through the three highest points, in dB against log frequency
    x = log_f[index - 1:index + 2]
    y = level_db[index - 1:index + 2]
    curvature, slope, offset = np.polyfit(x - x[1], y, 2)
    if curvature >= 0:
        raise MeasureError("peak is not a maximum")
    shift = -slope / (2 * curvature)
    shift = min(max(shift, x[0] - x[1]), x[2] - x[1])
    log_f0 = x[1] + shift
    peak_db = offset + slope * shift + curvature * shift ** 2

    target_db = peak_db - 10 * np.log10(2)
    log_low = _crossing(log_f, level_db, index, target_db, -1)
    log_high = _crossing(log_f, level_db, index, target_db, +1)
    if log_low is None or log_high is None:
        raise MeasureError("a -3 dB point lies outside the sweep")
    f0 = 10 ** log_f0
    f_low, f_high = 10 ** log_low, 10 ** log_high

    phase = np.degrees(np.unwrap(np.angle(response)))
    phase_deg = wrap_degrees(float(np.interp(log_f0, log_f, phase)))
    inverted = abs(wrap_degrees(phase_deg - expected_phase_deg)) > 90.0

    return Resonance(f0=f0, q=f0 / (f_high - f_low), gain=10 ** (peak_db / 20),
                     phase_deg=phase_deg, inverted=inverted, f_low=f_low, f_high=f_high)

import math

import numpy as np
from scipy.interpolate import CubicSpline

from measure.ac import MeasureError

POINTS_PER_PERIOD = 64


def check_transient(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 4:
        raise MeasureError("transient needs matching time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("transient holds non-finite values")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("transient time does not rise strictly")
    return time, value


def window(time, value, base_frequency, periods, highest_frequency=None):
    """The last `periods` whole periods of base_frequency before the record ends,
    resampled uniformly at POINTS_PER_PERIOD points a period of highest_frequency."""
    time, value = check_transient(time, value)
    if not (base_frequency > 0 and periods >= 1):
        raise MeasureError("window needs a positive frequency and at least one period")
    highest = highest_frequency or base_frequency
    stop = time[-1]
    start = stop - periods / base_frequency
    if start < time[0]:
        raise MeasureError(f"record of {time[-1] - time[0]:.4g} s is shorter than "
                           f"{periods} periods of {base_frequency:.6g} Hz")
    count = int(math.ceil(periods * POINTS_PER_PERIOD * highest / base_frequency))
    grid = start + (stop - start) * np.arange(count) / count
    first = max(int(np.searchsorted(time, start)) - 4, 0)
    spline = CubicSpline(time[first:], value[first:])
    return grid, spline(grid)


def tone(grid, samples, frequency):
    """Amplitude and phase (degrees, cosine reference) of one tone by a single-bin DFT."""
    grid = np.asarray(grid, dtype=float)
    samples = np.asarray(samples, dtype=float)
    span = (grid[1] - grid[0]) * grid.size
    cycles = frequency * span
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise MeasureError(f"window of {span:.6g} s holds {cycles:.6g} periods of "
                           f"{frequency:.6g} Hz, not a whole number")
    bin_value = 2.0 / grid.size * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))
    return abs(bin_value), math.degrees(np.angle(bin_value))


def hd3_dbc(time, value, f0, periods):
    grid, samples = window(time, value, f0, periods, highest_frequency=3 * f0)
    fundamental, _ = tone(grid, samples, f0)
    third, _ = tone(grid, samples, 3 * f0)
    if fundamental <= 0:
        raise MeasureError("no fundamental in the window")
    return 20 * math.log10(max(third, 1e-30) / fundamental), fundamental


def selectivity_db(time, value, f0, periods):
    """Tone at f0 over the larger of the tones at f0/2 and 2 f0, over `periods` periods of f0/2."""
    grid, samples = window(time, value, f0 / 2, periods, highest_frequency=2 * f0)
    centre, _ = tone(grid, samples, f0)
    half, _ = tone(grid, samples, f0 / 2)
    double, _ = tone(grid, samples, 2 * f0)
    side = max(half, double)
    if side <= 0 or centre <= 0:
        raise MeasureError("a tone is missing from the window")
    return 20 * math.log10(centre / side)


def mean_level(time, value, base_frequency, periods):
    """Mean of a record over its last `periods` whole periods of base_frequency."""
    _, samples = window(time, value, base_frequency, periods)
    return float(np.mean(samples))


def worst(values, higher_is_better=True):
    """Name and value of the worst entry of a {name: value} mapping."""
    if not values:
        raise MeasureError("no values to pick the worst from")
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError(f"{name}: {value!r} is not a finite number")
    pick = min if higher_is_better else max
    name = pick(values, key=values.get)
    return name, values[name]

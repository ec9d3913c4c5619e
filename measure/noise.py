import math

import numpy as np

from measure.ac import MeasureError
from measure.spectrum import tone, window

BOLTZMANN = 1.380649e-23


def _band(frequency, values, f_low, f_high):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.shape != values.shape or frequency.size < 2:
        raise MeasureError("noise needs matching frequency and density arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasureError("noise holds non-finite values")
    if np.any(values < 0) or not np.all(np.diff(frequency) > 0):
        raise MeasureError("noise density must be positive on a rising frequency axis")
    if not (0 < f_low < f_high) or f_low < frequency[0] * (1 - 1e-9) or f_high > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"band {f_low:.6g} to {f_high:.6g} Hz is not inside the sweep "
                           f"{frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    inside = (frequency > f_low) & (frequency < f_high)
    grid = np.concatenate(([f_low], frequency[inside], [f_high]))
    return grid, np.interp(grid, frequency, values)


def integrated_rms(frequency, density, f_low, f_high):
    """rms of a noise density (V/sqrt(Hz)) over f_low to f_high."""
    grid, level = _band(frequency, density, f_low, f_high)
    return math.sqrt(np.trapezoid(level ** 2, grid))


def source_rms(frequency, gain, ohms, kelvin, f_low, f_high):
    """rms at the output of the thermal noise of a source of `ohms` in all, seen through `gain`."""
    if ohms < 0 or kelvin <= 0:
        raise MeasureError("source noise needs a resistance of zero or more and a positive temperature")
    density = math.sqrt(4 * BOLTZMANN * kelvin * ohms) * np.abs(np.asarray(gain))
    return integrated_rms(frequency, density, f_low, f_high)


def own_rms(frequency, density, gain, ohms, kelvin, f_low, f_high):
    """rms output noise over the band of the circuit alone, the source's share taken out in power,
    and that share."""
    total = integrated_rms(frequency, density, f_low, f_high)
    source = source_rms(frequency, gain, ohms, kelvin, f_low, f_high)
    if source >= total:
        raise MeasureError(f"source noise {source:.4g} V is not below the total {total:.4g} V")
    return math.sqrt(total ** 2 - source ** 2), source


def thd(time, value, f0, periods, harmonics=5):
    """Total harmonic distortion (ratio) and the fundamental's peak, over the last whole periods."""
    if harmonics < 2:
        raise MeasureError("THD needs at least the second harmonic")
    grid, samples = window(time, value, f0, periods, highest_frequency=harmonics * f0)
    fundamental, _ = tone(grid, samples, f0)
    if fundamental <= 0:
        raise MeasureError("no fundamental in the window")
    rest = math.sqrt(sum(tone(grid, samples, order * f0)[0] ** 2 for order in range(2, harmonics + 1)))
    return rest / fundamental, fundamental


def level_at(points, target):
    """Output level where THD reaches `target`, interpolated on log scales between the two
    sweep points that bracket it. points are (output peak, THD) in rising output order."""
    if len(points) < 2:
        raise MeasureError("a THD sweep needs two points or more")
    for (out_a, thd_a), (out_b, thd_b) in zip(points, points[1:]):
        if min(out_a, out_b, thd_a, thd_b) <= 0 or out_b <= out_a:
            raise MeasureError("THD sweep points must be positive with rising output")
        if thd_a <= target <= thd_b:
            share = math.log(target / thd_a) / math.log(thd_b / thd_a) if thd_b != thd_a else 0.0
            return out_a * (out_b / out_a) ** share
    raise MeasureError(f"THD of {target:.3g} is not bracketed by the sweep "
                       f"({points[0][1]:.3g} to {points[-1][1]:.3g})")

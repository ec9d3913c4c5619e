import math

import numpy as np

from measure.ac import MeasureError
from measure.spectrum import check_transient

ENVELOPE_Q = 13.0
EARLY_DELAY_CYCLES = 2
WINDOW_CYCLES = 3
SEPARATION_TAUS = 4.0


def envelope_tau(f0, q=ENVELOPE_Q):
    return 2 * q / (2 * math.pi * f0)


def windows(t_step, f0):
    period = 1.0 / f0
    early = t_step + EARLY_DELAY_CYCLES * period
    # late window placed a whole number of periods after the early one
    gap = math.ceil(SEPARATION_TAUS * envelope_tau(f0) / period) * period
    late = early + gap
    length = WINDOW_CYCLES * period
    return (early, early + length), (late, late + length)


def _window(time, value, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    return np.concatenate(([start], time[inside], [stop])), \
        np.concatenate(([edges[0]], value[inside], [edges[1]]))


def envelope_ratio(time, value, t_step, f0):
    time, value = check_transient(time, value)
    if not f0 > 0:
        raise MeasureError(f"centre frequency {f0} is not positive")

    (early_start, early_stop), (late_start, late_stop) = windows(t_step, f0)
    if time[0] > t_step or time[-1] < late_stop:
        raise MeasureError(f"transient spans {time[0]:.4g} to {time[-1]:.4g} s, "
                           f"needs {t_step:.4g} to {late_stop:.4g} s")

    # final value from the late window, which spans whole periods
    late_time, late_value = _window(time, value, late_start, late_stop)
    final = np.trapezoid(late_value, late_time) / (late_stop - late_start)

    early_time, early_value = _window(time, value, early_start, early_stop)
    early_peak = np.max(np.abs(early_value - final))
    late_peak = np.max(np.abs(late_value - final))
    if early_peak <= 0:
        raise MeasureError("no response in the early window")
    return late_peak / early_peak

import os
import sys
from pathlib import Path

import numpy as np

from measure.ac import MeasureError
from measure.envelope import envelope_tau
from measure.ranges import NOMINAL_HZ
from measure.waves import last_exit, read_run

# higher range first
RANGES = tuple(sorted(NOMINAL_HZ, key=NOMINAL_HZ.get, reverse=True))
COLUMNS = ("diff", "common")
INFO_KEYS = ("f0_hz", "burst_start_s", "burst_cycles")
DIFFERENTIAL_BAND = 10e-6
COMMON_BAND = 1e-3

# A burst that moves the output by less than this did not reach a working filter.
LEAST_DISTURBANCE = 1e-3


def recovery(burst, quiet, info):
    """Seconds from the burst's end until both bands hold for good."""
    f0 = info["f0_hz"]
    if not f0 > 0:
        raise MeasureError(f"centre frequency {f0} is not positive")
    end = info["burst_start_s"] + info["burst_cycles"] / f0
    time = burst["time"]
    if time[-1] <= end or quiet["time"][-1] < time[-1] * (1 - 1e-9) or quiet["time"][0] > time[0]:
        raise MeasureError(f"records span {time[0]:.4g} to {time[-1]:.4g} s with the burst and "
                           f"{quiet['time'][0]:.4g} to {quiet['time'][-1]:.4g} s without, "
                           f"and the burst ends at {end:.4g} s")

    differential = burst["diff"] - np.interp(time, quiet["time"], quiet["diff"])
    common = burst["common"] - np.interp(time, quiet["time"], quiet["common"])
    during = (time >= info["burst_start_s"]) & (time <= end)
    if not np.any(np.abs(differential[during]) > LEAST_DISTURBANCE):
        raise MeasureError("the burst moved the differential output by under "
                           f"{LEAST_DISTURBANCE * 1e3:g} mV, so the filter did not respond")
    return max(last_exit(time, differential, DIFFERENTIAL_BAND, end),
               last_exit(time, common, COMMON_BAND, end))


def measure_range(folder, name):
    info, (burst, quiet) = read_run(folder, f"overload_{name}", INFO_KEYS, COLUMNS, ("_burst", "_quiet"))
    seconds = recovery(burst, quiet, info)
    return seconds, seconds / envelope_tau(info["f0_hz"])


def main(environ=None):
    environ = os.environ if environ is None else environ
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.overload: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    figures = {}
    try:
        for name in RANGES:
            seconds, taus = measure_range(Path(folder), name)
            figures[f"recover_us_{name}"] = seconds * 1e6
            figures[f"recover_taus_{name}"] = taus
    except MeasureError as error:
        print(f"measure.overload: {error}", file=sys.stderr)
        return 1
    figures["recover_taus"] = max(figures[f"recover_taus_{name}"] for name in RANGES)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

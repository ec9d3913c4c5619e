import os
import sys

import numpy as np

from measure import startup
from measure.ac import MeasureError
from measure.envelope import envelope_ratio
from measure.waves import last_exit, read_run

DIRECTIONS = ("up", "down")
COLUMNS = ("sense_q", "sense_f", "common", "diff", "start", "start_f")
INFO_KEYS = ("f0_hz", "switch_s", "step_s")
SETTLE_BAND = 0.01
HAND_BAND = 0.20

# the final values are taken this long before the step, clear of its edge
FINAL_MARGIN_S = 10e-9


def signals(waves, corner):
    r_p, r_f = startup.resistances(corner)
    return {"i_q": waves["sense_q"] / r_p, "i_f": waves["sense_f"] / r_f, "output_cm": waves["common"]}


def evaluate(waves, info, corner):
    time = waves["time"]
    switch, step = info["switch_s"], info["step_s"]
    if not time[0] <= switch < step - FINAL_MARGIN_S < time[-1]:
        raise MeasureError(f"switch at {switch:.4g} s and step at {step:.4g} s do not fit a record "
                           f"of {time[0]:.4g} to {time[-1]:.4g} s")
    hand = startup.hand_values(corner)
    final_time = step - FINAL_MARGIN_S
    settled = time <= final_time

    figures, off = {}, []
    settle = {}
    for name, values in signals(waves, corner).items():
        final = float(np.interp(final_time, time, values))
        ratio = final / hand[name]
        if not (1 - HAND_BAND) <= ratio <= (1 + HAND_BAND):
            off.append(f"{name} is {final:.4g} before the step, {ratio:.3f} of its hand value {hand[name]:.4g}")
            continue
        settle[name] = last_exit(time[settled], values[settled] - final, SETTLE_BAND * abs(final), switch)
        if name == "i_f":
            after = (time >= switch) & settled
            figures["f_core_low_pct"] = 100 * float(np.min(values[after])) / final
    if off:
        raise MeasureError("; ".join(off))

    figures["settle_us"] = max(settle.values()) * 1e6
    figures["slowest"] = max(settle, key=settle.get)
    # each core has its own start-up, so the higher of the two kick gates counts
    figures["start_peak_v"] = float(max(np.max(waves[name][time >= switch]) for name in ("start", "start_f")))
    figures["envelope_ratio"] = envelope_ratio(time, waves["diff"], step, info["f0_hz"])
    return figures


def main(environ=None):
    environ = os.environ if environ is None else environ
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.mode_change: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    results = {}
    try:
        corner = startup.corner_from_environment(environ)
        for direction in DIRECTIONS:
            info, (waves,) = read_run(folder, f"mode_change_{direction}", INFO_KEYS, COLUMNS)
            results[direction] = evaluate(waves, info, corner)
    except (MeasureError, startup.StartupError) as error:
        print(f"measure.mode_change: {error}", file=sys.stderr)
        return 1

    for direction, figures in results.items():
        print(f"measure.mode_change: {direction}, slowest signal {figures.pop('slowest')}", file=sys.stderr)
        for name, value in figures.items():
            print(f"{name}_{direction} = {value:.6g}")
    print(f"settle_us = {max(figures['settle_us'] for figures in results.values()):.6g}")
    print(f"envelope_ratio = {max(figures['envelope_ratio'] for figures in results.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

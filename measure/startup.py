"""Start-up settle time of klobiquad from the start-up benches.

Reads startup.dat in $SIGNOFF_DIR and prints settle_us only when every
signal's value at the final time lies within 20 % of its hand value at the corner.
The supply ramp and the final time are 10 us and 100 us unless given.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

RAMP_END_S = 10e-6
FINAL_S = 100e-6
SETTLE_BAND = 0.01
HAND_BAND = 0.20
COLUMNS = ("time", "vcc", "sense_q", "sense_f", "outp", "outn")

BOLTZMANN_OVER_Q = 8.617333e-5
NF_27C = 1.018
NF_TEMPCO = 1.5e-4

# sheet resistances by corner section, ohm/sq
RSIL_SHEET = {"typ": 7.0, "bcs": 6.02, "wcs": 7.98}
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RSIL_TC1 = 3100e-6
RPPD_TC1 = 170e-6

# R_P: 26 units of rsil w=1u l=10u, 77.6 ohm each at typ and 27 C
R_P_TYP_OHM = 26 * 77.6

# R_F: xrf in kq_bias, rppd w=1u. The gate compares I R with nf VT ln 8,
# so a stale length here only scales the currents that are printed.
R_F_LENGTH_UM = 40.0
R_F_TYP_OHM = 260.0 * R_F_LENGTH_UM / 1.006 + 55.0

# output follower, npn13G2 Nx=1 at 50 uA
VBE_27C = 0.770
VBE_TEMPCO = -1.04e-3
OUTPUT_DROP = 0.05


class StartupError(RuntimeError):
    pass


def load(path, final=FINAL_S):
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
    if tuple(header) != COLUMNS:
        raise StartupError(f"{path.name}: expected columns {' '.join(COLUMNS)}, found {' '.join(header) or 'none'}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise StartupError(f"{path.name}: unreadable data ({error})") from error
    if data.shape[0] < 10 or data.shape[1] != len(COLUMNS):
        raise StartupError(f"{path.name}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise StartupError(f"{path.name}: holds non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise StartupError(f"{path.name}: time is not increasing")
    if time[-1] < final * 0.999:
        raise StartupError(f"{path.name}: run ends at {time[-1] * 1e6:.2f} us, before {final * 1e6:g} us")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def section(value, name):
    text = (value or "typ").strip().lower()
    if text in ("", "typ", "typical", "tt"):
        return "typ"
    if text in ("bcs", "wcs"):
        return text
    raise StartupError(f"unknown {name} corner '{value}'")


def corner_from_environment(environ):
    try:
        temp = float(environ["SIGNOFF_TEMP"])
        vdd = float(environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise StartupError(f"{error.args[0]} is not set") from error
    except ValueError as error:
        raise StartupError(f"corner value is not a number ({error})") from error
    return {"temp": temp, "vdd": vdd, "res": section(environ.get("SIGNOFF_RES"), "res")}


def resistances(corner):
    delta = corner["temp"] - 27.0
    r_p = R_P_TYP_OHM * RSIL_SHEET[corner["res"]] / RSIL_SHEET["typ"] * (1 + RSIL_TC1 * delta)
    r_f = R_F_TYP_OHM * RPPD_SHEET[corner["res"]] / RPPD_SHEET["typ"] * (1 + RPPD_TC1 * delta)
    return r_p, r_f


def hand_values(corner):
    delta = corner["temp"] - 27.0
    thermal = BOLTZMANN_OVER_Q * (corner["temp"] + 273.15)
    delta_vbe = NF_27C * (1 + NF_TEMPCO * delta) * thermal * math.log(8)
    r_p, r_f = resistances(corner)
    return {
        "i_q": delta_vbe / r_p,
        "i_f": delta_vbe / r_f,
        "output_cm": corner["vdd"] - OUTPUT_DROP - (VBE_27C + VBE_TEMPCO * delta),
    }


def signals(waves, corner):
    r_p, r_f = resistances(corner)
    return {
        "i_q": waves["sense_q"] / r_p,
        "i_f": waves["sense_f"] / r_f,
        "output_cm": 0.5 * (waves["outp"] + waves["outn"]),
    }


def final_value(time, values, final=FINAL_S):
    return float(np.interp(final, time, values))


def settle_time(time, values, final, ramp_end=RAMP_END_S, band=SETTLE_BAND):
    """Time after ramp_end at which values last re-enter the band around final."""
    if final == 0:
        raise StartupError("final value is zero, no band can be set")
    limit = abs(final) * band
    after = time >= ramp_end
    outside = np.abs(values - final) > limit
    indices = np.nonzero(after & outside)[0]
    if indices.size == 0:
        return 0.0
    last = indices[-1]
    if last + 1 >= len(time):
        raise StartupError("signal is still outside the band at the end of the run")
    # re-entry between the last sample outside and the next, by linear interpolation
    error_now = abs(values[last] - final) - limit
    error_next = abs(values[last + 1] - final) - limit
    share = error_now / (error_now - error_next) if error_now != error_next else 1.0
    crossing = time[last] + share * (time[last + 1] - time[last])
    return max(crossing - ramp_end, 0.0)


def evaluate(waves, corner, ramp_end=RAMP_END_S, final=FINAL_S):
    time = waves["time"]
    hand = hand_values(corner)
    measured = signals(waves, corner)
    finals = {name: final_value(time, values, final) for name, values in measured.items()}
    off = []
    for name, final in finals.items():
        ratio = final / hand[name]
        if not (1 - HAND_BAND) <= ratio <= (1 + HAND_BAND):
            off.append(f"{name} is {final:.4g} at the final time, {ratio:.3f} of its hand value {hand[name]:.4g}")
    if off:
        raise StartupError("; ".join(off))
    times = {name: settle_time(time, measured[name], finals[name], ramp_end) for name in measured}
    worst = max(times, key=times.get)
    return times[worst], worst, finals, hand


def times(argv):
    parser = argparse.ArgumentParser(description="start-up settle time after a supply ramp")
    parser.add_argument("--ramp-us", type=float, default=RAMP_END_S * 1e6, help="end of the supply ramp")
    parser.add_argument("--final-us", type=float, default=FINAL_S * 1e6, help="time of the final values")
    arguments = parser.parse_args(argv)
    ramp_end, final = arguments.ramp_us * 1e-6, arguments.final_us * 1e-6
    if not (math.isfinite(ramp_end) and math.isfinite(final)) or not 0 < ramp_end < final:
        raise StartupError(f"the ramp must end after 0 and before the final time, got {arguments.ramp_us:g} us "
                           f"and {arguments.final_us:g} us")
    return ramp_end, final


def main(environ=None, argv=()):
    environ = os.environ if environ is None else environ
    try:
        ramp_end, final = times(list(argv))
        folder = environ.get("SIGNOFF_DIR")
        if not folder:
            raise StartupError("SIGNOFF_DIR is not set")
        corner = corner_from_environment(environ)
        waves = load(Path(folder) / "startup.dat", final)
        settle, worst, finals, hand = evaluate(waves, corner, ramp_end, final)
    except StartupError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name in finals:
        print(f"startup: {name} final {finals[name]:.4g}, hand {hand[name]:.4g}")
    print(f"startup: slowest signal {worst}")
    print(f"settle_us = {settle * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(argv=sys.argv[1:]))

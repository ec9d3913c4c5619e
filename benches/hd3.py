import math

from filterbench import (BenchError, Filterbench, log, main_for_range, open_session, settle_time,
                         whole_periods, write_deck)
from measure.spectrum import hd3_dbc

TARGET_VOLTS = 20e-3
TOLERANCE = 0.02
MAX_TRANSIENTS = 6
WINDOW_PERIODS = 8


def next_input(tried, target):
    # secant on log output against log input once two points are known, else scale by the gain
    (vin_a, vout_a) = tried[-1]
    if len(tried) >= 2:
        (vin_b, vout_b) = tried[-2]
        rise = math.log(vout_a / vout_b)
        run = math.log(vin_a / vin_b)
        if run != 0 and rise / run > 0.05:
            return vin_a * math.exp(math.log(target / vout_a) * run / rise)
    return vin_a * target / vout_a


def measure(run, range_name):
    deck = write_deck(run, "tone", range_name)
    with open_session(run, deck) as session:
        bench = Filterbench(session, run, range_name)
        trim, small = bench.trim_and_hold(log)
        f0 = small.f0

        settle = whole_periods(settle_time(f0), f0)
        stop = settle + WINDOW_PERIODS / f0
        start = settle - 2 / f0

        tried = []
        vin = TARGET_VOLTS / small.gain
        for attempt in range(MAX_TRANSIENTS):
            time, value = bench.tran(trim.code, run.vdd, run.temp, stop, start, 3 * f0,
                                     ain=vin, fsig=f0)
            hd3, vout = hd3_dbc(time, value, f0, WINDOW_PERIODS)
            log(f"transient {attempt + 1}: input {vin * 1e3:.4g} mV, output {vout * 1e3:.4g} mV, "
                f"HD3 {hd3:.2f} dBc")
            tried.append((vin, vout))
            if abs(vout / TARGET_VOLTS - 1) <= TOLERANCE:
                break
            vin = next_input(tried, TARGET_VOLTS)
        else:
            raise BenchError(f"output not within {TOLERANCE:.0%} of {TARGET_VOLTS * 1e3:g} mV "
                             f"after {MAX_TRANSIENTS} transients")

    # Q = Q0 (1 + A) when the peak gain is A = L/(1 - L), so Q at this level is scaled from
    # the small-signal Q by (1 + A); an estimate that treats the gain from the input as L/(1 - L)
    gain = vout / vin
    q_large = small.q * (1 + gain) / (1 + small.gain)

    return {"hd3_dbc": hd3, "vin_mv": vin * 1e3, "vout_mv": vout * 1e3, "q_large": q_large,
            "q": small.q, "f0_mhz": f0 / 1e6, "trim_code": trim.code}


if __name__ == "__main__":
    main_for_range("trim, then HD3 at f0 with the input set for 20 mV peak differential output",
                   measure)

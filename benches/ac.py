import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.filterbench import (TRIM_TEMP, TRIM_VDD, Filterbench, log, main_for_range,  # noqa: E402
                                 open_session, write_deck)
from measure.ranges import range_ratio  # noqa: E402
from measure.trim import MID_CODE, evaluated  # noqa: E402


def figures(trim, held):
    return {"f0_mhz": held.f0 / 1e6, "q": held.q, "q_trim": trim.q, "trim_code": trim.code,
            "q_mid": evaluated(trim, MID_CODE).q}


def measure(run, range_name):
    deck = write_deck(run, "none", range_name)
    with open_session(run, deck) as session:
        bench = Filterbench(session, run, range_name)
        trim, held = bench.trim_and_hold(log)
        result = figures(trim, held)

        # At the trim point the 20 MHz run trims the 2 MHz range too and prints the range
        # ratio as the func bench takes it, so the mismatch samples give it without a func run.
        if range_name == "20m" and (run.temp, run.vdd) == (TRIM_TEMP, TRIM_VDD):
            bench.select_range("2m")
            _, lower = bench.trim_and_hold(log)
            result["range_ratio"] = range_ratio({"20m": held.f0, "2m": lower.f0})
    return result


if __name__ == "__main__":
    main_for_range(f"trim at {TRIM_TEMP} C and {TRIM_VDD} V, then centre frequency and Q "
                   f"with the code held at the run's temperature and supply; Q at code {MID_CODE} "
                   "of the trim search",
                   measure)


from filterbench import (TRIM_TEMP, TRIM_VDD, Filterbench, log, main_for_range, open_session,
                         write_deck)


def measure(run, range_name):
    deck = write_deck(run, "none", range_name)
    with open_session(run, deck) as session:
        bench = Filterbench(session, run, range_name)
        trim, held = bench.trim_and_hold(log)

    return {"f0_mhz": held.f0 / 1e6, "q": held.q, "q_trim": trim.q, "trim_code": trim.code}


if __name__ == "__main__":
    main_for_range(f"trim at {TRIM_TEMP} C and {TRIM_VDD} V, then centre frequency and Q "
                    "with the code held at the run's temperature and supply",
                   measure)

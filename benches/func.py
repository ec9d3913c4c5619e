import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.filterbench import (RANGES, Filterbench, log, main, open_session, settle_time,  # noqa: E402
                                 whole_periods, write_deck)
from measure.ranges import range_ratio  # noqa: E402
from measure.spectrum import mean_level, selectivity_db, worst  # noqa: E402

TONE_VOLTS = 0.3e-3
WINDOW_PERIODS = 4


def measure(run):
    figures, selectivity, f0_by_range = {}, {}, {}
    deck = write_deck(run, "tones", "2m")
    with open_session(run, deck) as session:
        bench = Filterbench(session, run, "2m")
        for range_name in sorted(RANGES, key=lambda name: RANGES[name][1]):
            bench.select_range(range_name)
            trim, response = bench.trim_and_hold(log)
            f0 = f0_by_range[range_name] = response.f0

            # window of whole periods of f0/2 after the envelope has settled
            base = f0 / 2
            settle = whole_periods(settle_time(f0), base)
            stop = settle + WINDOW_PERIODS / base
            time, value, common = bench.tran(trim.code, run.vdd, run.temp, stop, settle - 1 / base,
                                             2 * f0, common=True, ain=TONE_VOLTS, fsig=f0)
            selectivity[range_name] = selectivity_db(time, value, f0, WINDOW_PERIODS)
            drop = run.vdd - mean_level(time, common, base, WINDOW_PERIODS)
            log(f"range {range_name}: code {trim.code}, f0 {f0 / 1e6:.5g} MHz, Q {response.q:.4g}, "
                f"selectivity {selectivity[range_name]:.2f} dB, output common mode VCC - {drop:.4f} V")
            figures.update({f"selectivity_{range_name}_db": selectivity[range_name],
                            f"f0_{range_name}_mhz": f0 / 1e6, f"q_{range_name}": response.q,
                            f"out_cm_drop_{range_name}_v": drop})

    _, figures["selectivity_db"] = worst(selectivity, higher_is_better=True)
    figures["range_ratio"] = range_ratio(f0_by_range)
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser(
        description="trim each range, then three equal tones at f0/2, f0 and 2 f0; output common mode "
                    "over the same window")
    parser.parse_args()
    main(measure)


from filterbench import (Filterbench, log, main_for_range, open_session, whole_periods, write_deck)
from measure.envelope import envelope_ratio, windows

STEP_VOLTS = 0.5e-3
CODES_ABOVE = 2


def measure(run, range_name):
    deck = write_deck(run, "step", range_name)
    with open_session(run, deck) as session:
        bench = Filterbench(session, run, range_name)
        trim = bench.trim(log)
        f0 = bench.ac(trim.code, run.vdd, run.temp).f0

        # the step follows the operating point by one period, with a period of margin at the end
        delay = 1.0 / f0
        _, (_, late_stop) = windows(delay, f0)
        stop = whole_periods(late_stop + 1.0 / f0, f0)

        ratios = {}
        for code in sorted({min(trim.code + offset, 63) for offset in range(CODES_ABOVE + 1)}):
            time, value = bench.tran(code, run.vdd, run.temp, stop, 0.0, 2 * f0,
                                     ain=STEP_VOLTS, tdel=delay)
            ratios[code - trim.code] = envelope_ratio(time, value, delay, f0)
            log(f"code {code}: envelope ratio {ratios[code - trim.code]:.4g}")

    figures = {"envelope_ratio": max(ratios.values())}
    figures.update({f"envelope_ratio_trim_plus{offset}": ratio for offset, ratio in ratios.items()})
    figures.update({"trim_code": trim.code, "q_trim": trim.q, "f0_mhz": f0 / 1e6})
    return figures


if __name__ == "__main__":
    main_for_range("trim, then the step response envelope of the trimmed code and the two above it",
                   measure)

import argparse
import sys

from filterbench import RANGES, Filterbench, log, main, open_session, write_deck
from measure import mode_change
from measure.envelope import envelope_tau
from measure.waves import write_info

# Code 35 is the 2 MHz range's trimmed code at tt and code 31 the 20 MHz range's, and the
# switch between them flips the four upper bits. Up is RANGE 0 to 1, where the nine switched
# IB2 gates, held at VCC, join the f core's gate line.
CODES = {"2m": 35, "20m": 31}
DIRECTIONS = {"up": ("2m", "20m"), "down": ("20m", "2m")}
SWITCH_AT = 2e-6
STEP_AT = 27e-6
STEP_VOLTS = 0.5e-3
# the step's late window ends about 4.6 envelope time constants after it
PERIODS_AFTER = 10
TAUS_AFTER = 6
STEPS_PER_PERIOD = 50
COLUMNS = {
    "sense_q": "v(xdut.xbias.sense_q)",
    "sense_f": "v(xdut.xbias.sense_f)",
    "common": "(v(outp) + v(outn)) / 2",
    "diff": "v(outp) - v(outn)",
    "start": "v(xdut.xbias.start)",
    "start_f": "v(xdut.xbias.start_f)",
}
SAVES = ("v(xdut.xbias.sense_q)", "v(xdut.xbias.sense_f)", "v(xdut.xbias.start)", "v(xdut.xbias.start_f)")


def state_after(range_name):
    code = CODES[range_name]
    return {"rng_after": RANGES[range_name][0], **{f"b{bit}_after": (code >> bit) & 1 for bit in range(6)}}


def simulate(run):
    first = DIRECTIONS["up"][0]
    deck = write_deck(run, "step", first, saves=SAVES, switch_at=SWITCH_AT)
    figures = {}
    with open_session(run, deck) as session:
        bench = Filterbench(session, run, first)
        for direction, (before, after) in DIRECTIONS.items():
            # f0 of the state after the switch, held from the start
            bench.select_range(after)
            response = bench.ac(CODES[after], run.vdd, run.temp, **state_after(after))
            f0 = response.f0
            log(f"{direction}: range {after}, code {CODES[after]}: f0 {f0 / 1e6:.5g} MHz, Q {response.q:.4g}")
            write_info(run.folder / f"mode_change_{direction}.info",
                       {"f0_hz": f0, "switch_s": SWITCH_AT, "step_s": STEP_AT})

            # from the operating point of the state before the switch
            bench.select_range(before)
            stop = STEP_AT + PERIODS_AFTER / f0 + TAUS_AFTER * envelope_tau(f0)
            bench.record(CODES[before], run.vdd, run.temp, stop, 1 / (STEPS_PER_PERIOD * f0),
                         run.folder / f"mode_change_{direction}.dat", COLUMNS,
                         ain=STEP_VOLTS, tdel=STEP_AT, **state_after(after))
            figures[f"f0_{direction}_mhz"] = f0 / 1e6
    return figures


if __name__ == "__main__":
    argparse.ArgumentParser(
        description="RANGE and the trim code switched while the filter runs, both ways, "
                    "then a small step").parse_args()
    main(simulate)
    sys.exit(mode_change.main())

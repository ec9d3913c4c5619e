import argparse
import sys

from filterbench import BURST_CYCLES, Filterbench, log, main, open_session, write_deck
from measure import overload
from measure.envelope import envelope_tau
from measure.waves import write_info

# midscale: the trimmed codes at the three corners lie from 24 to 40
CODE = 32
BURST_VOLTS = 0.3
BURST_START = 1e-6
# twelve envelope time constants after the burst, and four more of margin
TAUS_AFTER = 16
STEPS_PER_PERIOD = 50
COLUMNS = {"diff": "v(outp) - v(outn)", "common": "(v(outp) + v(outn)) / 2"}


def simulate(run):
    deck = write_deck(run, "burst", overload.RANGES[0])
    figures = {}
    with open_session(run, deck) as session:
        bench = Filterbench(session, run, overload.RANGES[0])
        for range_name in overload.RANGES:
            bench.select_range(range_name)
            response = bench.ac(CODE, run.vdd, run.temp)
            # the tone and the record get the same f0, as alterparam writes it
            f0 = float(f"{response.f0:.9g}")
            log(f"range {range_name}, code {CODE}: f0 {f0 / 1e6:.5g} MHz, Q {response.q:.4g}")
            write_info(run.folder / f"overload_{range_name}.info",
                       {"f0_hz": f0, "burst_start_s": BURST_START, "burst_cycles": BURST_CYCLES})

            # Both runs share the deck, options and maximum step, since 10 uV is below reltol on
            # a 2.5 V node and only their difference resolves it.
            stop = BURST_START + BURST_CYCLES / f0 + TAUS_AFTER * envelope_tau(f0)
            for kind, volts in (("quiet", 0.0), ("burst", BURST_VOLTS)):
                bench.record(CODE, run.vdd, run.temp, stop, 1 / (STEPS_PER_PERIOD * f0),
                             run.folder / f"overload_{range_name}_{kind}.dat", COLUMNS,
                             ain=volts, fsig=f0, tdel=BURST_START)
            figures[f"f0_{range_name}_mhz"] = f0 / 1e6
    return figures


if __name__ == "__main__":
    argparse.ArgumentParser(
        description=f"a {BURST_VOLTS * 1e3:g} mV peak burst of {BURST_CYCLES} cycles at f0 on each range, "
                    "then the time until the output returns to the run without it").parse_args()
    main(simulate)
    sys.exit(overload.main())

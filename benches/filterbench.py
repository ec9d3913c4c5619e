import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.ac import MeasureError, read_ac, read_tran, read_tran_vectors, read_wrdata, resonance  # noqa: E402
from measure.envelope import envelope_tau  # noqa: E402
from measure.noise import own_rms  # noqa: E402
from measure.ranges import (EXPECTED_PEAK_PHASE_DEG, RANGES, SWEEP_POINTS_PER_DECADE, SWEEP_SPAN,  # noqa: E402
                            TRIM_TEMP, TRIM_VDD)
from measure.session import Session, SessionError  # noqa: E402
from measure.trim import TrimError, search  # noqa: E402
from measure.waves import read_named  # noqa: E402

INPUT_DROP = 0.95
SOURCE_OHMS = "1k"
EDGE = "2n"
SWITCH_EDGE = "5n"
BURST_CYCLES = 20

NOISE_BAND = (0.1, 10.0)
NOISE_POINTS_PER_DECADE = 50
# both source resistors, 1 kohm a side
SOURCE_NOISE_OHMS = 2e3
SETTLE_TAUS = 6
TRAN_POINTS_PER_PERIOD = 20


# Newton on the whole filter fails now and then at a point that another shunt or gmin solves.
# These sets are tried in order, each on a fresh reset, and a point that none solves fails.
OPERATING_POINT_LADDER = (
    ("option rshunt=1e12 gmin=1e-12",),
    ("option rshunt=1e11 gmin=1e-12",),
    ("option rshunt=1e12 gmin=1e-11",),
    ("option rshunt=1e10 gmin=1e-12",),
)
# At -40 C and 3.0 V Newton finds no operating point from its own start at any process
# corner (note on bias convergence), while a DC sweep of temperature from 27 C, where it
# always converges, follows the solution down in steps of 1 C (steps of 13 C already lose it).
# The sweep's end is given to a fresh load of the same deck (same seed, so the same sample)
# as nodesets. It is skipped within a step of 27 C.
ANCHOR_TEMP = 27
TEMP_STEP = 1.0
# The last resort is the start-up itself: a supply ramp in a transient from zero, whose end
# is given to the deck as nodesets in the same way.
RAMP = "20u"
RAMP_RUN = ("50n", "40u", "39.95u")
WRITE_EVERY_NODE_AFTER = ("delete all", "unset wr_vecnames", "unset wr_singlescale")
OPERATING_POINT_FAILURE = re.compile(r"operating point|timestep too small|gmin stepping|source stepping",
                                     re.IGNORECASE)


class BenchError(Exception):
    pass


@dataclass
class Noise:
    low: float
    high: float
    frequency: object
    density: object
    gain: object

    def split(self, kelvin):
        """rms output noise over the band: the filter's own and the source resistors' share."""
        return own_rms(self.frequency, self.density, self.gain, SOURCE_NOISE_OHMS, kelvin, self.low, self.high)


@dataclass
class Run:
    folder: Path
    header: Path
    netlist: Path
    top: Path
    temp: float
    vdd: float


def run_from_environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                 "SIGNOFF_TEMP", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run under signoff, or set them by hand)")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    top = ROOT / "cells" / "klobiquad.spice"
    for path in (header, netlist, top):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    if not folder.is_dir():
        raise BenchError(f"{folder}: no such folder")
    try:
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError("SIGNOFF_TEMP and SIGNOFF_VDD must be numbers") from None
    return Run(folder, header.resolve(), netlist.resolve(), top.resolve(), temp, vdd)


def _source_chain(name, plus, minus, waves, first_ac):
    lines, node = [], plus
    for index, wave in enumerate(waves):
        end = minus if index == len(waves) - 1 else f"{name}{index + 1}"
        ac = f" ac {first_ac}" if index == 0 else ""
        lines.append(f"v{name}{index} {node} {end} dc 0{ac} {wave}".rstrip())
        node = end
    return lines


# The burst is a tone from tdel and the same tone inverted from BURST_CYCLES periods later, in
# series, so the two cancel after the burst with no B source.
STIMULI = {
    "none": ([""], [""]),
    "step": (["pwl(0 0 {tdel} 0 {tdel+" + EDGE + "} {ain/2})"],
             ["pwl(0 0 {tdel} 0 {tdel+" + EDGE + "} {-ain/2})"]),
    "tone": (["sin(0 {ain/2} {fsig})"], ["sin(0 {-ain/2} {fsig})"]),
    "tones": (["sin(0 {ain/2} {fsig/2})", "sin(0 {ain/2} {fsig})", "sin(0 {ain/2} {2*fsig})"],
              ["sin(0 {-ain/2} {fsig/2})", "sin(0 {-ain/2} {fsig})", "sin(0 {-ain/2} {2*fsig})"]),
    "burst": (["sin(0 {ain/2} {fsig} {tdel})", "sin(0 {-ain/2} {fsig} {tdel+" f"{BURST_CYCLES}" "/fsig})"],
              ["sin(0 {-ain/2} {fsig} {tdel})", "sin(0 {ain/2} {fsig} {tdel+" f"{BURST_CYCLES}" "/fsig})"]),
}


def _pin_source(name, node, level, switch_at):
    if switch_at is None:
        return f"v{name} {node} 0 dc {{{level}*vdd}}"
    before, after = f"{{{level}*vdd}}", f"{{{level}_after*vdd}}"
    return f"v{name} {node} 0 pwl(0 {before} {{tswitch}} {before} {{tswitch+{SWITCH_EDGE}}} {after})"


SUPPLY = ("vcc vcc 0 dc {vdd} pwl(0 {vdd*ramp0} " + RAMP + " {vdd})", ".param ramp0=1")
LOAD = ("* 20 kohm differential load returned to the output common mode",
        "rloadp outp ocm 10k", "rloadn ocm outn 10k", "cloadp outp 0 1p", "cloadn outn 0 1p")


def pin_parameters(range_name):
    bits = " ".join(f"b{bit}=0" for bit in range(6))
    return f".param rng={RANGES[range_name][0]} {bits}"


def pin_sources(switch_at=None):
    lines = ["* range and trim pins", _pin_source("range", "rangesrc", "rng", switch_at),
             f"rrange rangesrc range {SOURCE_OHMS}"]
    for bit in range(6):
        lines += [_pin_source(f"q{bit}", f"qsrc{bit}", f"b{bit}", switch_at),
                  f"rq{bit} qsrc{bit} qtrim{bit} {SOURCE_OHMS}"]
    return lines


def write_deck(run, stimulus, range_name, saves=(), input_drop=INPUT_DROP, switch_at=None):
    """Testbench deck around klobiquad. input_drop is the input common mode below VCC in
    volts, or the name of a parameter (starting at INPUT_DROP) that alterparam can move.
    With switch_at in seconds, the range and trim pins move together at that time from rng
    and b0 to b5 to rng_after and b0_after to b5_after, each pin in SWITCH_EDGE."""
    plus, minus = STIMULI[stimulus]
    level = RANGES[range_name][0]
    if switch_at is None:
        switch_parameters = []
    else:
        after_bits = " ".join(f"b{bit}_after=0" for bit in range(6))
        switch_parameters = [f".param tswitch={switch_at:.9g} rng_after={level} {after_bits}"]
    if isinstance(input_drop, str):
        drop_parameter = [f".param {input_drop}={INPUT_DROP}"]
        common_mode = "vcm cm 0 dc {vdd-" + input_drop + "}"
    else:
        drop_parameter = []
        common_mode = "vcm cm 0 dc {vdd-" + f"{input_drop:g}" + "}"
    lines = [
        "* klobiquad filter testbench",
        f".include {run.header}",
        f".include {run.netlist}",
        f".include {run.top}",
        pin_parameters(range_name),
        ".param ain=0 fsig=1meg tdel=1u",
        *switch_parameters,
        *drop_parameter,
        " ".join([".save v(outp) v(outn)", *saves]),
        "",
        *SUPPLY,
        "",
        "* input from the driving stage",
        common_mode,
        *_source_chain("inp", "srcp", "cm", plus, "0.5"),
        *_source_chain("inn", "srcn", "cm", minus, "0.5 180"),
        f"rsrcp srcp inp {SOURCE_OHMS}",
        f"rsrcn srcn inn {SOURCE_OHMS}",
        "",
        *pin_sources(switch_at),
        "",
        "xdut vcc 0 inp inn outp outn range qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5 klobiquad",
        "",
        *LOAD,
        ".end",
    ]
    switched = "" if switch_at is None else "_switched"
    deck = run.folder / f"klobiquad_{range_name}_{stimulus}{switched}.cir"
    deck.write_text("\n".join(lines) + "\n")
    return deck


class Filterbench:
    def __init__(self, session, run, range_name):
        self.session = session
        self.run = run
        self.count = 0
        self.trim_responses = {}
        self.select_range(range_name)

    def select_range(self, range_name):
        self.range_name = range_name
        self.level, self.nominal = RANGES[range_name]

    def data_file(self, kind):
        self.count += 1
        path = self.run.folder / f"{kind}_{self.range_name}_{self.count:03d}.txt"
        if path.exists():
            path.unlink()
        return path

    def solve(self, code, vdd, temp, commands, **parameters):
        """Run the analysis commands at a point. Each analysis solves its own operating point,
        so the fallbacks wrap the analysis itself."""
        if not 0 <= code <= 63:
            raise BenchError(f"trim code {code} outside 0 to 63")
        values = {"vdd": vdd, "rng": self.level, **parameters}
        values.update({f"b{bit}": (code >> bit) & 1 for bit in range(6)})
        # reset restores the deck's own .temp, so the temperature is set after it
        point = [*(f"alterparam {name}={value:.9g}" for name, value in values.items()),
                 "reset", f"option temp={temp:.9g}"]
        first, *others = OPERATING_POINT_LADDER
        where = f"code {code}, {temp:g} C, {vdd:g} V"
        output = self._try(point, first, commands, where)
        if output is None and abs(temp - ANCHOR_TEMP) >= TEMP_STEP and \
                self._start_from_temperature(point, temp, where):
            output = self._try(point, first, commands, where)
        for options in others:
            if output is not None:
                break
            output = self._try(point, options, commands, where)
        if output is None:
            self._start_from_ramp(point)
            output = self.session.run(*point, *first, *commands)
        return output

    def _try(self, point, options, commands, where):
        """The analysis's output with one option set, or None when it finds no operating point."""
        try:
            return self.session.run(*point, *options, *commands)
        except SessionError as error:
            if not OPERATING_POINT_FAILURE.search(str(error)):
                raise
            log(f"no operating point at {where} with {' '.join(options)}")
            return None

    def _start_from_temperature(self, point, temp, where):
        """Nodesets from a DC sweep of temperature from the anchor; False when the sweep fails."""
        count = math.ceil(abs(temp - ANCHOR_TEMP) / TEMP_STEP)
        step = (temp - ANCHOR_TEMP) / count
        end = self.run.folder / "sweep_end.txt"
        if end.exists():
            end.unlink()
        try:
            self._write_every_node(end, *point, *OPERATING_POINT_LADDER[0],
                                   f"dc temp {ANCHOR_TEMP} {temp:.9g} {step:.9g}")
        except SessionError as error:
            if not OPERATING_POINT_FAILURE.search(str(error)):
                raise
            self.session.run(*WRITE_EVERY_NODE_AFTER)
            log(f"the sweep of temperature from {ANCHOR_TEMP} C lost the solution at {where}")
            return False
        self._give_nodesets(end, "sweep", f"a sweep of temperature from {ANCHOR_TEMP} C in {count} steps")
        return True

    def _start_from_ramp(self, point):
        step, stop, start = RAMP_RUN
        end = self.run.folder / "ramp_end.txt"
        if end.exists():
            end.unlink()
        self._write_every_node(end, "alterparam ramp0=0", *point, f"tran {step} {stop} {start} uic")
        self._give_nodesets(end, "ramp", f"a {RAMP} supply ramp")

    def _write_every_node(self, end, *commands):
        """Commands ending in an analysis, whose every node is written to end, then unsaved."""
        self.session.run(*commands[:-1], "save all", "set wr_vecnames", "set wr_singlescale", commands[-1],
                         f"wrdata {end} all", *WRITE_EVERY_NODE_AFTER)

    def _give_nodesets(self, end, kind, what):
        """The last row of a wrdata file, given as nodesets to a fresh load of the deck."""
        rows = [line.split() for line in end.read_text().split("\n") if line.strip()] if end.is_file() else []
        if len(rows) < 2 or len(rows[0]) != len(rows[-1]):
            raise BenchError(f"{end}: {what} wrote no usable end state")
        nodesets = self.run.folder / f"{kind}_nodeset.inc"
        # the scale (time or temperature) comes first and again among the vectors; branch
        # currents and expressions are no nodes
        scale = rows[0][0]
        nodesets.write_text("".join(f".nodeset v({name})={float(value):.9g}\n"
                                    for name, value in zip(rows[0], rows[-1])
                                    if name != scale and "#" not in name and "(" not in name))
        deck = self.session.deck.with_name(f"{self.session.deck.stem}_{kind}.cir")
        text = self.session.deck.read_text()
        if "\n.end\n" not in text:
            raise BenchError(f"{self.session.deck}: no .end line to put the nodesets before")
        deck.write_text(text.replace("\n.end\n", f"\n.include {nodesets}\n.end\n"))
        log(f"operating point taken from the end of {what}, given as nodesets to {deck.name}")
        self.session.run(f"source {deck}")

    def ac(self, code, vdd, temp, **parameters):
        low, high = (factor * self.nominal for factor in SWEEP_SPAN)
        path = self.data_file("ac")
        self.solve(code, vdd, temp, ["destroy all", f"ac dec {SWEEP_POINTS_PER_DECADE} {low:.6g} {high:.6g}",
                                     f"wrdata {path} v(outp)-v(outn)"], **parameters)
        frequency, response = read_ac(path)
        return resonance(frequency, response, EXPECTED_PEAK_PHASE_DEG)

    def noise(self, code, vdd, temp, f0):
        """Output noise density over NOISE_BAND about f0 (onoise_spectrum of noise1) and the
        gain from the input source on the same grid. Run it last, since it leaves save all set."""
        # rounded as the command is written, so the integration band and the sweep agree
        low, high = (float(f"{factor * f0:.6g}") for factor in NOISE_BAND)
        noise_path, gain_path = self.data_file("noise"), self.data_file("gain")
        self.solve(code, vdd, temp,
                   ["destroy all", "save all",
                    f"noise v(outp,outn) vinp0 dec {NOISE_POINTS_PER_DECADE} {low:.6g} {high:.6g}",
                    "setplot noise1", f"wrdata {noise_path} onoise_spectrum"])
        self.solve(code, vdd, temp,
                   ["destroy all", f"ac dec {NOISE_POINTS_PER_DECADE} {low:.6g} {high:.6g}",
                    f"wrdata {gain_path} v(outp)-v(outn)"])
        spectrum = read_wrdata(noise_path, 2)
        frequency, gain = read_ac(gain_path)
        if spectrum.shape[0] != frequency.size or \
                any(abs(a / b - 1) > 1e-9 for a, b in zip(spectrum[:, 0], frequency)):
            raise BenchError(f"{noise_path.name} and {gain_path.name} are not on one frequency grid")
        return Noise(low, high, frequency, spectrum[:, 1], gain)

    def tran(self, code, vdd, temp, stop, start, f_highest, common=False, **parameters):
        """Time and v(OUTP)-v(OUTN), and with common the output common mode after them."""
        step = 1.0 / (TRAN_POINTS_PER_PERIOD * f_highest)
        path = self.data_file("tran")
        vectors = ["v(outp)-v(outn)", *(["(v(outp)+v(outn))/2"] if common else [])]
        self.solve(code, vdd, temp, ["destroy all", f"tran {step:.6g} {stop:.9g} {start:.9g} {step:.6g}",
                                     f"wrdata {path} {' '.join(vectors)}"], **parameters)
        return read_tran_vectors(path, 2) if common else read_tran(path)

    def record(self, code, vdd, temp, stop, max_step, path, columns, **parameters):
        """A transient from zero with its expressions (columns, name to expression) written to
        path under their names, as read_named reads them back."""
        if path.exists():
            path.unlink()
        names = list(columns)
        commands = ["destroy all", f"tran {max_step:.9g} {stop:.9g} 0 {max_step:.9g}",
                    *(f"let {name} = {columns[name]}" for name in names),
                    "set wr_singlescale", "set wr_vecnames", f"wrdata {path} {' '.join(names)}",
                    "unset wr_vecnames", "unset wr_singlescale"]
        self.solve(code, vdd, temp, commands, **parameters)
        return read_named(path, names)

    def trim_and_hold(self, log):
        """The trimmed code, and the small-signal resonance with it held at the run's own point.
        At the trim point that is the search's own response to the code."""
        trim = self.trim(log)
        if (self.run.temp, self.run.vdd) == (TRIM_TEMP, TRIM_VDD):
            held = self.trim_responses[trim.code]
        else:
            held = self.ac(trim.code, self.run.vdd, self.run.temp)
        log(f"held code {trim.code} at {self.run.temp:g} C, {self.run.vdd:g} V: f0 {held.f0 / 1e6:.5g} MHz, "
            f"Q {held.q:.5g}, phase {held.phase_deg:.1f} deg")
        if held.inverted:
            raise BenchError(f"code {trim.code} at {self.run.temp:g} C and {self.run.vdd:g} V: peak inverted, "
                             "the loop gain is above 1 and the filter oscillates")
        return trim, held

    def trim(self, log):
        """The trimmed code. The response at every code that the search ran stays in
        trim_responses until the next trim."""
        self.trim_responses = {}

        def evaluate(code):
            result = self.ac(code, TRIM_VDD, TRIM_TEMP)
            self.trim_responses[code] = result
            log(f"trim {self.range_name} code {code}: f0 {result.f0 / 1e6:.5g} MHz, Q {result.q:.5g}, "
                f"phase {result.phase_deg:.1f} deg{', inverted' if result.inverted else ''}")
            return result.q, result.inverted

        result = search(evaluate)
        if result.inverted:
            raise BenchError(f"range {self.range_name}: every code from {result.code} is inverted "
                             "(loop gain above 1), no trim code exists")
        return result


def settle_time(f0):
    return SETTLE_TAUS * envelope_tau(f0)


def whole_periods(duration, frequency):
    return math.ceil(duration * frequency) / frequency


def log(message):
    print(message, file=sys.stderr, flush=True)


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(body):
    try:
        run = run_from_environment()
        figures = body(run)
        report(figures)
    except (BenchError, MeasureError, SessionError, TrimError) as error:
        log(f"error: {error}")
        sys.exit(1)


def main_for_range(description, measure):
    """Command line of a bench that takes --range, then main."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--range", required=True, choices=sorted(RANGES))
    arguments = parser.parse_args()
    main(lambda run: measure(run, arguments.range))


def open_session(run, deck):
    return Session(deck, run.folder, log=run.folder / f"{deck.stem}.session.log")

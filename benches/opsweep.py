import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import filterbench as fb  # noqa: E402
from measure import startup  # noqa: E402

TEMPS = (-40, 27, 85)
SUPPLIES = (3.0, 3.6)
CODES = (0, 63)
DONE = "kq-op-done"
SENSES = ("sense_q", "sense_f")

# a running core holds nf VT ln 8 across its resistor, a dead one next to nothing
SENSE_BAND = 0.20

# ngspice's own gmin and source stepping inside op are allowed, its transient fallback is not
FAILED = re.compile(r"transient op|timestep too small|iteration limit|no convergence|"
                    r"simulation\(s\) aborted|dc solution failed|\berror\b",
                    re.IGNORECASE)
METHODS = (("source stepping completed", "source stepping"),
           ("true gmin stepping completed", "true gmin stepping"),
           ("dynamic gmin stepping completed", "dynamic gmin stepping"))
VALUE = re.compile(r"^\s*v\(xdut\.xbias\.(sense_[qf])\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class OpSweepError(Exception):
    pass


def points():
    return [(temp, vdd, code, range_name) for temp in TEMPS for vdd in SUPPLIES
            for code in CODES for range_name in sorted(fb.RANGES)]


def point_deck(base, temp, vdd, code, range_name):
    """The testbench deck with a plain op at one point, from zero."""
    text = base.read_text()
    if "\n.end\n" not in text:
        raise OpSweepError(f"{base}: no .end line")
    values = {"vdd": vdd, "rng": fb.RANGES[range_name][0]}
    values.update({f"b{bit}": (code >> bit) & 1 for bit in range(6)})
    control = [".control", "set num_threads=1",
               *(f"alterparam {name}={value:.9g}" for name, value in values.items()),
               "reset", f"option temp={temp:.9g}", "op",
               *(f"print v(xdut.xbias.{name})" for name in SENSES),
               f"echo {DONE}", ".endc"]
    code_text = f"{code:02d}"
    deck = base.with_name(f"op_{temp:+04d}c_{vdd:.1f}v_code{code_text}_{range_name}.cir")
    deck.write_text(text.replace("\n.end\n", "\n" + "\n".join(control) + "\n.end\n"))
    return deck


def parse_log(text, expected):
    """(how op converged, sense voltages) from an ngspice log; OpSweepError when it did not."""
    if not text.strip():
        raise OpSweepError("empty log")
    failed = [line.strip() for line in text.splitlines() if FAILED.search(line)]
    if failed:
        raise OpSweepError(f"no operating point: {' | '.join(failed[:3])}")
    if DONE not in text:
        raise OpSweepError(f"the run ended before {DONE}")
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, number = match.group(1).lower(), match.group(2)
        try:
            value = float(number)
        except ValueError:
            raise OpSweepError(f"{name} is not a number: {number!r}") from None
        if not math.isfinite(value):
            raise OpSweepError(f"{name} is {value}")
        if name in values:
            raise OpSweepError(f"{name} printed twice")
        values[name] = value
    missing = [name for name in SENSES if name not in values]
    if missing:
        raise OpSweepError(f"no value of {', '.join(missing)}")
    for name in SENSES:
        ratio = values[name] / expected
        if not 1 - SENSE_BAND <= ratio <= 1 + SENSE_BAND:
            raise OpSweepError(f"{name} is {values[name] * 1e3:.4g} mV, {ratio:.3f} of nf VT ln 8, "
                               "so that core does not run")
    lowered = text.lower()
    method = next((name for marker, name in METHODS if marker in lowered), "Newton")
    return method, values


def expected_sense(res, temp, vdd):
    """nf VT ln 8 at the point, as the start-up bench's hand values give it."""
    corner = {"temp": float(temp), "vdd": float(vdd), "res": startup.section(res, "res")}
    hand = startup.hand_values(corner)
    r_p, _ = startup.resistances(corner)
    return hand["i_q"] * r_p


def solve(deck):
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True)
    text = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(text)
    if result.returncode != 0:
        raise OpSweepError(f"ngspice exit {result.returncode}")
    return text


def sweep(run, res, corner_name):
    failures = 0
    for range_name in sorted(fb.RANGES):
        base = fb.write_deck(run, "none", range_name, saves=[f"v(xdut.xbias.{name})" for name in SENSES])
        for temp, vdd, code, point_range in points():
            if point_range != range_name:
                continue
            where = f"{corner_name}, {temp:g} C, {vdd:g} V, code {code}, range {range_name}"
            try:
                deck = point_deck(base, temp, vdd, code, range_name)
                method, values = parse_log(solve(deck), expected_sense(res, temp, vdd))
            except (OpSweepError, startup.StartupError) as error:
                failures += 1
                print(f"opsweep: {where}: failed, {error}")
                continue
            print(f"opsweep: {where}: converged by {method}, sense_q {values['sense_q'] * 1e3:.4f} mV, "
                  f"sense_f {values['sense_f'] * 1e3:.4f} mV")
    return failures


def main():
    parser = argparse.ArgumentParser(description="plain op of the whole filter from zero at every point "
                                                 "of temperature, supply, trim code and range")
    parser.parse_args()
    try:
        run = fb.run_from_environment()
        failures = sweep(run, os.environ.get("SIGNOFF_RES"), os.environ.get("SIGNOFF_CORNER", "corner"))
    except (fb.BenchError, OpSweepError, startup.StartupError) as error:
        fb.log(f"error: {error}")
        return 1
    print(f"opsweep: {failures} of {len(points())} points without an operating point")
    print(f"op_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

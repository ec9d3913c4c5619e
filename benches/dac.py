import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import filterbench as fb  # noqa: E402
from measure import dac  # noqa: E402
from measure.session import ERROR_PATTERNS  # noqa: E402

STAIRCASE = fb.ROOT / "benches" / "dac.sp"
TAIL_PLACEHOLDER = ".param tail_v=0\n"
TAIL_CODE = 0
TAIL_RANGE = "20m"
TAIL_PRINT = re.compile(r"^v\(xdut\.itail\)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def tail_voltage(run):
    """The gain stage tail voltage of a whole filter at code 0, from its operating point."""
    deck = fb.write_deck(run, "none", TAIL_RANGE, saves=["v(xdut.itail)"])
    with fb.open_session(run, deck) as session:
        bench = fb.Filterbench(session, run, TAIL_RANGE)
        output = bench.solve(TAIL_CODE, run.vdd, run.temp, ["op", "print v(xdut.itail)"])
    return parse_tail(output, run.vdd)


def parse_tail(output, vdd):
    found = TAIL_PRINT.findall("\n".join(output))
    if len(found) != 1:
        raise fb.BenchError(f"the filter's op printed {len(found)} tail voltages, expected one")
    try:
        volts = float(found[0])
    except ValueError:
        raise fb.BenchError(f"tail voltage {found[0]!r} is no number") from None
    if not 0 < volts < vdd:
        raise fb.BenchError(f"tail voltage {volts:g} V lies outside 0 to VCC")
    return volts


def staircase_deck(run, tail):
    template = STAIRCASE.read_text()
    title, _, body = template.partition("\n")
    if TAIL_PLACEHOLDER not in body:
        raise fb.BenchError(f"{STAIRCASE}: no {TAIL_PLACEHOLDER.strip()!r} line to set")
    body = body.replace(TAIL_PLACEHOLDER, f".param tail_v={tail:.9g}\n")
    deck = run.folder / "dac_staircase.sp"
    deck.write_text("\n".join([title, f".include {run.header}", f".include {run.netlist}", body]))
    return deck


def run_staircase(run, deck):
    log_path = run.folder / "dac_staircase.log"
    codes = run.folder / dac.DATA_NAME
    if codes.exists():
        codes.unlink()
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=run.folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    errors = [line.strip() for line in log_path.read_text().splitlines() if ERROR_PATTERNS.search(line)]
    if status != 0 or errors:
        shown = " | ".join(errors[:5]) or "no error line"
        raise fb.BenchError(f"ngspice on {deck.name} exited with {status}: {shown} (see {log_path})")
    return codes


def measure(run):
    tail = tail_voltage(run)
    fb.log(f"tail held at {tail:.5g} V")
    figures = dac.steps(dac.read_codes(run_staircase(run, staircase_deck(run, tail))))
    fb.log(f"largest step from code {figures['worst_code']}")
    return {"step_pct": figures["step_pct"], "lsb_pct": figures["lsb_pct"],
            "span_pct": figures["span_pct"], "tail_v": tail}


if __name__ == "__main__":
    fb.main(measure)

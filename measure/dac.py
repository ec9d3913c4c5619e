import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.ac import MeasureError

CODES = 64
DATA_NAME = "dac_codes.txt"

# the tail needs some 190 uA, so less than this means a dead reference
MIN_CURRENT = 1e-6


def read_codes(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (the DAC bench wrote no codes)")

    currents = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected code and current")
            try:
                code_value, current = (float(field) for field in fields)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not (math.isfinite(code_value) and math.isfinite(current)):
                raise MeasureError(f"{path}:{number}: non-finite value: {line.strip()!r}")
            code = int(round(code_value))
            if abs(code_value - code) > 1e-6 or not 0 <= code < CODES:
                raise MeasureError(f"{path}:{number}: {code_value!r} is no code from 0 to {CODES - 1}")
            if code in currents:
                raise MeasureError(f"{path}:{number}: code {code} appears twice")
            if current <= 0:
                raise MeasureError(f"{path}:{number}: current {current!r} at code {code} is not positive")
            if current < MIN_CURRENT:
                raise MeasureError(f"{path}:{number}: current {current!r} at code {code} is under "
                                   f"{MIN_CURRENT:g} A, so the DAC carries no current")
            currents[code] = current

    missing = [code for code in range(CODES) if code not in currents]
    if missing:
        shown = ", ".join(str(code) for code in missing[:8])
        more = " ..." if len(missing) > 8 else ""
        raise MeasureError(f"{path}: {len(missing)} codes missing ({shown}{more})")
    return np.array([currents[code] for code in range(CODES)])


def steps(currents):
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise MeasureError(f"{currents.size} currents, expected {CODES}")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MeasureError("currents must be finite and positive")

    relative = np.abs(np.diff(currents)) / currents[:-1] * 100
    worst = int(np.argmax(relative))
    return {
        "step_pct": float(relative[worst]),
        "lsb_pct": float((currents[-1] - currents[0]) / (CODES - 1) / currents[0] * 100),
        "span_pct": float((currents[-1] / currents[0] - 1) * 100),
        "worst_code": worst,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.dac",
        description="largest step of the Q trim DAC between adjacent codes",
    )
    parser.add_argument("data", nargs="?",
                        help=f"code and ITAIL table (default: $SIGNOFF_DIR/{DATA_NAME})")
    arguments = parser.parse_args(argv)

    if arguments.data:
        path = Path(arguments.data)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / DATA_NAME
    else:
        print("measure.dac: no data file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = steps(read_codes(path))
    except MeasureError as error:
        print(f"measure.dac: {error}", file=sys.stderr)
        return 1

    # worst_code is the lower code of the largest step
    print(f"step_pct = {figures['step_pct']:.5f}")
    print(f"lsb_pct = {figures['lsb_pct']:.5f}")
    print(f"span_pct = {figures['span_pct']:.4f}")
    print(f"worst_code = {figures['worst_code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from measure.ac import MeasureError
from measure.ranges import RANGES
from measure.trim import HIGHEST_CODE, LOWEST_CODE, MID_CODE

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "klobiquad.limits.toml"
# per range, the rows of benches/mismatch.toml by the figure that each holds
FIGURES = ("q_mid", "q_trim", "code", "f0")
ROW = re.compile(r"mismatch_(\w+?)_(q_mid|q_trim|code|f0)")
WHERE = re.compile(r"(\w+) sample (\d+)")
EXTRACTED = "* kq_core, extracted by the project"


@dataclass
class Spread:
    mean: float
    rms: float
    least: float
    greatest: float


def spread(values):
    """Mean, rms about the mean and extremes."""
    if not values:
        raise MeasureError("no values")
    mean = math.fsum(values) / len(values)
    rms = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / len(values))
    return Spread(mean, rms, min(values), max(values))


def read_values(path, ranges, corners, samples):
    """{(range, corner, figure): [value of sample 1, ..., sample N]} from a run's values.csv,
    every range, corner, figure and sample present exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the run finish?)")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise MeasureError(f"{path}: not the columns row, where, value")
        for number, line in enumerate(reader, 2):
            row, where = ROW.fullmatch(line["row"] or ""), WHERE.fullmatch(line["where"] or "")
            if not row or row[1] not in RANGES:
                raise MeasureError(f"{path}:{number}: row {line['row']!r} is none of benches/mismatch.toml")
            if row[1] not in ranges:
                raise MeasureError(f"{path}:{number}: range {row[1]} was not asked for")
            if not where:
                raise MeasureError(f"{path}:{number}: {line['where']!r} is no corner and sample")
            if where[1] not in corners:
                raise MeasureError(f"{path}:{number}: corner {where[1]} was not asked for")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: not a number: {line['value']!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {value} is not finite")
            key, sample = (row[1], where[1], row[2]), int(where[2])
            if not 1 <= sample <= samples:
                raise MeasureError(f"{path}:{number}: sample {sample} is outside 1 to {samples}")
            if sample in found.setdefault(key, {}):
                raise MeasureError(f"{path}:{number}: {line['row']} at {line['where']} appears twice")
            found[key][sample] = value

    table = {}
    for range_name in ranges:
        for corner in corners:
            for figure in FIGURES:
                values = found.get((range_name, corner, figure), {})
                missing = [str(sample) for sample in range(1, samples + 1) if sample not in values]
                if missing:
                    raise MeasureError(f"{path}: mismatch_{range_name}_{figure} at {corner} lacks "
                                       f"sample {', '.join(missing)}")
                table[range_name, corner, figure] = [values[sample] for sample in range(1, samples + 1)]
    return table


def trim_window(range_name, path=LIMITS):
    """min and max of the row of Q at the trim point under mismatch."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("name") == f"q_trim_{range_name}_mc":
            return row["min"], row["max"]
    raise MeasureError(f"{path}: no row q_trim_{range_name}_mc")


def misses(q_trim, codes, window):
    """Sample numbers whose trimmed Q lies outside the window, and those whose code is an end code."""
    low, high = window
    outside = [index + 1 for index, q in enumerate(q_trim) if not low <= q <= high]
    ends = [index + 1 for index, code in enumerate(codes) if round(code) in (LOWEST_CODE, HIGHEST_CODE)]
    return outside, ends


def source(run):
    """What the run simulated for the core, read from the cells that signoff gave each bench."""
    cells = sorted(Path(run, "spec").glob("mismatch_*/*/cells.spice"))
    if not cells:
        raise MeasureError(f"{run}/spec: no cells.spice of a mismatch bench")
    extracted = [EXTRACTED in path.read_text().split("\n") for path in cells]
    if all(extracted):
        return "extracted kq_core, schematic kq_bias and kq_dac"
    if not any(extracted):
        return "schematic cells"
    raise MeasureError(f"{run}/spec: some runs had the extracted core and some the schematic")


def signed(percent):
    # rounded first, so that a share of -1e-14 % prints as +0.00
    return f"{round(percent, 2) + 0.0:+.2f}"


def listed(samples):
    return ", ".join(map(str, samples)) or "none"


def summary(table, ranges, corners, samples, windows, command, cells):
    lines = ["# Mismatch at a held code and after trim", "",
             f"`{command}`, {samples} samples (seeds 1 to {samples}) at each corner, {cells}. "
             "rms is taken about the mean of the samples.", ""]

    lines += [f"## 1/Q at code {MID_CODE}, trim point", "",
              "| Range | Corner | Mean | rms | Least | Greatest |", "|---|---|---|---|---|---|"]
    for range_name in ranges:
        for corner in corners:
            inverse = spread([1 / q for q in table[range_name, corner, "q_mid"]])
            lines.append(f"| {range_name} | {corner} | {inverse.mean:.4f} | {inverse.rms:.4f} | "
                         f"{inverse.least:.4f} | {inverse.greatest:.4f} |")

    lines += ["", "## Centre frequency, trimmed code held at the corner's temperature and supply", "",
              "| Range | Corner | Mean (MHz) | rms (%) | Least (%) | Greatest (%) |", "|---|---|---|---|---|---|"]
    for range_name in ranges:
        for corner in corners:
            f0 = table[range_name, corner, "f0"]
            mean = spread(f0).mean
            share = spread([100 * (value / mean - 1) for value in f0])
            lines.append(f"| {range_name} | {corner} | {mean:.4f} | {share.rms:.2f} | "
                         f"{signed(share.least)} | {signed(share.greatest)} |")

    lines += ["", "## Trimmed code", "",
              "| Range | Corner | Mean | rms | Least | Greatest | Trimmed Q outside | Code at "
              f"{LOWEST_CODE} or {HIGHEST_CODE} | Samples missed |",
              "|---|---|---|---|---|---|---|---|---|"]
    for range_name in ranges:
        low, high = windows[range_name]
        for corner in corners:
            codes = table[range_name, corner, "code"]
            code = spread(codes)
            outside, ends = misses(table[range_name, corner, "q_trim"], codes, windows[range_name])
            lines.append(f"| {range_name} | {corner} | {code.mean:.1f} | {code.rms:.1f} | {code.least:.0f} | "
                         f"{code.greatest:.0f} | {low:g} to {high:g}: {listed(outside)} | {listed(ends)} | "
                         f"{len(set(outside) | set(ends))} of {samples} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="spread of Q at a held code, f0 and the trimmed code "
                                     "from the run folder of a signoff sim of benches/mismatch.toml")
    parser.add_argument("run", type=Path, help="the run's --out folder")
    parser.add_argument("--ranges", default=",".join(RANGES), help="the ranges of the run, with commas between them")
    parser.add_argument("--corners", required=True, help="the corners of the run, with commas between them")
    parser.add_argument("--samples", required=True, type=int, help="the samples of each corner")
    parser.add_argument("--command", required=True, help="the command that made the run, for the summary")
    parser.add_argument("--out", required=True, type=Path)
    arguments = parser.parse_args(argv)
    ranges = [name for name in arguments.ranges.split(",") if name]
    corners = [corner for corner in arguments.corners.split(",") if corner]
    try:
        if arguments.samples < 2 or not corners or not ranges or not set(ranges) <= set(RANGES):
            raise MeasureError(f"--samples must be 2 or more, --corners must name a corner and --ranges "
                               f"must name ranges of {', '.join(RANGES)}")
        table = read_values(arguments.run / "spec" / "values.csv", ranges, corners, arguments.samples)
        windows = {range_name: trim_window(range_name) for range_name in ranges}
        text = summary(table, ranges, corners, arguments.samples, windows, arguments.command,
                       source(arguments.run))
    except (MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"measure.mismatch: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

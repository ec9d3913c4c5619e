import math
from pathlib import Path

import numpy as np

from measure.ac import MeasureError, read_wrdata


def read_named(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.
    The header must hold exactly time and then the given names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (the deck wrote no data)")
    expected = ["time", *names]
    with open(path) as handle:
        header = handle.readline().split()
    if header != expected:
        raise MeasureError(f"{path.name}: columns {' '.join(header) or 'none'}, "
                           f"expected {' '.join(expected)}")
    data = read_wrdata(path, len(expected), header_lines=1)
    if len(data) < 10:
        raise MeasureError(f"{path.name}: {len(data)} data rows, at least 10 needed")
    return {name: data[:, index] for index, name in enumerate(expected)}


def read_info(path, keys):
    """Numbers that a deck echoed as 'key value' lines. Every key must be there, once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (the deck wrote no run information)")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path.name}:{number}: expected a key and a number: {line.strip()!r}")
            key, text = fields
            if key in values:
                raise MeasureError(f"{path.name}:{number}: {key} given twice")
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path.name}:{number}: not a number: {text!r}") from None
            if not np.isfinite(value):
                raise MeasureError(f"{path.name}:{number}: {key} is {text}")
            values[key] = value
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasureError(f"{path.name}: missing {', '.join(missing)}")
    return values


def write_info(path, values):
    """Numbers as 'key value' lines, as read_info reads them back."""
    lines = []
    for key, value in values.items():
        if key.split() != [key]:
            raise MeasureError(f"{path}: key {key!r} must be one word")
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {key} is {value}")
        lines.append(f"{key} {value:.12g}\n")
    Path(path).write_text("".join(lines))


def read_run(folder, stem, keys, columns, suffixes=("",)):
    """The numbers of STEM.info, and the columns of STEM + suffix + .dat for each suffix."""
    folder = Path(folder)
    info = read_info(folder / f"{stem}.info", keys)
    return info, [read_named(folder / f"{stem}{suffix}.dat", columns) for suffix in suffixes]


def last_exit(time, deviation, band, start):
    """Time after start at which |deviation| comes back within band for good, by linear
    interpolation between samples; 0 if it stays within band from start on."""
    time = np.asarray(time, dtype=float)
    deviation = np.abs(np.asarray(deviation, dtype=float))
    if not band > 0:
        raise MeasureError(f"band {band} is not positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:.4g} s lies outside the record, {time[0]:.4g} to {time[-1]:.4g} s")
    outside = np.nonzero((time >= start) & (deviation > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise MeasureError(f"still outside the {band:g} band at the end of the record, {time[-1]:.4g} s")
    over, under = deviation[last] - band, deviation[last + 1] - band
    share = over / (over - under)
    return max(time[last] + share * (time[last + 1] - time[last]) - start, 0.0)

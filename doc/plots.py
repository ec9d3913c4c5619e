"""Writes the datasheet's figures from the run folder of a signoff run or sim."""
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.ac import MeasureError, read_ac  # noqa: E402
from measure.noise import BOLTZMANN  # noqa: E402
from measure.ranges import NOMINAL_HZ, TRIM_TEMP, TRIM_VDD  # noqa: E402
from measure.trim import TARGET_Q  # noqa: E402
from model.blocks import RANGES, ModelError, load  # noqa: E402
from model.figures import BAND, THD_TARGET, noise  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "C0", "slow_cold": "C1", "fast_hot": "C3"}
RANGE_STYLES = {"2m": "-", "20m": "--"}
SUPPLY_STYLES = {3.0: "-", 3.6: ":"}
RANGE_MARKERS = {"2m": "o", "20m": "s"}
SOURCES = ("extracted core", "schematic")
# signoff marks each extracted cell so in the cells it gives a bench
EXTRACTED = "* kq_core, extracted by the project"
SPEC_FILES = ("signoff/klobiquad.limits.toml", "signoff/klobiquad.toml")
SIZE = (6, 3.4)


def label(range_name):
    return f"{NOMINAL_HZ[range_name] / 1e6:g} MHz"


def need(path):
    if not path.exists():
        raise SystemExit(f"{path}: missing")
    return path


def read_json(path):
    try:
        data = json.loads(need(path).read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SystemExit(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise SystemExit(f"{path}: not a JSON table")
    return data


def pairs(data, key, path):
    """[[x, y], ...] from a JSON table as an array in rising x, x not negative and y positive."""
    if key not in data:
        raise SystemExit(f"{path}: no {key}")
    try:
        array = np.array(data[key], dtype=float)
    except (TypeError, ValueError):
        array = np.empty(0)
    if array.ndim != 2 or array.shape[1:] != (2,) or len(array) < 2 or not np.all(np.isfinite(array)) \
            or np.any(array[:, 0] < 0) or np.any(array[:, 1] <= 0):
        raise SystemExit(f"{path}: {key} is not a list of two or more [x, y] pairs, x >= 0 and y > 0")
    return array[np.argsort(array[:, 0])]


def spec_row(name):
    for spec_file in SPEC_FILES:
        with open(ROOT / spec_file, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if row.get("name") == name:
                    return row
    raise SystemExit(f"no row {name} in {' or '.join(SPEC_FILES)}")


def log_ratio_axis(axes, ticks):
    # plain ticks, since the log axis' own minor labels collide
    axes.set_xscale("log")
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlim(ticks[0], ticks[-1])


def plain_log(axes, *names):
    for name in names:
        axes.set(**{f"{name}scale": "log"})
        axis = getattr(axes, f"{name}axis")
        axis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
        axis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
        axis.set_minor_formatter(matplotlib.ticker.NullFormatter())


def finish(axes, x_label, y_label, **legend):
    axes.set_xlabel(x_label)
    axes.set_ylabel(y_label)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, **legend)


def model_file(spec, range_name):
    path = spec / "model" / "tt" / f"model_{range_name}.json"
    return path, read_json(path)


# figures

def last_ac(spec, range_name, corner):
    folder = need(spec / f"ac_{range_name}" / corner)
    numbered = {int(match[1]): path for path in folder.iterdir()
                if (match := re.fullmatch(rf"ac_{range_name}_(\d+)\.txt", path.name))}
    if not numbered:
        raise SystemExit(f"{folder}: no ac_{range_name}_NNN.txt")
    # the bench's last sweep is the one with the trimmed code held
    return read_ac(numbered[max(numbered)])


def response(arguments):
    curves = {(range_name, corner): last_ac(arguments.spec, range_name, corner)
              for range_name in RANGES for corner in CORNERS}

    figure, axes = plt.subplots(figsize=SIZE)
    for (range_name, corner), (frequency, gain) in curves.items():
        axes.plot(frequency / NOMINAL_HZ[range_name], 20 * np.log10(np.abs(gain)), RANGE_STYLES[range_name],
                  color=COLOURS[corner], label=f"{label(range_name)} {corner}")
    log_ratio_axis(axes, [0.2, 0.5, 1, 2, 5])
    finish(axes, "frequency / nominal centre frequency", "gain (dB)", ncol=2)
    return figure, axes, f"response, trim code held, at each corner's temperature and supply, {arguments.source}"


def run_source(spec):
    """What the run simulated for the core, read from the cells of one of its benches."""
    lines = need(spec / "ac_2m" / "tt" / "cells.spice").read_text().split("\n")
    return "extracted core" if EXTRACTED in lines else "schematic"


def held_values(spec):
    """{(row, corner, temp, vdd): value} of the held rows, every corner and point present."""
    path = need(spec / "values.csv")
    names = {"q_held_2m": "", "q_held_20m": "", "f0_2m_held": "MHz", "f0_20m_held": "MHz"}
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value", "unit"} <= set(reader.fieldnames or ()):
            raise SystemExit(f"{path}: not the columns row, where, value, unit")
        for number, row in enumerate(reader, 2):
            match = re.fullmatch(r"(\w+) temp=(\S+) vdd=(\S+)", row["where"] or "")
            if row["row"] not in names or not match:
                continue
            if row["unit"] != names[row["row"]]:
                raise SystemExit(f"{path}:{number}: {row['row']} is in '{row['unit']}'")
            try:
                values[row["row"], match[1], float(match[2]), float(match[3])] = float(row["value"])
            except ValueError:
                raise SystemExit(f"{path}:{number}: not a number: {row['value']!r}") from None

    for name in names:
        at = spec_row(name)["at"]
        for corner in CORNERS:
            for temp in at["temp"]:
                for vdd in at["vdd"]:
                    if (name, corner, float(temp), float(vdd)) not in values:
                        raise SystemExit(f"{path}: no row {name} at {corner} temp={temp} vdd={vdd}")
    return values


def held_q_f0(arguments):
    values = held_values(arguments.spec)

    figure, (q_axes, f0_axes) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.6))
    panels = ((q_axes, "q_held_{}", {range_name: 1.0 for range_name in RANGES}),
              (f0_axes, "f0_{}_held", {range_name: NOMINAL_HZ[range_name] / 1e6 for range_name in RANGES}))
    for axes, pattern, scales in panels:
        for range_name, scale in scales.items():
            name = pattern.format(range_name)
            limits = spec_row(name)
            axes.axhspan(limits["min"] / scale, limits["max"] / scale, color="0.9", zorder=0)
            for corner in CORNERS:
                for vdd, style in SUPPLY_STYLES.items():
                    line = sorted((temp, value / scale) for (found, place, temp, supply), value
                                  in values.items() if (found, place, supply) == (name, corner, vdd))
                    axes.plot(*zip(*line), style, marker=RANGE_MARKERS[range_name], markersize=4,
                              color=COLOURS[corner])
        axes.grid(True, alpha=0.3)
        axes.margins(y=0.12)
    q_axes.set_ylabel(f"Q, code held\nfrom {TRIM_TEMP} C, {TRIM_VDD} V", fontsize=8)
    f0_axes.set_ylabel("f0 / nominal, untrimmed", fontsize=8)
    f0_axes.set_xlabel("temperature (C)")

    legend = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS] + \
        [Line2D([], [], color="0.3", linestyle=style, label=f"{vdd:.1f} V") for vdd, style in SUPPLY_STYLES.items()] + \
        [Line2D([], [], color="0.3", marker=RANGE_MARKERS[range_name], linestyle="none", label=label(range_name))
         for range_name in RANGES]
    q_axes.legend(handles=legend, fontsize=7, ncol=2)
    return figure, q_axes, f"held Q and f0, {arguments.source} (grey: the rows' limits)"


def q_code(arguments):
    curves = {}
    for range_name in RANGES:
        path, data = model_file(arguments.spec, range_name)
        curves[range_name] = pairs(data, "q_against_code", path), pairs(data, "trim_evaluations", path)

    figure, axes = plt.subplots(figsize=SIZE)
    for colour, (range_name, (model, search)) in zip(("C0", "C3"), curves.items()):
        axes.plot(*model.T, color=colour, label=f"{label(range_name)} model")
        axes.plot(*search.T, "o", color=colour, markerfacecolor="none", label=f"{label(range_name)} trim search")
    axes.axhline(TARGET_Q, color="0.5", linestyle=":", label=f"target Q {TARGET_Q:g}")
    plain_log(axes, "y")
    finish(axes, "trim code", "Q")
    return figure, axes, f"Q against trim code at tt, model (lines), {arguments.source} trim search (markers)"


def own_density(blocks):
    """Output noise density of the IP alone: the total less the source resistors' thermal noise."""
    kelvin = blocks.temp_c + 273.15
    square = blocks.noise_density ** 2 - 4 * BOLTZMANN * kelvin * blocks.source_ohms * np.abs(blocks.response) ** 2
    if np.any(square < 0):
        frequency = blocks.frequency[np.argmax(square < 0)]
        raise SystemExit(f"{blocks.path}: the source resistors' noise exceeds the total at {frequency:.6g} Hz")
    return np.sqrt(square)


def noise_density(arguments):
    curves = {}
    for range_name in RANGES:
        blocks = load(arguments.spec / "model" / "tt" / f"blocks_{range_name}.json")
        f0 = blocks.transistor_f0_hz
        curves[range_name] = blocks.frequency / f0, own_density(blocks), noise(blocks, f0)[0]

    figure, axes = plt.subplots(figsize=SIZE)
    for colour, (range_name, (ratio, density, rms)) in zip(("C0", "C3"), curves.items()):
        axes.plot(ratio, density * 1e9, color=colour,
                  label=f"{label(range_name)}: {rms * 1e6:.1f} uV rms over {BAND[0]:g} to {BAND[1]:g} f0")
    log_ratio_axis(axes, [0.1, 0.2, 0.5, 1, 2, 5, 10])
    plain_log(axes, "y")
    finish(axes, "frequency / f0", "output noise (nV/sqrt(Hz))")
    return figure, axes, (f"own output noise at tt, source resistors' share taken out, "
                          f"{arguments.source} run of the model bench")


def thd(arguments):
    curves = {}
    for range_name in RANGES:
        path, data = model_file(arguments.spec, range_name)
        check = arguments.spec / f"model_check_{range_name}" / "tt" / f"thd_sweep_{range_name}.json"
        if check.exists():
            transistors = pairs(read_json(check), "points", check)
        elif arguments.allow_missing_transistor_thd:
            transistors = None
        else:
            raise SystemExit(f"{check}: missing (--allow-missing-transistor-thd draws the model alone)")
        curves[range_name] = pairs(data, "thd_points", path), transistors

    figure, axes = plt.subplots(figsize=SIZE)
    for colour, (range_name, (model, transistors)) in zip(("C0", "C3"), curves.items()):
        axes.plot(model[:, 0] * 1e3, model[:, 1] * 100, color=colour, label=f"{label(range_name)} model")
        if transistors is None:
            transistors, name = np.empty((0, 2)), "transistors: no data"
        else:
            name = arguments.source
        axes.plot(transistors[:, 0] * 1e3, transistors[:, 1] * 100, "o", color=colour, markerfacecolor="none",
                  label=f"{label(range_name)} {name}")
    axes.axhline(THD_TARGET * 100, color="0.5", linestyle=":", label=f"THD {THD_TARGET * 100:g} %")
    plain_log(axes, "x", "y")
    finish(axes, "output level at f0 (mV peak, differential)", "THD (%)")
    return figure, axes, f"THD at f0 and tt, model (lines), {arguments.source} (markers)"


FIGURES = {"held_q_f0.png": held_q_f0, "response.png": response, "q_code.png": q_code,
           "noise.png": noise_density, "thd.png": thd}


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default=ROOT / "build" / "signoff" / "klobiquad" / "spec", type=Path)
    parser.add_argument("--out", default=ROOT / "doc" / "figures", type=Path)
    parser.add_argument("--run", default="signoff run signoff/klobiquad.toml",
                        help="the run that made the data, printed on each figure")
    parser.add_argument("--source", default="extracted core", choices=SOURCES,
                        help="what the run simulated, printed on each figure")
    parser.add_argument("--allow-missing-transistor-thd", action="store_true",
                        help="draw thd.png from the model alone when the agreement bench's sweep is missing")
    arguments = parser.parse_args()
    if not arguments.spec.is_dir():
        raise SystemExit(f"{arguments.spec}: no such folder")
    found = run_source(arguments.spec)
    if found != arguments.source:
        raise SystemExit(f"{arguments.spec}: the run simulated the {found}, not the {arguments.source}")
    arguments.out.mkdir(parents=True, exist_ok=True)

    # each figure is drawn only once all its data has been read
    for name, draw in FIGURES.items():
        try:
            figure, axes, title = draw(arguments)
        except (MeasureError, ModelError) as error:
            raise SystemExit(f"{name}: {error}") from None
        axes.set_title(f"{title}\n{arguments.run}", fontsize=8)
        figure.tight_layout()
        figure.savefig(arguments.out / name, dpi=110)
        plt.close(figure)

"""Writes the datasheet's figures from the run folder of a signoff run or sim."""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.ac import read_ac  # noqa: E402


def last_ac(folder):
    files = sorted(folder.glob("ac_*.txt"))
    if not files:
        raise SystemExit(f"{folder}: no AC data; run the ac benches first")
    return read_ac(files[-1])


def response(spec, out, run_name, source):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for range_name, nominal in (("2m", 2e6), ("20m", 20e6)):
        frequency, gain = last_ac(spec / f"ac_{range_name}" / "tt")
        axes.semilogx(frequency / nominal, 20 * np.log10(np.abs(gain)), label=f"{range_name.upper()}Hz range")
    # plain ticks, since the log axis' own minor labels collide
    axes.set_xticks([0.2, 0.5, 1, 2, 5], ["0.2", "0.5", "1", "2", "5"])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("frequency / nominal centre frequency")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"trimmed response at tt, {source}\n{run_name}", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "response_tt.png", dpi=110)


def held_q(spec, out, run_name, source):
    values = spec / "values.csv"
    if not values.is_file():
        raise SystemExit(f"{values}: missing")
    rows = list(csv.DictReader(open(values)))
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for row_name, marker in (("q_held_2m", "o"), ("q_held_20m", "s")):
        points = [(row["where"], float(row["value"])) for row in rows if row["row"] == row_name]
        for corner in ("tt", "slow_cold", "fast_hot"):
            for vdd in ("3.0", "3.6"):
                line = sorted((float(where.split("temp=")[1].split()[0]), value) for where, value in points
                              if where.startswith(corner + " ") and where.endswith(f"vdd={vdd}"))
                if line:
                    axes.plot(*zip(*line), marker=marker, label=f"{row_name[7:]} {corner} {vdd} V")
    axes.axhspan(7, 13, color="0.9", zorder=0)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("Q, code held from 27 C, 3.3 V")
    axes.set_title(f"held Q, {source}\n{run_name}", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "held_q.png", dpi=110)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/klobiquad/spec", type=Path)
    parser.add_argument("--out", default="doc/figures", type=Path)
    parser.add_argument("--run", default="signoff run signoff/klobiquad.toml",
                        help="the run that made the data, printed on each figure")
    parser.add_argument("--source", default="extracted core", choices=("schematic", "extracted core"),
                        help="what the run simulated, printed on each figure")
    arguments = parser.parse_args()
    if not arguments.spec.is_dir():
        raise SystemExit(f"{arguments.spec}: no such folder")
    arguments.out.mkdir(parents=True, exist_ok=True)
    response(arguments.spec, arguments.out, arguments.run, arguments.source)
    held_q(arguments.spec, arguments.out, arguments.run, arguments.source)

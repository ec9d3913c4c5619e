import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import filterbench as fb  # noqa: E402
from measure.ac import read_wrdata  # noqa: E402
from measure.netlist import NetlistError, locate, read_lines, subcircuits  # noqa: E402
from model.blocks import ModelError, load  # noqa: E402
from model.figures import evaluate, worse  # noqa: E402

INNER_NETS = ("n1p", "n1n", "n2p", "n2n", "e", "f", "c", "d")
PINS = ("inp", "inn", "outp", "outn")
BIAS_NETS = ("ib1", "ib2", "ib3")
# nets of the open core testbench that start from the whole filter's own voltage
START_NETS = ("itail",)
OPEN_CELL = "kq_core_open"
# the biquad's inputs move from the adder's outputs to held nets
HELD_INPUTS = ("EH", "FH")
OPEN_PORTS = ("EH", "FH", "N1P", "N1N", "N2P", "N2N", "E", "F", "C", "D")

# held pairs: the nets each drives and the operating-point nets it starts from; node 1 and
# node 2 are fed through 0 V meters, and the stages' current into P is minus the meter's
PAIRS = {"e": ("eh", "fh", "e", "f"), "n1": ("n1p", "n1n", "n1p", "n1n"),
         "n2": ("n2p", "n2n", "n2p", "n2n"), "in": ("inp", "inn", "inp", "inn")}
METERED = ("n1", "n2")
# stage currents into each node, and the voltages taken about the operating point
QUANTITIES = {"i1": "-i(vmn1)", "i2": "-i(vmn2)",
              "vc": "v(c)-v(d)", "ve": "v(e)-v(f)", "vout": "v(outp)-v(outn)"}

STEP = 1e-3
SPANS = {"e": 0.3, "n1": 0.15, "n2": 0.3, "in": 0.02}
DC_READS = {"e": ("i1",), "n1": ("i1", "i2", "vc", "ve", "vout"), "n2": ("i1", "i2"), "in": ("ve",)}
# curve: drive, abscissa (the drive itself when None), ordinate
CURVES = {"g1": ("e", None, "i1"), "g3": ("n2", None, "i1"), "load1": ("n1", None, "i1"),
          "g2": ("n1", None, "i2"), "load2": ("n2", None, "i2"), "gain": ("n1", None, "vc"),
          "adder": ("n1", "vc", "ve")}
GAIN_SPAN = 0.01
EDGE_CODES = (0, 63)
SLOPE_POINTS = 7
LEAST_POINTS = 9
# lag and capacitance: each drive, with what it is read on
AC_READS = {"e": ("i1",), "n1": ("i1", "i2", "vc"), "n2": ("i1", "i2")}
LAGS = {"g1": ("e", "i1"), "g3": ("n2", "i1"), "g2": ("n1", "i2"), "gain": ("n1", "vc")}
REFERENCE_DIVISOR = 20
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise fb.BenchError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def wire_capacitance(lines, plus, minus):
    """Differential capacitance of a net pair from C lines: the floating part plus a quarter
    of every capacitance from either net to any other."""
    floating = to_others = 0.0
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise fb.BenchError(f"'{line}': a capacitor needs two nets and a value")
        ends, value = {words[1].lower(), words[2].lower()}, spice_number(words[3])
        if ends == {plus, minus}:
            floating += value
        elif len(ends) == 2 and ends & {plus, minus}:
            to_others += value
    return floating + to_others / 4


def netlist_wire_capacitance(netlist):
    try:
        core = subcircuits(read_lines(netlist)).get("kq_core")
    except NetlistError as error:
        raise fb.BenchError(str(error)) from None
    if core is None:
        raise fb.BenchError(f"{netlist}: no .subckt kq_core")
    return {node: wire_capacitance(core[1], f"{node}p", f"{node}n") for node in ("n1", "n2")}


def open_core(text):
    """kq_core's subcircuit, body copied line for line, with the biquad's inputs on held nets
    and nodes 1 and 2, the adder's outputs and the gain stage's outputs as ports."""
    try:
        header, first, last = locate(text, "kq_core", "kq_core")
    except NetlistError as error:
        raise fb.BenchError(str(error)) from None
    body = text.split("\n")[first:last]
    ports = header.split()[2:]

    words = [re.sub(r"\s[;$].*", "", line).split() for line in body]
    biquads = [index for index, line in enumerate(words) if line[-1:] and line[-1].lower() == "kq_biquad"]
    if len(biquads) != 1:
        raise fb.BenchError(f"{len(biquads)} kq_biquad instances in kq_core, one expected")
    biquad = words[biquads[0]]
    if [word.upper() for word in biquad[3:5]] != ["E", "F"]:
        raise fb.BenchError(f"'{body[biquads[0]]}': the biquad's inputs are not on E and F")
    biquad[3:5] = HELD_INPUTS
    body[biquads[0]] = " ".join(biquad)

    nets = [{word.upper() for word in line[1:] if "=" not in word} for line in words
            if line and line[0][:1].lower() == "x"]
    for net in OPEN_PORTS[2:]:
        if not any(net in found for found in nets):
            raise fb.BenchError(f"kq_core has no net {net}")
    for net in ("E", "F"):
        if sum(net in found for found in nets) != 1:
            raise fb.BenchError(f"net {net} is on more than the adder once the biquad is moved off it")
    header = " ".join([".subckt", OPEN_CELL, *ports, *OPEN_PORTS])
    return "\n".join([header, *body, f".ends {OPEN_CELL}", ""])


def curve(drive, x, y):
    """x and y about the operating point (drive 0), cut to the run of points around it along
    which x rises strictly."""
    drive, x, y = (np.asarray(values, dtype=float) for values in (drive, x, y))
    if not drive.shape == x.shape == y.shape or drive.ndim != 1:
        raise fb.BenchError("a curve needs drive, x and y of one length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise fb.BenchError("a curve holds non-finite values")
    if not (np.all(np.diff(drive) > 0) and drive[0] < 0 < drive[-1]):
        raise fb.BenchError("the drive must rise strictly through 0")
    x = x - np.interp(0.0, drive, x)
    first = last = int(np.argmin(np.abs(drive)))
    while first > 0 and x[first - 1] < x[first]:
        first -= 1
    while last < x.size - 1 and x[last + 1] > x[last]:
        last += 1
    if last - first + 1 < LEAST_POINTS or not x[first] < 0 < x[last]:
        raise fb.BenchError(f"x rises through 0 over {last - first + 1} points only")
    return {"x": x[first:last + 1].tolist(), "y": y[first:last + 1].tolist()}


def slope(x, y):
    """Slope at 0 of a cubic through the points nearest it."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < SLOPE_POINTS:
        raise fb.BenchError(f"a slope needs {SLOPE_POINTS} points or more")
    nearest = np.sort(np.argsort(np.abs(x))[:SLOPE_POINTS])
    return float(np.polyfit(x[nearest], y[nearest], 3)[-2])


def lag(reference, at_f0, omega0):
    """Excess phase at omega0 against the reference, as a first-order lag; none when it leads."""
    return max(0.0, -math.tan(np.angle(at_f0 / reference)) / omega0)


def read_nodes(path):
    """{node: voltage} of an op written by wrdata with wr_vecnames, branch currents and device
    internals left out."""
    path = Path(path)
    if not path.is_file():
        raise fb.BenchError(f"{path}: no such file (the op wrote no data)")
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise fb.BenchError(f"{path}: not a row of names and a row of values of one length")
    nodes = {}
    for name, text in zip(*rows):
        if "#" in name or "(" in name:
            continue
        try:
            nodes[name.lower()] = float(text)
        except ValueError:
            raise fb.BenchError(f"{path}: {name} reads '{text}', not a number") from None
        if not math.isfinite(nodes[name.lower()]):
            raise fb.BenchError(f"{path}: {name} is {text}")
    return nodes


# open core testbench

def held_pair(pair, held):
    """Sources holding a pair at its operating point (held, by net) and moving it by x.

    Node 1 and node 2 are driven by one floating source from N to P, through a 0 V meter, so
    that their common mode is left to the circuit as in the filter: a node held to ground on
    each side would fix it, and the diode loads would then expand where in the filter they
    compress. The other pairs are inputs and are held on each side at +-x/2."""
    plus, minus, rest_plus, rest_minus = PAIRS[pair]
    lines = [f"vx{pair} x{pair} 0 dc 0 ac {{ac_{pair}}}"]
    if pair in METERED:
        return [f"* {plus} - {minus} held at the operating point's difference plus x{pair}, "
                "common mode free", *lines,
                f"vr{pair} r{pair} {minus} dc {held[rest_plus] - held[rest_minus]:.9g}",
                f"e{pair} h{pair} r{pair} x{pair} 0 1",
                f"vm{pair} h{pair} {plus} dc 0"]
    lines.insert(0, f"* {plus} and {minus} held, moved by +-x{pair}/2 about the operating point")
    for side, net, rest, gain in (("p", plus, rest_plus, 0.5), ("n", minus, rest_minus, -0.5)):
        lines += [f"vr{pair}{side} r{pair}{side} 0 dc {held[rest]:.9g}",
                  f"e{pair}{side} {net} r{pair}{side} x{pair} 0 {gain:g}"]
    return lines


def write_block_deck(run, range_name, held):
    core = run.folder / f"{OPEN_CELL}.spice"
    core.write_text(open_core((fb.ROOT / "cells" / "kq_core.spice").read_text()))
    lines = [
        "* klobiquad open core testbench",
        f".include {run.header}",
        f".include {run.netlist}",
        # the stages' subcircuits; the top file's copies of the netlist's cells are dropped
        f".include {run.top}",
        f".include {core}",
        fb.pin_parameters(range_name),
        ".param " + " ".join(f"ac_{pair}=0" for pair in PAIRS),
        ".save " + " ".join(f"v({net})" for net in ("c", "d", "e", "f", "outp", "outn")),
        ".save " + " ".join(f"i(vm{pair})" for pair in METERED),
        "",
        *fb.SUPPLY,
        "",
        *fb.pin_sources(),
        "",
        # bias outputs held at the whole filter's own voltages, which give every mirror its
        # current there without kq_bias in the deck
        *(f"vh{net} {net} 0 dc {held[net]:.9g}" for net in BIAS_NETS),
        # From zero, gmin stepping can lose the gain stage's tail and with it the open core's
        # operating point (fast_hot), so that node starts where the filter has it.
        *(f".nodeset v({net})={held[net]:.9g}" for net in START_NETS),
        "xdac vcc 0 ib3 itail qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5 kq_dac",
        f"xopen vcc 0 inp inn outp outn ib1 ib2 itail {' '.join(OPEN_PORTS).lower()} {OPEN_CELL}",
    ]
    for pair in PAIRS:
        lines += ["", *held_pair(pair, held)]
    lines += ["", *fb.LOAD, ".end"]
    deck = run.folder / f"blocks_{range_name}.cir"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_half(path, columns, sign):
    """Rows of a wrdata file whose first column runs from 0 strictly in the direction of sign."""
    data = read_wrdata(path, columns, falling=sign < 0)
    if len(data) < LEAST_POINTS:
        raise fb.BenchError(f"{path}: {len(data)} rows, {LEAST_POINTS} or more expected")
    if data[0, 0] != 0:
        raise fb.BenchError(f"{path}: the drive does not start from 0")
    return data


def sweep(bench, code, run, pair, span, names):
    """A DC sweep of one pair's drive over +-span, with the named quantities against it. Each
    half runs from the operating point outward, so that every point starts from its neighbour."""
    paths = [bench.data_file(f"dc_{pair}") for _ in range(2)]
    commands = ["destroy all", "set wr_singlescale"]
    for path, sign in zip(paths, (-1, 1)):
        commands += [f"dc vx{pair} 0 {sign * span:.6g} {sign * STEP:.6g}",
                     *(f"let {name} = {QUANTITIES[name]}" for name in names),
                     f"wrdata {path} {' '.join(names)}"]
    bench.solve(code, run.vdd, run.temp, [*commands, "unset wr_singlescale"])
    lower, upper = (read_half(path, 1 + len(names), sign) for path, sign in zip(paths, (-1, 1)))
    data = np.vstack([lower[:0:-1], upper])
    return {"x": data[:, 0], **{name: data[:, index + 1] for index, name in enumerate(names)}}


def response(bench, code, run, pair, f0, names):
    """The named quantities with the pair driven, at f0/REFERENCE_DIVISOR and at f0."""
    path = bench.data_file(f"ac_{pair}")
    # lin 3 because ngspice gives a single point for lin 2
    bench.solve(code, run.vdd, run.temp,
                ["destroy all", f"ac lin 3 {f0 / REFERENCE_DIVISOR:.9g} {f0:.9g}",
                 *(f"let {name} = {QUANTITIES[name]}" for name in names),
                 "set wr_singlescale", f"wrdata {path} {' '.join(names)}", "unset wr_singlescale"],
                **{f"ac_{pair}": 1})
    data = read_wrdata(path, 1 + 2 * len(names))
    if len(data) != 3 or abs(data[-1, 0] / f0 - 1) > 1e-6:
        raise fb.BenchError(f"{path.name}: not the three frequencies asked for")
    rows = data[[0, -1]]
    return {name: rows[:, 2 * index + 1] + 1j * rows[:, 2 * index + 2] for index, name in enumerate(names)}


# the whole filter, then its blocks

def whole_filter(run, range_name):
    deck = fb.write_deck(run, "none", range_name)
    with fb.open_session(run, deck) as session:
        bench = fb.Filterbench(session, run, range_name)
        trim, held = bench.trim_and_hold(fb.log)
        path = bench.data_file("op")
        bench.solve(trim.code, run.vdd, run.temp,
                    ["destroy all", "save all", "op", "set wr_vecnames", "set wr_singlescale",
                     f"wrdata {path} all", *fb.WRITE_EVERY_NODE_AFTER])
        nodes = read_nodes(path)
        noise = bench.noise(trim.code, run.vdd, run.temp, held.f0)
    names = {**{net: f"xdut.xcore.{net}" for net in INNER_NETS},
             **{net: f"xdut.{net}" for net in (*BIAS_NETS, *START_NETS)}, **{net: net for net in PINS}}
    missing = [name for name in names.values() if name not in nodes]
    if missing:
        raise fb.BenchError(f"{path}: no voltage of {', '.join(missing)}")
    point = {net: nodes[name] for net, name in names.items()}
    fb.log(f"operating point at code {trim.code}: " +
           ", ".join(f"{net} {value:.5g}" for net, value in point.items()))
    return trim, held, point, noise


def blocks(run, range_name, corner):
    trim, held, point, noise = whole_filter(run, range_name)
    code, f0 = trim.code, held.f0
    omega0 = 2 * math.pi * f0
    deck = write_block_deck(run, range_name, point)
    with fb.open_session(run, deck) as session:
        bench = fb.Filterbench(session, run, range_name)
        sweeps = {pair: sweep(bench, code, run, pair, SPANS[pair], names) for pair, names in DC_READS.items()}
        slopes = []
        codes = sorted({*EDGE_CODES, code})
        for each in codes:
            short = sweep(bench, each, run, "n1", GAIN_SPAN, ["vc"])
            slopes.append(slope(short["x"], short["vc"]))
        ac = {pair: response(bench, code, run, pair, f0, names) for pair, names in AC_READS.items()}

    curves = {}
    for name, (pair, along, value) in CURVES.items():
        data = sweeps[pair]
        curves[name] = curve(data["x"], data["x"] if along is None else data[along], data[value])
    output = curve(sweeps["n1"]["x"], sweeps["n1"]["vc"], sweeps["n1"]["vout"])
    wires = netlist_wire_capacitance(run.netlist)
    fb.log(f"wire capacitance added from the netlist: node 1 {wires['n1'] * 1e15:.1f} fF, "
           f"node 2 {wires['n2'] * 1e15:.1f} fF")
    c1 = -ac["n1"]["i1"][1].imag / omega0 + wires["n1"]
    c2 = -ac["n2"]["i2"][1].imag / omega0 + wires["n2"]
    return {
        "range": range_name, "corner": corner, "temp_c": run.temp, "vdd": run.vdd, "code": code,
        "curves": curves,
        "lag_s": {name: lag(*ac[pair][value], omega0) for name, (pair, value) in LAGS.items()},
        "c1_f": c1, "c2_f": c2,
        "a_in": slope(sweeps["in"]["x"], sweeps["in"]["ve"]),
        "a_out": slope(output["x"], output["y"]),
        "gain_codes": {"code": codes, "a_g": slopes},
        "transistor": {"f0_hz": f0, "q": held.q},
        "noise": {"frequency": noise.frequency.tolist(), "density": noise.density.tolist()},
        "response": {"frequency": noise.frequency.tolist(), "re": noise.gain.real.tolist(),
                     "im": noise.gain.imag.tolist()},
        "source_ohms": fb.SOURCE_NOISE_OHMS,
        # the whole filter's own trim, for the plot of Q against code
        "trim_evaluations": [[each.code, each.q] for each in trim.evaluations if not each.inverted],
    }


def log_terms(data):
    curves = data["curves"]
    fb.log(f"{data['range']} blocks at code {data['code']}: " +
           ", ".join(f"slope {name} {slope(curves[name]['x'], curves[name]['y']):.5g}" for name in curves))
    fb.log(f"{data['range']} blocks: c1 {data['c1_f'] * 1e12:.4g} pF, c2 {data['c2_f'] * 1e12:.4g} pF, "
           f"a_in {data['a_in']:.5g}, a_out {data['a_out']:.5g}, " +
           ", ".join(f"lag {name} {value * 1e12:.4g} ps" for name, value in data["lag_s"].items()) + ", " +
           ", ".join(f"A_G {value:.5g} at code {code}"
                     for code, value in zip(data["gain_codes"]["code"], data["gain_codes"]["a_g"])))


def range_model(run, range_name):
    """Block data of one range at the run's corner, written to the run's folder, and the model's
    figures from them."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise fb.BenchError("SIGNOFF_CORNER is not set")
    data = blocks(run, range_name, corner)
    path = run.folder / f"blocks_{range_name}.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    log_terms(data)
    try:
        figures = evaluate(load(path))
    except ModelError as error:
        raise fb.BenchError(f"model: {error}") from None
    fb.log(f"{range_name} model: " + ", ".join(f"{name} {value:.5g}" for name, value in figures.items()
                                               if isinstance(value, float)))
    return data, figures


def measure(run):
    printed, errors = {}, {}
    for range_name in fb.RANGES:
        data, model = range_model(run, range_name)
        (run.folder / f"model_{range_name}.json").write_text(
            json.dumps({**model, "trim_evaluations": data["trim_evaluations"]}, indent=1) + "\n")
        errors[range_name] = model["q_error_pct"]
        printed.update({
            f"dr_{range_name}_db": model["dr_db"],
            f"q_model_{range_name}": model["q_model"], f"q_transistor_{range_name}": data["transistor"]["q"],
            f"f0_model_{range_name}_mhz": model["f0_model_hz"] / 1e6,
            f"f0_transistor_{range_name}_mhz": data["transistor"]["f0_hz"] / 1e6,
            f"thd1_vout_{range_name}_mv": model["thd1_vout_peak_v"] * 1e3,
            f"noise_{range_name}_uv": model["noise_rms_v"] * 1e6,
            f"source_noise_{range_name}_uv": model["source_noise_rms_v"] * 1e6,
            f"trim_code_{range_name}": data["code"], f"loop_gain_{range_name}": model["loop_gain"],
            f"q0_{range_name}": model["q0"], f"hd3_20mv_{range_name}_dbc": model["hd3_20mv_dbc"],
            **{f"{name}_{range_name}_pct": 100 * model[name] for name in model if name.startswith("re_share_")},
        })
    try:
        range_name, error = worse(errors)
    except ModelError as failure:
        raise fb.BenchError(f"model: {failure}") from None
    fb.log(f"Q error worse on the {range_name} range")
    return {"dr_2m_db": printed.pop("dr_2m_db"), "dr_20m_db": printed.pop("dr_20m_db"),
            "q_error_pct": error, **printed}


if __name__ == "__main__":
    argparse.ArgumentParser(description="block runs of the open core at the run's corner, written as "
                            "block data for the model, and the model's figures").parse_args()
    fb.main(measure)

#!/usr/bin/env python3
"""Draw the filter core kq_core from the kit's PCells.

Writes build/gds/kq_core.gds and the overview picture doc/figures/kq_core_layout.png.
Run with the kit's Python, which has klayout.db and gdstk.
"""
import argparse
import fnmatch
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import netlist  # noqa: E402
from measure.netlist import NetlistError  # noqa: E402


class LayoutError(Exception):
    pass


# kit models, their terminals and PCells
MODELS = {
    "npn13g2": ("npn13G2", ["c", "b", "e", "s"]),
    "sg13_hv_nmos": ("nmosHV", ["d", "g", "s", "b"]),
    "sg13_hv_pmos": ("pmosHV", ["d", "g", "s", "b"]),
    "rsil": ("rsil", ["a", "b", "sub"]),
    "rppd": ("rppd", ["a", "b", "sub"]),
    "cap_cmim": ("cmim", ["top", "bottom"]),
}

# g1 and g3 doublet halves as blocks of five rows, each row holding Nx=1 area-1 and
# Nx=2 area-4 units at one emitter ratio of 1:4 in an order that reads the same both
# ways, so that area 1 and area 4 share the half's middle in every row whatever the
# row pitch; halves B mirrored. The eleventh area-1 unit of each half and two area-4
# units go to the ends of the g2 rows, again as 1:4 groups that read the same both ways. g1 lies next to the axis, which keeps E and F short: their
# wiring lowers the 20 MHz range more than node 2's, and with g3 there instead the
# range ratio fell to 9.86 at fast_hot.
AREA_ONE_PATTERNS = ["144441", "414414", "441144", "414414", "144441"]


def doublet_rows(stages=("3", "1"), first_dummy=13):
    rows, counters = [], {}

    def unit(stage, letter):
        counters[stage + letter] = counters.get(stage + letter, 0) + 1
        return f"xbiquad.xq{stage}{letter}{counters[stage + letter]}"

    for index, pattern in enumerate(AREA_ONE_PATTERNS):
        left, right = [f"xdq{first_dummy + 2 * index}"], []
        for stage in stages:
            left += [unit(stage, "a" if mark == "1" else "b") for mark in pattern]
        for stage in reversed(stages):
            right += [unit(stage, "d" if mark == "1" else "c") for mark in reversed(pattern)]
        rows.append(left + ["|"] + right + [f"xdq{first_dummy + 2 * index + 1}"])
    return rows


# placement: rows from the channel upwards, each centred on the axis with the P
# side on the left and the N side on the right (mirrored); "|" marks the axis where
# a row is not symmetric by count, and NAME/K is part K of a device drawn in parts
ROWS = [
    ["xgain.xrc1a", "xgain.xrc2b", "xgain.xrc1c", "xgain.xrc2d", "xgain.xrc1e",
     "xgain.xrc2e", "xgain.xrc1d", "xgain.xrc2c", "xgain.xrc1b", "xgain.xrc2a"],
    ["xdq1", "xgain.xq15", "xgain.xq11a", "xgain.xq12a", "xgain.xq11b",
     "xgain.xq12b", "xgain.xq11c", "xgain.xq12c", "xgain.xq16", "xdq2"],
    ["xdq3", "xgain.xq12d", "xgain.xq11d", "xgain.xq12e", "xgain.xq11e", "xgain.xq12f", "xgain.xq11f", "xdq4"],
    ["xdq5", "xgain.xq13c", "xgain.xq13b", "xgain.xq13a", "xgain.xq14a", "xgain.xq14b", "xgain.xq14c", "xdq6"],
    ["xdq7", "xadder.xq3", "xadder.xq1", "xadder.xq2", "xadder.xq4", "xdq8"],
    ["xdq9", "xbiquad.xq1b21", "xbiquad.xq1a11", "xbiquad.xq1b22", "xbiquad.xq2b", "xbiquad.xq2a",
     "xbiquad.xq2e", "xbiquad.xq2f", "xbiquad.xq1c22", "xbiquad.xq1d11", "xbiquad.xq1c21", "xdq10"],
    ["xdq11", "xbiquad.xq3b21", "xbiquad.xq3a11", "xbiquad.xq3b22", "xbiquad.xq2g", "xbiquad.xq2h",
     "xbiquad.xq2c", "xbiquad.xq2d", "xbiquad.xq3c22", "xbiquad.xq3d11", "xbiquad.xq3c21", "xdq12"],
    *doublet_rows(),
    ["xdq23", "xbiquad.xd1d", "xbiquad.xd1c", "xbiquad.xd1b", "xbiquad.xd1a",
     "xbiquad.xd2a", "xbiquad.xd2b", "xbiquad.xd2c", "xbiquad.xd2d", "xdq24"],
    ["xdq25", "xbiquad.xd2h", "xbiquad.xd2g", "xbiquad.xd2f", "xbiquad.xd2e",
     "xbiquad.xd1e", "xbiquad.xd1f", "xbiquad.xd1g", "xbiquad.xd1h", "xdq26"],
    ["xrcas", "xmfp", "xbiquad.xmn1a", "xbiquad.xmn1b", "xmcs", "|",
     "xmb1", "xbiquad.xmn2b", "xbiquad.xmn2a", "xmfn", "xmta"],
    ["xbiquad.xmp1/1", "xbiquad.xmp1/2", "xbiquad.xmp1c", "xbiquad.xmp4", "|",
     "xbiquad.xmp3", "xbiquad.xmp2c", "xbiquad.xmp2/2", "xbiquad.xmp2/1"],
]

# I2 sinks in three evenly spaced rows, each mirrored about the axis, with every
# tail split alike between the outer rows, so that every centroid lies on the
# reference xmb2's in the middle of the centre row
TAIL_ROWS = [
    ["xmt2/3", "xmt1b/3", "xmt3b/3", "xmt1a/3", "xmt3a/3", "xmtc/2",
     "xmt3a/4", "xmt1a/4", "xmt3b/4", "xmt1b/4", "xmt2/4"],
    ["xmt1a/5", "xmt3a/5", "xmt2/5", "xmtf/1", "xmt1b/5", "xmt3b/5", "xmb2/1", "xmt2/7",
     "xmb2/2", "xmt3b/6", "xmt1b/6", "xmtf/2", "xmt2/6", "xmt3a/6", "xmt1a/6"],
    ["xmt2/1", "xmt1a/1", "xmt3a/1", "xmt1b/1", "xmt3b/1", "xmtc/1",
     "xmt3b/2", "xmt1b/2", "xmt3a/2", "xmt1a/2", "xmt2/2"],
]
ROWS += TAIL_ROWS

# devices drawn as parts in parallel, which LVS merges again: a count of equal
# parts or the fingers of each part
PARTS = {
    "xmt1a": [2, 2, 2, 2, 1, 1], "xmt1b": [2, 2, 2, 2, 1, 1], "xmt2": [5, 5, 5, 5, 5, 5, 3],
    "xmt3a": 6, "xmt3b": 6, "xmtc": 2, "xmtf": 2, "xmb2": 2, "xbiquad.xmp1": 2, "xbiquad.xmp2": 2,
}

# capacitor units below the channel, top row first
CAPS = [
    ["xcd1", "xcd2", "xcd3", "xcd4", "xcd5", "xcd6", "xcd7", "xcd8"],
    ["xcd9", "xcb1", "xca1", "xca9", "xca2", "xca10", "xcb5", "xcd10"],
    ["xcd11", "xcb4", "xca11", "xca3", "xca12", "xca4", "xcb3", "xcd12"],
    ["xcd13", "xcb2", "xca5", "xca13", "xca6", "xca14", "xcb6", "xcd14"],
    ["xcd15", "xcg1", "xca15", "xca7", "xca16", "xca8", "xcg5", "xcd16"],
    ["xcd17", "xcg2", "xcg3", "xcg4", "xcg6", "xcg7", "xcg8", "xcd18"],
    ["xcd19", "xcd20", "xcd21", "xcd22", "xcd23", "xcd24", "xcd25", "xcd26"],
]

# matched groups for the centroid table, the first member being the group's reference;
# a member is a list of name patterns as in fnmatch
GROUPS = [
    ("g1 half A", [("area 4", ["xbiquad.xq1b*"]), ("area 1", ["xbiquad.xq1a*"])]),
    ("g1 half B", [("area 4", ["xbiquad.xq1c*"]), ("area 1", ["xbiquad.xq1d*"])]),
    ("g3 half A", [("area 4", ["xbiquad.xq3b*"]), ("area 1", ["xbiquad.xq3a*"])]),
    ("g3 half B", [("area 4", ["xbiquad.xq3c*"]), ("area 1", ["xbiquad.xq3d*"])]),
    ("g2", [("N2N side", ["xbiquad.xq2[a-d]"]), ("N2P side", ["xbiquad.xq2[e-h]"])]),
    ("diode loads", [("N1P", ["xbiquad.xd1*"]), ("N1N", ["xbiquad.xd2*"])]),
    ("gain pair", [("XD side", ["xgain.xq11*"]), ("XC side", ["xgain.xq12*"])]),
    ("I2 sinks", [("xmb2", ["xmb2/*"]), ("g1 half A", ["xmt1a/*"]), ("g1 half B", ["xmt1b/*"]),
                  ("g2", ["xmt2/*"]), ("g3 half A", ["xmt3a/*"]), ("g3 half B", ["xmt3b/*"]),
                  ("common mode", ["xmtc/*"]), ("fixed load", ["xmtf/*"])]),
    ("cascodes", [("D side", ["xgain.xq13*"]), ("C side", ["xgain.xq14*"])]),
    ("rsil loads", [("RC1", ["xgain.xrc1*"]), ("RC2", ["xgain.xrc2*"])]),
    ("adder pair", [("E side", ["xadder.xq1"]), ("F side", ["xadder.xq2"])]),
    ("adder followers", [("C side", ["xadder.xq3"]), ("D side", ["xadder.xq4"])]),
    ("node 2 loads", [("N2P", ["xbiquad.xmp1/*", "xbiquad.xmp1c"]), ("N2N", ["xbiquad.xmp2/*", "xbiquad.xmp2c"])]),
    ("2C1", [("N1P top", ["xca[1-8]"]), ("N1N top", ["xca9", "xca1[0-6]"])]),
    ("C1 floating", [("N2P top", ["xcb[1-3]"]), ("N2N top", ["xcb[4-6]"])]),
    ("C1 grounded", [("N2P", ["xcg[1-4]"]), ("N2N", ["xcg[5-8]"])]),
]

PORTS = ["VCC", "GND", "INP", "INN", "OUTP", "OUTN", "IB1", "IB2", "ITAIL"]
SUPPLIES = {"vcc", "gnd"}

# nets of the two sides whose names do not end in p and n
TWINS = [("c", "d"), ("e", "f"), ("xc", "xd")]

# layers (layer, datatype)
GATPOLY, CONT, NWELL, TGO = (5, 0), (6, 0), (31, 0), (44, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
M4_PIN = (50, 2)

# routing grid, um
VIA = 0.19
RISER = 0.30
RISER_PITCH = 0.60
PAD_PITCH = 0.90
PAD_X, PAD_Y = 0.66, 0.22
TRACK, SUPPLY_TRACK, TRACK_GAP = 0.30, 1.20, 0.50
DEVICE_GAP, RESISTOR_GAP, TAP_GAP = 1.6, 4.0, 1.0
CAP_GAP = 1.3
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# netlist

@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
    lower = text.lower()
    for suffix in sorted(scale, key=len, reverse=True):
        if lower.endswith(suffix):
            try:
                return float(lower[: len(lower) - len(suffix)]) * scale[suffix]
            except ValueError:
                continue
    raise LayoutError(f"'{text}' is not a number")


def check_instances(lines, definitions, top, source):
    """Every line of a subcircuit must instance a kit device or another subcircuit."""
    inside = False
    for line in lines:
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] != "x":
            raise LayoutError(f"{source}: '{line}' is not a subcircuit instance")

    def visit(cell, prefix):
        for line in definitions[cell][1]:
            name, nodes, model = netlist._instance(line)
            path = f"{prefix}{name}"
            if model in definitions:
                ports = definitions[model][0]
                if len(ports) != len(nodes):
                    raise LayoutError(f"{path}: {len(nodes)} nodes for {len(ports)} ports of {model}")
                visit(model, f"{path}.")
            elif model in MODELS:
                terminals = MODELS[model][1]
                if len(nodes) != len(terminals):
                    raise LayoutError(f"{path}: {model} takes {len(terminals)} nodes, not {len(nodes)}")
            else:
                raise LayoutError(f"{path}: '{model}' is neither a kit device nor a subcircuit")

    visit(top, "")


def parameters(definitions, top, path):
    """The parameters of the instance at a flat path such as xbiquad.xq1a1."""
    cell, line = top, None
    for name in path.split("."):
        line = next(line for line in definitions[cell][1] if netlist._instance(line)[0] == name)
        cell = netlist._instance(line)[2]
    found = {}
    for word in line.split()[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            found[key.lower()] = value
    return found


def read_netlist(path, top="kq_core"):
    try:
        lines = netlist.read_lines(path)
        definitions = netlist.subcircuits(lines)
        if top not in definitions:
            raise LayoutError(f"{path}: no .subckt {top}")
        check_instances(lines, definitions, top, path)
        devices = []
        for model in MODELS:
            for name, nets in netlist.devices(definitions, top, definitions[top][0], "", model):
                devices.append(Device(name, model, nets, parameters(definitions, top, name)))
    except NetlistError as error:
        raise LayoutError(str(error)) from None
    ports = definitions[top][0]
    if [port.upper() for port in ports] != PORTS:
        raise LayoutError(f"{top} has ports {' '.join(ports)}, the layout labels {' '.join(PORTS)}")
    for device in devices:
        if device.model == "npn13g2" and device.params.get("selft") != "0":
            raise LayoutError(f"{device.name}: npn13G2 without selft=0")
        needed = ["nx"] if device.model == "npn13g2" else ["w", "l"]
        absent = [key for key in needed if key not in device.params]
        if absent:
            raise LayoutError(f"{device.name}: no {' or '.join(absent)} given")
        for key in needed:
            if _value(device.params[key]) <= 0:
                raise LayoutError(f"{device.name}: {key}={device.params[key]} is not a size")
    return devices


def split(devices, parts=PARTS):
    """Devices with the parts of those drawn in parts, named NAME/K."""
    by_name = {device.name: device for device in devices}
    unknown = sorted(set(parts) - set(by_name))
    if unknown:
        raise LayoutError("drawn in parts but not in the netlist: " + " ".join(unknown))
    result = []
    for device in devices:
        if device.name not in parts:
            result.append(device)
            continue
        fingers = int(device.params.get("ng", "1"))
        shares = parts[device.name]
        if isinstance(shares, int):
            if shares < 1 or fingers % shares:
                raise LayoutError(f"{device.name}: {fingers} fingers do not split into {shares} equal parts")
            shares = [fingers // shares] * shares
        if device.model not in ("sg13_hv_nmos", "sg13_hv_pmos") or sum(shares) != fingers or min(shares) < 1:
            raise LayoutError(f"{device.name}: {fingers} fingers do not split into parts of {' '.join(map(str, shares))}")
        finger_width = _value(device.params["w"]) / fingers * 1e6
        result += [Device(f"{device.name}/{index + 1}", device.model, device.nets,
                          dict(device.params, w=f"{finger_width * share:g}u", ng=str(share)))
                   for index, share in enumerate(shares)]
    return result


def check_table(devices, rows=ROWS, caps=CAPS):
    placed = [name for row in rows + caps for name in row if name != "|"]
    repeated = sorted({name for name in placed if placed.count(name) > 1})
    names = {device.name for device in devices}
    missing = sorted(names - set(placed))
    unknown = sorted(set(placed) - names)
    problems = []
    if missing:
        problems.append("in the netlist but not placed: " + " ".join(missing))
    if unknown:
        problems.append("placed but not in the netlist: " + " ".join(unknown))
    if repeated:
        problems.append("placed more than once: " + " ".join(repeated))
    capacitors = {device.name for device in devices if device.model == "cap_cmim"}
    in_rows = {name for row in rows for name in row} & capacitors
    off_grid = {name for row in caps for name in row} - capacitors - set(unknown)
    if in_rows:
        problems.append("capacitors placed in a transistor row: " + " ".join(sorted(in_rows)))
    if off_grid:
        problems.append("not capacitors but placed in the capacitor array: " + " ".join(sorted(off_grid)))
    if problems:
        raise LayoutError("placement table and netlist disagree:\n  " + "\n  ".join(problems))


# geometry

@dataclass
class Pin:
    net: str
    layer: str          # m1, m2 or m5: where the stack up to the riser starts
    x0: float           # range of riser positions
    x1: float
    y: float
    owner: str
    x: float = None


@dataclass
class Part:
    """A drawn device: polygons in its own frame, its pins, and the middle and
    weight (emitters or gate width) that its group's centroid is taken over."""
    key: str
    polygons: list
    bbox: tuple
    pins: list = field(default_factory=list)   # (terminal index, layer, x0, x1, y)
    centre: tuple = (0.0, 0.0)
    weight: float = 1.0


class Kit:
    def __init__(self, scratch):
        scratch.mkdir(parents=True, exist_ok=True)
        os.environ["TMPDIR"] = str(scratch)
        base = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
        if not base.is_dir():
            raise LayoutError(f"no KLayout PCells at {base}: set PDK_ROOT")
        sys.path[:0] = [str(base), str(base / "pycell4klayout-api/source/python")]
        try:
            import klayout.db as db
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        except ImportError as error:
            raise LayoutError(f"{error}: run with $PYTHON_EXE, which has klayout.db") from None
        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cache = {}

    def shapes(self, pcell, params):
        """Shapes of one PCell as {(layer, datatype): [[(x, y), ...]]}.

        A text is kept under (layer, datatype, string) as a single point, because
        the DRC deck finds some devices by their texts.
        """
        key = (pcell, tuple(sorted(params.items())))
        if key in self.cache:
            return self.cache[key]
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise LayoutError(f"the kit has no PCell {pcell}")
        found = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            it = cell.begin_shapes_rec(index)
            while not it.at_end():
                shape = it.shape()
                if shape.is_text():
                    text = shape.dtext.transformed(it.dtrans())
                    found.setdefault((info.layer, info.datatype, text.string), []).append([(text.x, text.y)])
                elif shape.is_polygon() or shape.is_box() or shape.is_path():
                    # GDS has no holes, so a polygon with one goes out as a keyhole
                    polygon = shape.dpolygon.transformed(it.dtrans())
                    outline = polygon.to_simple_polygon().each_point() if polygon.holes() else polygon.each_point_hull()
                    points = [(point.x, point.y) for point in outline]
                    found.setdefault((info.layer, info.datatype), []).append(points)
                it.next()
        if not found:
            raise LayoutError(f"PCell {pcell} {params} drew nothing")
        self.cache[key] = found
        return found


def box(x0, y0, x1, y1):
    return [(snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(min(y0, y1))),
            (snap(max(x0, x1)), snap(max(y0, y1))), (snap(min(x0, x1)), snap(max(y0, y1)))]


def extent(points):
    xs, ys = [p[0] for p in points], [p[1] for p in points]
    return min(xs), min(ys), max(xs), max(ys)


def bounds(polygons):
    boxes = [extent(points) for layer, points in polygons]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def add(polygons, layer, *corners):
    polygons.append((layer, box(*corners)))


def from_kit(shapes):
    return [(layer, points) for layer, items in shapes.items() for points in items]


def size(text):
    return f"{_value(text) * 1e6:g}u"


def draw_npn(kit, device):
    nx = int(device.params.get("nx", "1"))
    shapes = kit.shapes("npn13G2", {"Nx": nx})
    polygons = from_kit(shapes)
    metal1 = [extent(points) for points in shapes[(8, 2)]]
    metal2 = [extent(points) for points in shapes[(10, 2)]]
    collector = max(metal1, key=lambda b: b[1])
    base = min(metal1, key=lambda b: b[1])
    emitter = metal2[0]
    # collector strip runs on to the left edge and base strip to the right, so
    # that even an Nx=1 device has room for three risers
    outline = bounds(polygons)
    collector = (outline[0] + 0.3, collector[1], collector[2], collector[3])
    base = (base[0], base[1], outline[2] - 0.3, base[3])
    add(polygons, M1, *collector)
    add(polygons, M1, *base)
    margin = VIA / 2 + 0.05
    pins = [
        (0, "m1", collector[0] + margin, collector[2] - margin, (collector[1] + collector[3]) / 2),
        (1, "m1", base[0] + margin, base[2] - margin, (base[1] + base[3]) / 2),
        (2, "m2", emitter[0] + margin, emitter[2] - margin, (emitter[1] + emitter[3]) / 2),
    ]
    centre = ((emitter[0] + emitter[2]) / 2, (emitter[1] + emitter[3]) / 2)
    return Part(f"npn13G2_nx{nx}", polygons, bounds(polygons), pins, centre, nx)


def draw_mos(kit, device, pmos):
    pcell = "pmosHV" if pmos else "nmosHV"
    width, length, fingers = size(device.params["w"]), size(device.params["l"]), int(device.params.get("ng", "1"))
    shapes = kit.shapes(pcell, {"w": width, "l": length, "ng": str(fingers)})
    polygons = from_kit(shapes)
    strips = sorted((extent(points) for points in shapes[(8, 0)]), key=lambda b: b[0])
    gates = sorted((extent(points) for points in shapes[(5, 0)]), key=lambda b: b[0])
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise LayoutError(f"{device.name}: {pcell} gave {len(strips)} diffusion strips and {len(gates)} gates for ng={fingers}")
    height = strips[0][3]

    # sources: even strips down to a bar
    sources = strips[0::2]
    for strip in sources:
        add(polygons, M1, strip[0], -0.5, strip[2], 0.0)
    # source bar runs on 2 um to the left and the gate strap 2 um to the right,
    # which leaves a narrow device room for its three risers
    add(polygons, M1, sources[0][0] - 2.0, -0.76, sources[-1][2], -0.5)

    # drains: odd strips to a Metal2 bar through widened landings
    drains = strips[1::2]
    middle = snap(height / 2)
    for strip in drains:
        centre = (strip[0] + strip[2]) / 2
        add(polygons, M1, centre - 0.145, middle - 0.195, centre + 0.145, middle + 0.195)
        add(polygons, VIA1, centre - VIA / 2, middle - VIA / 2, centre + VIA / 2, middle + VIA / 2)
    drain_left, drain_right = strips[0][0] + 0.2, strips[-1][2] - 0.2
    add(polygons, M2, drain_left - 0.33, middle - 0.15, drain_right + 0.33, middle + 0.15)

    # gates: poly strap above the fingers with one contact per finger
    top = height + 0.1
    add(polygons, GATPOLY, gates[0][0], top, gates[-1][2], top + 0.44)
    for gate in gates:
        centre = (gate[0] + gate[2]) / 2
        add(polygons, CONT, centre - 0.08, top + 0.14, centre + 0.08, top + 0.30)
    add(polygons, M1, gates[0][0], top + 0.09, gates[-1][2] + 2.0, top + 0.35)
    add(polygons, TGO, gates[0][0] - 0.7, -0.52, gates[-1][2] + 0.7, top + 0.75)

    margin = VIA / 2 + 0.05
    pins = [
        (0, "m2", drain_left - 0.33 + margin, drain_right + 0.33 - margin, middle),
        (1, "m1", gates[0][0] + margin, gates[-1][2] + 2.0 - margin, top + 0.22),
        (2, "m1", sources[0][0] - 2.0 + margin, sources[-1][2] - margin, -0.63),
    ]
    if pmos:
        # n-well ties at both ends, inside one well with the device
        tap = kit.shapes("ntap1", {"w": "1u", "l": f"{height:g}u"})
        tap_metal = extent(tap[(8, 2)][0])
        right = strips[-1][2] + 0.07 + 1.6
        for offset in (-2.6, right):
            polygons += [(layer, [(x + offset, y) for x, y in points]) for layer, points in from_kit(tap)]
            pins.append((3, "m1", tap_metal[0] + offset + 0.25, tap_metal[2] + offset - 0.25, height / 2))
        add(polygons, NWELL, -2.6 - 0.62, -0.62, right + 1.0 + 0.62, top + 0.8)
    centre = ((gates[0][0] + gates[-1][2]) / 2, (gates[0][1] + gates[0][3]) / 2)
    return Part(f"{pcell}_w{width}_l{length}_ng{fingers}", polygons, bounds(polygons), pins, centre,
                _value(device.params["w"]) * 1e6)


def draw_resistor(kit, device, pcell, turned):
    width, length = size(device.params["w"]), size(device.params["l"])
    shapes = kit.shapes(pcell, {"w": width, "l": length})
    polygons = from_kit(shapes)
    heads = sorted((extent(points) for points in shapes[(8, 2)]), key=lambda b: b[1])
    margin = VIA / 2 + 0.05
    body = bounds(polygons)
    centre = ((body[0] + body[2]) / 2, (body[1] + body[3]) / 2)
    if turned:
        # lying along x: the heads become short vertical pins
        polygons = [(layer, [(-y, x) for x, y in points]) for layer, points in polygons]
        centre = (-centre[1], centre[0])
        # each head gets a 2 um ear outwards along the axis, for its riser
        pins = []
        for index, head in enumerate(heads):
            x0, x1, y0, y1 = -head[3], -head[1], head[0], head[2]
            outwards = -2.0 if index == 1 else 2.0
            ear = (min(x0, x0 + outwards), y0, max(x1, x1 + outwards), y1)
            add(polygons, M1, *ear)
            pins.append((index, "m1", ear[0] + VIA / 2 + 0.05, ear[2] - VIA / 2 - 0.05, (y0 + y1) / 2))
    else:
        # the lower head gets an ear to the right, so both risers fit side by side
        low, high = heads
        add(polygons, M1, low[2] - 0.1, low[1], low[2] + 1.1, low[3])
        pins = [
            (0, "m1", low[0] + margin, low[2] + 1.1 - margin, (low[1] + low[3]) / 2),
            (1, "m1", high[0] + margin, high[2] - margin, (high[1] + high[3]) / 2),
        ]
    return Part(f"{pcell}_w{width}_l{length}{'_turned' if turned else ''}", polygons, bounds(polygons), pins, centre)


def draw_cmim(kit, device):
    width, length = size(device.params["w"]), size(device.params["l"])
    shapes = kit.shapes("cmim", {"w": width, "l": length})
    polygons = from_kit(shapes)
    plate = extent(shapes[M5][0])
    top_plate = extent(shapes[TM1][0])
    span = plate[2] - plate[0]
    left, right = plate[0] + 0.1 * span, plate[0] + 0.9 * span

    # bottom plate: Metal5 tab over the left part of the upper edge
    tab_top = plate[3] + 2.8
    add(polygons, M5, left, plate[3] - 0.1, left + 0.35 * span, tab_top)
    bottom_y = tab_top - 0.5

    # top plate: TopMetal1 tongue over the edge, down to a Metal5 bar
    tongue = right - 1.0
    add(polygons, TM1, tongue - 0.82, top_plate[3] - 0.5, tongue + 0.82, tab_top)
    via_y = tab_top - 0.42 - 0.21
    add(polygons, TOPVIA1, tongue - 0.21, via_y - 0.21, tongue + 0.21, via_y + 0.21)
    add(polygons, M5, right - 0.35 * span, via_y - 0.31, right, via_y + 0.31)
    pins = [
        (0, "m5", right - 0.35 * span + 0.3, right - 0.3, via_y),
        (1, "m5", left + 0.3, left + 0.35 * span - 0.3, bottom_y),
    ]
    centre = ((plate[0] + plate[2]) / 2, (plate[1] + plate[3]) / 2)
    return Part(f"cmim_w{width}_l{length}", polygons, bounds(polygons), pins, centre)


def draw_device(kit, device, cache):
    pcell = MODELS[device.model][0]
    key = (device.model, tuple(sorted(device.params.items())))
    if key in cache:
        return cache[key]
    if pcell == "npn13G2":
        part = draw_npn(kit, device)
    elif pcell in ("nmosHV", "pmosHV"):
        part = draw_mos(kit, device, pcell == "pmosHV")
    elif pcell in ("rsil", "rppd"):
        part = draw_resistor(kit, device, pcell, turned=_value(device.params["l"]) > 30e-6)
    else:
        part = draw_cmim(kit, device)
    cache[key] = part
    return part


def draw_tap(kit, length):
    shapes = kit.shapes("ptap1", {"w": "0.78u", "l": f"{length:g}u"})
    polygons = [(layer, [(y, -x) for x, y in points]) for layer, points in from_kit(shapes)]
    metal = extent(shapes[(8, 2)][0])
    pins = [(0, "m1", metal[1] + 0.3, metal[3] - 0.3, -(metal[0] + metal[2]) / 2)]
    return Part(f"ptap1_l{length:g}", polygons, bounds(polygons), pins)


# placement

@dataclass
class Placed:
    part: Part
    x: float
    y: float
    mirrored: bool
    nets: list
    name: str

    def point(self, x, y):
        return (self.x - x if self.mirrored else self.x + x, self.y + y)

    def outline(self):
        x0, y0, x1, y1 = self.part.bbox
        a, b = self.point(x0, y0), self.point(x1, y1)
        return min(a[0], b[0]), a[1], max(a[0], b[0]), b[1]


def place_row(parts, names, base, centred=False):
    """Devices of one row side by side, centred on the axis; right-hand ones mirrored.

    A centred row puts each device's middle at the row's, else devices stand on its base.
    """
    if "|" in names:
        axis = names.index("|")
        left, middle, right = names[:axis], None, names[axis + 1:]
    else:
        half = len(names) // 2
        left, right = names[:half], names[half:]
        middle = right.pop(0) if len(names) % 2 else None

    def gap(name):
        return RESISTOR_GAP if parts[name].key.startswith("rsil") else DEVICE_GAP

    def width(name):
        return parts[name].bbox[2] - parts[name].bbox[0]

    tallest = max(parts[name].bbox[3] - parts[name].bbox[1] for name in names if name != "|")

    def lift(name):
        part = parts[name]
        spare = tallest - (part.bbox[3] - part.bbox[1]) if centred else 0.0
        return base + spare / 2 - part.bbox[1]

    placed = []
    if middle:
        # the middle device's centroid goes on the axis and the others keep clear of
        # its wider side, so that each pair stays symmetric
        part = parts[middle]
        placed.append((middle, -part.centre[0], lift(middle), False))
        reach = max(part.centre[0] - part.bbox[0], part.bbox[2] - part.centre[0])
        cursor_left, cursor_right = -reach - gap(middle), reach + gap(middle)
    else:
        cursor_left = -gap(left[-1]) / 2 if left else 0.0
        cursor_right = gap(right[0]) / 2 if right else 0.0
    for name in reversed(left):
        part = parts[name]
        placed.append((name, cursor_left - part.bbox[2], lift(name), False))
        cursor_left -= width(name) + gap(name)
    for name in right:
        part = parts[name]
        placed.append((name, cursor_right + part.bbox[2], lift(name), True))
        cursor_right += width(name) + gap(name)
    return placed, cursor_left, cursor_right


# routing

class Columns:
    """Vertical Metal3 risers, a riser pitch apart wherever their spans overlap.

    The landing pads of Metal2 (or Metal4 on the capacitors) are wider than a
    riser, so pads at about the same height keep a pad pitch apart as well.
    """

    def __init__(self):
        self.taken = []

    def free(self, x, y0, y1, pad):
        for other, low, high, other_pad, _ in self.taken:
            if abs(x - other) < RISER_PITCH - 1e-9 and y1 > low and y0 < high:
                return False
            if abs(x - other) < PAD_PITCH - 1e-9 and abs(pad - other_pad) < PAD_Y + 0.4:
                return False
        return True

    def take(self, pin, target, start=None):
        """Put the pin's riser at the free position nearest start (its middle by default)."""
        y0, y1 = min(pin.y, target) - 0.5, max(pin.y, target) + 0.5
        start = (pin.x0 + pin.x1) / 2 if start is None else start
        steps = int((pin.x1 - pin.x0) / 0.05) + 1
        for step in range(steps + 1):
            for x in (start + step * 0.05, start - step * 0.05):
                x = snap(x)
                if pin.x0 - 1e-9 <= x <= pin.x1 + 1e-9 and self.free(x, y0, y1, pin.y):
                    self.taken.append((x, y0, y1, pin.y, pin.owner))
                    pin.x = x
                    return
        blocking = sorted({owner for x, low, high, pad, owner in self.taken
                           if pin.x0 - PAD_PITCH < x < pin.x1 + PAD_PITCH and low < y1 and high > y0})
        raise LayoutError(f"no free riser for {pin.owner} ({pin.net}) between x {pin.x0:.2f} and {pin.x1:.2f}, "
                          f"beside {' '.join(blocking)}")


def stack(polygons, pin):
    """Vias from the pin's layer up to Metal3 at the pin's riser position."""
    x, y = pin.x, pin.y
    half = VIA / 2
    if pin.layer == "m1":
        add(polygons, VIA1, x - half, y - half, x + half, y + half)
        add(polygons, M2, x - PAD_X / 2, y - PAD_Y / 2, x + PAD_X / 2, y + PAD_Y / 2)
    if pin.layer in ("m1", "m2"):
        add(polygons, VIA2, x - half, y - half, x + half, y + half)
    if pin.layer == "m5":
        add(polygons, VIA4, x - half, y - half, x + half, y + half)
        add(polygons, M4, x - PAD_X / 2, y - PAD_Y / 2, x + PAD_X / 2, y + PAD_Y / 2)
        add(polygons, VIA3, x - half, y - half, x + half, y + half)


def pins_of(item):
    for terminal, layer, x0, x1, y_pin in item.part.pins:
        a, b = item.point(x0, y_pin), item.point(x1, y_pin)
        yield Pin(item.nets[terminal], layer, min(a[0], b[0]), max(a[0], b[0]), snap(a[1]), item.name)


def twin(net):
    """The net of the other side, or None."""
    for this, other in TWINS + [(b, a) for a, b in TWINS]:
        if net == this or net.endswith("." + this):
            return net[: len(net) - len(this)] + other
    if len(net) > 1 and net[-1] in "pn":
        return net[:-1] + ("n" if net[-1] == "p" else "p")
    for this, other in (("rc1", "rc2"), ("rc2", "rc1")):
        stem, _, tail = net.rpartition(this)
        if stem and "." not in tail:
            return stem + other + tail
    return None


def track_order(nets):
    """Twins side by side, and a net without a twin between one pair and the next,
    so that both nets of a pair see alike neighbours."""
    pairs, singles = [], []
    for net in sorted(nets, key=lambda net: (net not in SUPPLIES, net)):
        other = twin(net)
        if other in nets:
            if other not in [name for pair in pairs for name in pair]:
                pairs.append((net, other))
        else:
            singles.append(net)
    order = []
    for index, pair in enumerate(pairs):
        if index < len(singles):
            order.append(singles[index])
        order += list(pair)
    return order + singles[len(pairs):]


def tracks_for(nets, base):
    """Metal4 tracks of a channel from base upwards: {net: (centre, width)} and its top."""
    found, level = {}, base + 1.0
    for net in track_order(nets):
        thickness = SUPPLY_TRACK if net in SUPPLIES else TRACK
        found[net] = (snap(level + thickness / 2), thickness)
        level += thickness + TRACK_GAP
    return found, level + 0.5


def even_tails(sequence, tails, nets, tap_height):
    """The sequence with space added between tail rows, on both sides of a tap where
    there is one, so that rows a channel apart and rows a tap apart keep one pitch."""
    where = [index for index, entry in enumerate(sequence) if entry[0] == "row" and entry[1] >= tails]

    def gap(entries):
        return sum(2 * TAP_GAP + tap_height if entry[0] == "tap" else tracks_for(nets[entry[1]], 0.0)[1]
                   for entry in entries)

    gaps = [gap(sequence[low + 1:high]) for low, high in zip(where, where[1:])]
    widest = max(gaps)
    result = list(sequence)
    for (low, high), size in reversed(list(zip(zip(where, where[1:]), gaps))):
        spare = snap((widest - size) / 2)
        if spare <= 0:
            continue
        taps = [index for index in range(low + 1, high) if result[index][0] == "tap"]
        if taps:
            result[taps[0]:taps[0] + 1] = [("space", spare), result[taps[0]], ("space", widest - size - spare)]
        else:
            result.insert(low + 1, ("space", widest - size))
    return result


def build(source, scratch):
    devices = split(read_netlist(source))
    check_table(devices)
    by_name = {device.name: device for device in devices}
    kit = Kit(scratch)
    cache = {}
    parts = {name: draw_device(kit, device, cache) for name, device in by_name.items()}

    # capacitor array, its top edge at y = 0
    unit = parts[CAPS[0][0]]
    unit_width = unit.bbox[2] - unit.bbox[0]
    unit_height = unit.bbox[3] - unit.bbox[1]
    count = max(len(row) for row in CAPS)
    capacitors = []
    for row_index, names in enumerate(CAPS):
        top = -(row_index * (unit_height + CAP_GAP))
        for column, name in enumerate(names):
            x = (column - (count - 1) / 2) * (unit_width + CAP_GAP) - (unit.bbox[0] + unit.bbox[2]) / 2
            part = parts[name]
            if part.key != unit.key:
                raise LayoutError(f"{name}: every capacitor unit must match {CAPS[0][0]}")
            capacitors.append(Placed(part, x, top - unit.bbox[3], False, by_name[name].nets, name))

    # rows placed about the axis, still at y = 0
    rows = []
    tails = len(ROWS) - len(TAIL_ROWS)
    for index, names in enumerate(ROWS):
        row, left, right = place_row(parts, names, 0.0, centred=index >= tails)
        height = max(parts[name].bbox[3] - parts[name].bbox[1] for name, *_ in row)
        rows.append(([Placed(parts[name], x, offset, mirrored, by_name[name].nets, name)
                      for name, x, offset, mirrored in row], height))
    width = 2 * max(max(abs(item.outline()[0]), abs(item.outline()[2])) for row, _ in rows for item in row)
    tap = draw_tap(kit, snap(width + 4.0))
    tap_height = tap.bbox[3] - tap.bbox[1]

    # the stack from the capacitors up: channel 0, tap, row 0, tap, row 1, channel 1,
    # row 2, tap, row 3, channel 2, ... and a tap on top; a row's risers reach only
    # the channel beside it, and a tap's the channel under its lower row
    sequence = [("channel", 0), ("tap", 0), ("row", 0, 0)]
    channel = 0
    for index in range(1, len(rows)):
        if index % 2:
            sequence += [("tap", channel), ("row", index, channel + 1)]
            channel += 1
            sequence.append(("channel", channel))
        else:
            sequence.append(("row", index, channel))
    sequence.append(("tap", channel))

    nets = {number: set() for number in range(channel + 1)}
    nets[0] |= {net for item in capacitors for net in item.nets}
    for entry in sequence:
        if entry[0] == "row":
            nets[entry[2]] |= {pin.net for item in rows[entry[1]][0] for pin in pins_of(item)}
        elif entry[0] == "tap":
            nets[entry[1]].add("gnd")
    sequence = even_tails(sequence, tails, nets, tap_height)

    items, routed, channels = list(capacitors), [], {}
    routed += [(pin, 0) for item in capacitors for pin in pins_of(item)]
    y, bases = 0.0, {}
    for entry in sequence:
        if entry[0] == "channel":
            channels[entry[1]], y = tracks_for(nets[entry[1]], y)
        elif entry[0] == "tap":
            y += TAP_GAP
            item = Placed(tap, snap(-(tap.bbox[0] + tap.bbox[2]) / 2), snap(y - tap.bbox[1]), False, ["gnd"], f"tap{len(items)}")
            items.append(item)
            routed += [(pin, entry[1]) for pin in pins_of(item)]
            y += tap_height + TAP_GAP
        elif entry[0] == "space":
            y += entry[1]
        else:
            y = snap(y)
            bases[entry[1]] = y
            row, height = rows[entry[1]]
            for item in row:
                item.x, item.y = snap(item.x), snap(item.y + y)
                items.append(item)
                routed += [(pin, entry[2]) for pin in pins_of(item)]
            y += height

    pitches = [bases[index + 1] - bases[index] for index in range(tails, len(rows) - 1)]
    if max(pitches) - min(pitches) > GRID + 1e-9:
        raise LayoutError("tail rows at pitches " + " ".join(f"{pitch:.3f}" for pitch in pitches) + " um")

    # risers, narrowest choice first
    single = [net for net in {pin.net for pin, _ in routed}
              if sum(pin.net == net for pin, _ in routed) < 2 and net.upper() not in PORTS]
    if single:
        raise LayoutError("nets with a single pin: " + " ".join(sorted(single)))
    columns = Columns()
    for pin, number in sorted(routed, key=lambda entry: entry[0].x1 - entry[0].x0):
        columns.take(pin, channels[number][pin.net][0])

    # trunks join a net's tracks in several channels: across the rows where a
    # column is free within the net's own span, else beside the rows on the side
    # where most of its pins lie
    reach = width / 2 + 3.0
    trunks = []
    for net in sorted({pin.net for pin, _ in routed}):
        used = sorted({number for pin, number in routed if pin.net == net})
        if len(used) < 2:
            continue
        low, high = channels[used[0]][net][0], channels[used[-1]][net][0]
        xs = [pin.x for pin, _ in routed if pin.net == net]
        centre = sum(xs) / len(xs)
        sides = [(-reach - 60.0, -reach, -reach), (reach, reach + 60.0, reach)]
        if centre > 0:
            sides.reverse()
        for x0, x1, start in [(min(xs), max(xs), centre)] + sides:
            trunk = Pin(net, None, x0, x1, low, f"trunk of {net}")
            try:
                columns.take(trunk, high, start=start)
            except LayoutError:
                continue
            trunks.append((trunk, used, high))
            break
        else:
            raise LayoutError(f"no room for the trunk of {net}")

    wiring = []
    for pin, number in routed:
        stack(wiring, pin)
        target = channels[number][pin.net][0]
        add(wiring, M3, pin.x - RISER / 2, min(pin.y, target) - RISER / 2, pin.x + RISER / 2, max(pin.y, target) + RISER / 2)
        add(wiring, VIA3, pin.x - VIA / 2, target - VIA / 2, pin.x + VIA / 2, target + VIA / 2)
    for trunk, used, high in trunks:
        add(wiring, M3, trunk.x - RISER / 2, trunk.y - RISER / 2, trunk.x + RISER / 2, high + RISER / 2)
        for number in used:
            centre = channels[number][trunk.net][0]
            add(wiring, VIA3, trunk.x - VIA / 2, centre - VIA / 2, trunk.x + VIA / 2, centre + VIA / 2)

    labels = []
    for number, tracks in sorted(channels.items()):
        for net, (centre, thickness) in tracks.items():
            xs = [pin.x for pin, used in routed if used == number and pin.net == net]
            xs += [trunk.x for trunk, used, _ in trunks if trunk.net == net and number in used]
            corners = (min(xs) - 0.6, centre - thickness / 2, max(xs) + 0.6, centre + thickness / 2)
            add(wiring, M4, *corners)
            if net.upper() in PORTS and net.upper() not in {label[0] for label in labels}:
                add(wiring, M4_PIN, *corners)
                labels.append((net.upper(), min(xs) - 0.3, centre))
    missing = [port for port in PORTS if port not in {label[0] for label in labels}]
    if missing:
        raise LayoutError("ports with no track: " + " ".join(missing))
    return items, wiring, labels


def centroids(items, groups=GROUPS):
    """Rows (group, member, devices, x, y, dx, dy) of the weighted centroids of each
    group's members and their offsets from the group's first member, in um."""
    found = []
    for group, members in groups:
        reference = None
        for member, patterns in members:
            chosen = [item for item in items if any(fnmatch.fnmatchcase(item.name, pattern) for pattern in patterns)]
            if not chosen:
                raise LayoutError(f"centroid group {group}, {member}: no device matches {' '.join(patterns)}")
            weight = sum(item.part.weight for item in chosen)
            points = [item.point(*item.part.centre) for item in chosen]
            x = sum(point[0] * item.part.weight for point, item in zip(points, chosen)) / weight
            y = sum(point[1] * item.part.weight for point, item in zip(points, chosen)) / weight
            reference = reference or (x, y)
            found.append((group, member, len(chosen), x, y, x - reference[0], y - reference[1]))
    return found


def centroid_table(rows):
    lines = ["| Group | Member | Count | x (um) | y (um) | Offset x (um) | Offset y (um) |",
             "|---|---|---|---|---|---|---|"]
    for group, member, count, x, y, dx, dy in rows:
        x, y, dx, dy = (round(value, 3) + 0.0 for value in (x, y, dx, dy))
        lines.append(f"| {group} | {member} | {count} | {x:.3f} | {y:.3f} | {dx:.3f} | {dy:.3f} |")
    return "\n".join(lines)


def write_gds(items, wiring, labels, path, top="kq_core"):
    import gdstk

    library = gdstk.Library(top, unit=1e-6, precision=1e-9)
    cells = {}
    for item in items:
        if item.part.key not in cells:
            cell = gdstk.Cell(item.part.key)
            for layer, points in item.part.polygons:
                if len(layer) == 3:
                    cell.add(gdstk.Label(layer[2], points[0], layer=layer[0], texttype=layer[1]))
                else:
                    cell.add(gdstk.Polygon(points, layer=layer[0], datatype=layer[1]))
            cells[item.part.key] = cell
            library.add(cell)
    main = gdstk.Cell(top)
    for item in items:
        # x mirror is a reflection about x followed by a half turn
        main.add(gdstk.Reference(cells[item.part.key], (snap(item.x), snap(item.y)),
                                 rotation=math.pi if item.mirrored else 0, x_reflection=item.mirrored))
    for (layer, datatype), points in wiring:
        main.add(gdstk.Polygon(points, layer=layer, datatype=datatype))
    for text, x, y in labels:
        main.add(gdstk.Label(text, (snap(x), snap(y)), layer=M4_PIN[0], texttype=M4_PIN[1]))
    library.add(main)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    library.write_gds(str(partial))
    os.replace(partial, path)
    return library


def write_png(gds, path, top="kq_core"):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(path), 900, 900)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, default=ROOT / "cells/kq_core.spice")
    parser.add_argument("--gds", type=Path, default=ROOT / "build/gds/kq_core.gds")
    parser.add_argument("--png", type=Path, default=ROOT / "doc/figures/kq_core_layout.png")
    parser.add_argument("--scratch", type=Path, default=ROOT / "build/layout/tmp")
    args = parser.parse_args(argv)
    try:
        items, wiring, labels = build(args.netlist, args.scratch)
        table = centroids(items)
        library = write_gds(items, wiring, labels, args.gds)
        write_png(args.gds, args.png)
    except LayoutError as error:
        print(f"kq_core layout: {error}", file=sys.stderr)
        return 1
    top = [cell for cell in library.top_level()][0]
    x0, y0 = top.bounding_box()[0]
    x1, y1 = top.bounding_box()[1]
    print(f"wrote {args.gds} ({x1 - x0:.1f} x {y1 - y0:.1f} um, {len(items)} devices and taps) and {args.png}")
    print(centroid_table(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())

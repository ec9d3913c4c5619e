"""Writes small layouts that each break or just keep one of the rules of layout/rules.py.

The layouts are written when the tests run, into a folder under build/, and are not committed.
"""

from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}

TOP = "case"


def two_lines(layer, width, space, run):
    return [(METAL[layer], (0, 0, run, width)), (METAL[layer], (0, width + space, run, 2 * width + space))]


def notch(width, gap, depth):
    # one polygon, a U whose arms face each other across the gap
    arm = width
    points = [(0, 0), (2 * arm + gap, 0), (2 * arm + gap, depth), (arm + gap, depth), (arm + gap, width),
              (arm, width), (arm, depth), (0, depth)]
    return [(METAL["Metal1"], points)]


def tie_and_strip(left, right, height=2.0, in_well=False):
    shapes = [(ACTIV, (-2, 0, 0, height)), (PSD, (-2.3, -0.3, 0.3, height + 0.3)),
              (ACTIV, (left, 0, right, height))]
    if in_well:
        shapes.append((NWELL, (left - 1, -1, right + 1, height + 1)))
    return shapes


def diagonal(offset):
    # A tie at the origin and a 1 um n+ square whose far corner lies offset + 1 um away on each
    # axis. At offset 14 that corner is 21.2 um away, which a square halo would still accept.
    return [(ACTIV, (-2, -2, 0, 0)), (PSD, (-2.3, -2.3, 0.3, 0.3)),
            (ACTIV, (offset, offset, offset + 1, offset + 1))]


# name: (shapes, rules expected to fire)
CASES = {
    "metal1_wide_close": (two_lines("Metal1", 0.5, 0.18, 2.0), ["Metal1 wide spacing"]),
    "metal1_wide_clear": (two_lines("Metal1", 0.5, 0.22, 2.0), []),
    "metal1_short_run": (two_lines("Metal1", 0.5, 0.18, 1.0), []),
    "metal1_narrow": (two_lines("Metal1", 0.3, 0.18, 5.0), []),
    "metal1_notch": (notch(0.5, 0.2, 3.0), ["Metal1 wide spacing"]),
    "metal2_wide_close": (two_lines("Metal2", 0.5, 0.22, 2.0), ["Metal2 wide spacing"]),
    "metal3_wide_clear": (two_lines("Metal3", 0.5, 0.24, 2.0), []),
    "metal2_plate_close": (two_lines("Metal2", 11.0, 0.5, 12.0), ["Metal2 wide spacing"]),
    "metal2_plate_clear": (two_lines("Metal2", 11.0, 0.6, 12.0), []),
    "metal5_plate_short": (two_lines("Metal5", 11.0, 0.5, 9.0), []),
    "topmetal2_close": (two_lines("TopMetal2", 6.0, 4.0, 60.0), ["TopMetal2 wide spacing"]),
    "topmetal2_short": (two_lines("TopMetal2", 6.0, 4.0, 40.0), []),
    "topmetal2_clear": (two_lines("TopMetal2", 6.0, 5.0, 60.0), []),
    "lub_far_end": (tie_and_strip(10.0, 50.0), ["LU.b"]),
    "lub_near": (tie_and_strip(10.0, 19.5), []),
    "lub_in_nwell": (tie_and_strip(30.0, 50.0, in_well=True), []),
    "lub_diagonal_far": (diagonal(14.0), ["LU.b"]),
    "lub_diagonal_near": (diagonal(13.0), []),
}


def write_case(folder, name):
    shapes, _ = CASES[name]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    for layer, geometry in shapes:
        index = layout.layer(*layer)
        if len(geometry) == 4 and not isinstance(geometry[0], tuple):
            cell.shapes(index).insert(db.DBox(*geometry))
        else:
            cell.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in geometry]))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def write_all(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return {name: write_case(folder, name) for name in CASES}

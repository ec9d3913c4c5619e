"""Latch-up reach (LU.b) and wide-metal spacing, measured on a GDS without shielding.

The kit's deck asks LU.b only whether an n+ shape touches the halo of a tie, and checks
the wide-metal spacing with shielding, so both are measured here again.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH_UM = 20.0
# The halo is the tie grown by an inscribed polygon, so it never reaches past 20 um and
# falls short by at most 20 um (1 - cos(pi/sides)), 24 nm at 64 sides.
HALO_SIDES = 64


@dataclass(frozen=True)
class SpacingRule:
    layer: str
    wider_than_um: float
    run_above_um: float
    space_um: float


SPACING_RULES = (
    SpacingRule("Metal1", 0.3, 1.0, 0.22),
    SpacingRule("Metal1", 10.0, 10.0, 0.6),
    *(rule for name in ("Metal2", "Metal3", "Metal4", "Metal5")
      for rule in (SpacingRule(name, 0.39, 1.0, 0.24), SpacingRule(name, 10.0, 10.0, 0.6))),
    SpacingRule("TopMetal2", 5.0, 50.0, 5.0),
)


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    box: db.DBox
    text: str

    def __str__(self):
        return (f"{self.rule}: {self.text} at ({self.box.left:.3f}, {self.box.bottom:.3f}) to "
                f"({self.box.right:.3f}, {self.box.top:.3f}) um")


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({error})") from None
    if not layout.has_cell(top_name):
        raise RuleError(f"{path}: no cell named {top_name}")
    cell = layout.cell(top_name)
    if cell.bbox().empty():
        raise RuleError(f"{path}: cell {top_name} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def halo(radius_dbu):
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / HALO_SIDES)),
                       round(radius_dbu * math.sin(2 * math.pi * k / HALO_SIDES)))
              for k in range(HALO_SIDES)]
    return db.Polygon(points)


def latchup_reach(layout, cell):
    """Parts of n+ active outside NWell that lie over 20 um from every substrate tie."""
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)
    n_plus = activ - psd - region(layout, cell, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell
    if n_plus.is_empty():
        return []
    reach = db.Region()
    reach_dbu = round(TIE_REACH_UM / layout.dbu)
    # minkowski_sum of a polygon with the halo includes the polygon's own area
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(halo(reach_dbu), False))
    reach.merge()
    far = n_plus - reach
    return [Violation("LU.b", part.bbox().to_dtype(layout.dbu),
                      f"n+ active over {TIE_REACH_UM:g} um from any substrate tie")
            for part in far.each()]


def wide_spacing(layout, cell, rule):
    metal = region(layout, cell, METALS[rule.layer])
    if metal.is_empty():
        return []
    dbu = layout.dbu
    half = round(rule.wider_than_um / 2 / dbu)
    # opening by half the width keeps exactly the parts wider than the rule's width
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    pairs = wide.separation_check(metal, round(rule.space_um / dbu), False, db.Metrics.Projection,
                                  None, round(rule.run_above_um / dbu) + 1, None, False)
    seen, found = set(), []
    for pair in pairs.each():
        box = pair.bbox()
        key = (box.left, box.bottom, box.right, box.top)
        if key in seen:
            continue
        seen.add(key)
        run = min(pair.first.length(), pair.second.length()) * dbu
        found.append(Violation(
            f"{rule.layer} wide spacing",
            box.to_dtype(dbu),
            f"{pair.distance() * dbu:.3f} um beside a line wider than {rule.wider_than_um:g} um "
            f"over {run:.2f} um, under {rule.space_um:g} um"))
    return found


def check(path, top_name):
    layout, cell = load(path, top_name)
    found = latchup_reach(layout, cell)
    for rule in SPACING_RULES:
        found += wide_spacing(layout, cell, rule)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="LU.b reach and wide-metal spacing of a GDS cell, without shielding")
    parser.add_argument("gds")
    parser.add_argument("top")
    arguments = parser.parse_args(argv)
    try:
        found = check(arguments.gds, arguments.top)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for violation in found:
        print(violation)
    layers = ", ".join(dict.fromkeys(rule.layer for rule in SPACING_RULES))
    if found:
        print(f"rules: {len(found)} violations in {arguments.top}")
        return 1
    print(f"rules: {arguments.top} clean (LU.b; wide spacing on {layers})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-line spacing of an IHP SG13G2 GDS."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# kit layers, (layer, datatype) as in sg13g2.lyp
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LAYER_NAMES = {
    ACTIV: "Activ", CONT: "Cont", NSD_BLOCK: "nSD.block", PSD: "pSD", IND: "IND", NWELL: "NWell",
    METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4", METAL5: "Metal5",
    TOPMETAL2: "TopMetal2",
}

# a layout with none of these has nothing to measure
MEASURED_LAYERS = (ACTIV, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2)

LU_B_LIMIT_UM = 20.0

# 128 vertices keep the polygonal disk within 0.03% of the true radius
DISK_VERTICES = 128


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: tuple
    width_um: float
    run_um: float
    limit_um: float


SPACING_RULES = [
    SpacingRule("space_metal1_wide_um", METAL1, 0.3, 1.0, 0.22),
    SpacingRule("space_metal1_wide10_um", METAL1, 10.0, 10.0, 0.6),
    *[rule
      for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))
      for rule in (SpacingRule(f"space_metal{number}_wide_um", layer, 0.39, 1.0, 0.24),
                   SpacingRule(f"space_metal{number}_wide10_um", layer, 10.0, 10.0, 0.6))],
    SpacingRule("space_topmetal2_wide_um", TOPMETAL2, 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    """A GDS that cannot be measured."""


@dataclass
class Result:
    name: str
    limit_um: float
    value_um: float = None
    bound: str = "="
    where: tuple = None
    failed: bool = False
    reason: str = ""

    def line(self):
        limit = f"(limit {self.limit_um:g})"
        if self.value_um is None:
            verdict = "violated" if self.failed else "not applicable"
            return f"{self.name} {verdict}: {self.reason} {limit}"
        text = f"{self.name} {self.bound} {self.value_um:.3f} {limit}"
        if self.where is not None:
            text += f" at {self.where[0]:.3f}, {self.where[1]:.3f}"
        if self.reason:
            text += f", {self.reason}"
        return text


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no such file: {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise LayoutError(f"{path} has several top cells ({names}), name one with --cell")
        cell = tops[0]

    regions = {}
    for layer in LAYER_NAMES:
        index = layout.find_layer(*layer)
        region = db.Region()
        if index is not None and index >= 0:
            region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        regions[layer] = region

    if all(regions[layer].is_empty() for layer in MEASURED_LAYERS):
        names = ", ".join(LAYER_NAMES[layer] for layer in MEASURED_LAYERS)
        raise LayoutError(f"cell {cell.name} of {path} has no shapes on any of {names}")

    return layout.dbu, regions


def centre(box, dbu):
    point = box.center()
    return (point.x * dbu, point.y * dbu)


def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * step / DISK_VERTICES)),
                       round(radius * math.sin(2 * math.pi * step / DISK_VERTICES)))
              for step in range(DISK_VERTICES)]
    return db.Polygon(points)


def lu_b(regions, dbu):
    result = Result("lu_b_um", LU_B_LIMIT_UM)
    activ = regions[ACTIV]
    nwell = regions[NWELL]

    # N+ outside the well and contacted ties
    nplus = activ - regions[PSD] - regions[NSD_BLOCK] - nwell
    ties = ((activ & regions[PSD]) - nwell).overlapping(regions[CONT])
    if nplus.is_empty():
        result.reason = "no N+ Activ outside NWell"
        return result
    if ties.is_empty():
        result.failed = True
        result.reason = "N+ Activ outside NWell but no contacted substrate tie"
        return result

    def uncovered(radius):
        return nplus - ties.minkowski_sum(disk(radius))

    # smallest tie halo that covers every part of N+
    low = 0
    high = int(math.ceil((nplus + ties).bbox().perimeter() * 0.51)) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle

    result.value_um = high * dbu
    if low > 0:
        farthest = next(uncovered(low).each())
        result.where = centre(farthest.bbox(), dbu)
    result.failed = high > round(LU_B_LIMIT_UM / dbu)
    return result


def wide_spacing(rule, regions, dbu):
    result = Result(rule.name, rule.limit_um)
    layer_name = LAYER_NAMES[rule.layer]
    metal = regions[rule.layer]
    if rule.layer == TOPMETAL2:
        metal = metal - regions[IND]
    if metal.is_empty():
        result.reason = f"no {layer_name} shapes"
        return result

    # parts of the metal wider than the threshold
    half_width = round(rule.width_um / dbu / 2)
    wide = metal.sized(-half_width).sized(half_width)
    if wide.is_empty():
        result.reason = f"no {layer_name} line wider than {rule.width_um:g} um"
        return result

    # Shielding stays off, because the metal edge that coincides with the wide part would
    # hide a notch between the wide part and an arm of the same polygon.
    window = 2 * round(rule.limit_um / dbu)
    pairs = metal.separation_check(wide, window, False, db.Region.Projection, None,
                                   round(rule.run_um / dbu) + 1, None, False)
    if pairs.is_empty():
        result.value_um = window * dbu
        result.bound = ">"
        result.reason = f"no neighbour with a run above {rule.run_um:g} um"
        return result

    closest = min(pairs, key=lambda pair: pair.distance())
    result.value_um = closest.distance() * dbu
    result.where = centre(closest.bbox(), dbu)
    result.failed = closest.distance() < round(rule.limit_um / dbu)
    return result


def measure(regions, dbu):
    return [lu_b(regions, dbu)] + [wide_spacing(rule, regions, dbu) for rule in SPACING_RULES]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-line spacing on a GDS.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to measure when the file has several top cells")
    arguments = parser.parse_args(argv)

    try:
        dbu, regions = load(arguments.gds, arguments.cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        print("fail: layout not measured")
        return 2

    results = measure(regions, dbu)
    for result in results:
        print(result.line())

    failed = [result.name for result in results if result.failed]
    if failed:
        print(f"fail: {', '.join(failed)}")
        return 1
    print("pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())

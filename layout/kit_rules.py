#!/usr/bin/env python3
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LU_B_REACH = 20.0
CIRCLE_POINTS = 256

# rule, layer, line wider than, parallel run longer than, least space (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{index}.{letter}", f"Metal{index}", width, run, space)
    for index in range(2, 6)
    for letter, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    # held inside IND regions too, where the kit's deck leaves it out, because the core draws no inductor
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

LAYER_NAMES = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "Cont.drawing"] + sorted(
    {f"{layer}.drawing" for _, layer, _, _, _ in WIDE_SPACING})


class CannotMeasure(Exception):
    pass


def default_layer_file():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    within = Path("libs.tech", "klayout", "tech", "sg13g2.lyp")
    candidates = [pdk_root / "ihp-sg13g2" / within, pdk_root / within]
    return next((path for path in candidates if path.is_file()), candidates[0])


def read_layer_numbers(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CannotMeasure(f"cannot read the layer properties {path}: {error}")
    numbers = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name in LAYER_NAMES and source:
            try:
                layer, datatype = source.split("@")[0].split("/")
                numbers[name] = (int(layer), int(datatype))
            except ValueError:
                raise CannotMeasure(f"{path} gives {name} as {source!r}, not as layer/datatype")
    missing = [name for name in LAYER_NAMES if name not in numbers]
    if missing:
        raise CannotMeasure(f"{path} does not define {', '.join(missing)}")
    return numbers


def read_cell(gds, cell_name):
    if not Path(gds).is_file():
        raise CannotMeasure(f"{gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CannotMeasure(f"cannot read {gds}: {error}")
    cell = layout.cell(cell_name)
    if cell is None or not cell.is_top():
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise CannotMeasure(f"{gds} has no top cell {cell_name} (top cells: {tops})")
    return layout, cell


def flat_region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def measure_latchup(regions, dbu):
    activ, psd = regions["Activ.drawing"], regions["pSD.drawing"]
    nwell = regions["NWell.drawing"]

    # N+ outside a well is Activ that neither pSD nor nSD.block covers and that lies outside NWell.
    # An npn13G2 collector contact and an nMOS are such areas, while an ntap1 sits inside its NWell.
    # rppd, rsil and cap_cmim draw no Activ. PWell.block is not read, because N+ there still sits on
    # the p substrate.
    n_plus = (activ - psd - regions["nSD.block"] - nwell).merged()
    if n_plus.is_empty():
        print("LU.b: no N+ area outside a well")
        return []

    # A substrate tie is pSD Activ outside NWell with a Cont on it, such as a ptap1. The uncontacted
    # pSD ring that npn13G2 draws does not count, and neither does pMOS diffusion in its NWell.
    ties = ((activ & psd) - nwell).merged().overlapping(regions["Cont.drawing"])

    # the circle is inscribed, so a point that it reaches is within the distance
    radius = LU_B_REACH / dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
        for step in range(CIRCLE_POINTS)])
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()

    far = (n_plus - reach).merged()
    return [f"LU.b: N+ area outside a well more than {LU_B_REACH:g} um from a substrate tie at "
            f"{place(polygon.bbox(), dbu)}" for polygon in far.each()]


def measure_wide_spacing(regions, dbu):
    violations = []
    for rule, layer, width, run, space in WIDE_SPACING:
        metal = regions[f"{layer}.drawing"]
        if metal.is_empty():
            continue
        half_width = round(width / dbu / 2)
        wide = metal.sized(-half_width).sized(half_width) & metal
        if wide.is_empty():
            continue

        # min_projection is inclusive, so one unit is added to make the run strictly longer
        run_units = round(run / dbu)
        pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None, run_units + 1, None)
        for pair in pairs.each():
            beside_wide = max((db.Edges([edge]) & wide).length() for edge in (pair.first, pair.second))
            if beside_wide <= run_units:
                continue
            violations.append(
                f"{rule}: {layer} space {pair.distance() * dbu:.3f} um beside a line wider than {width:g} um "
                f"over a run of {beside_wide * dbu:.3f} um, needs {space:g} um, at {place(pair.bbox(), dbu)}")
    return violations


def main():
    parser = argparse.ArgumentParser(description="measure LU.b and the wide-metal spacing of SG13G2 on a GDS")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--layers", default=default_layer_file(), help="the PDK's KLayout layer properties (.lyp)")
    arguments = parser.parse_args()

    # exit 1 on a violation, 2 when the layout cannot be measured
    try:
        numbers = read_layer_numbers(arguments.layers)
        layout, cell = read_cell(arguments.gds, arguments.cell)
        regions = {name: flat_region(layout, cell, number) for name, number in numbers.items()}
        # every drawn circuit has Activ and Metal1, so a cell without them is a wrong file, cell or layer map
        for needed in ("Activ.drawing", "Metal1.drawing"):
            if regions[needed].is_empty():
                raise CannotMeasure(f"{arguments.cell} has no {needed} {numbers[needed][0]}/{numbers[needed][1]}")
    except CannotMeasure as error:
        print(f"kit rules: cannot measure: {error}")
        return 2

    violations = measure_latchup(regions, layout.dbu) + measure_wide_spacing(regions, layout.dbu)
    for violation in violations:
        print(violation)
    print(f"kit rules: {len(violations)} violation{'' if len(violations) == 1 else 's'}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())

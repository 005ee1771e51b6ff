# Run as `klayout -zz -r tests/cases/wiring_layouts.py -rd out=FOLDER` with KLAYOUT_PATH set to the
# PDK's libs.tech/klayout, because the input-stage cases need the SG13_dev library of the application.
from pathlib import Path

import klayout.db as db

TOP = "wiring_case"

# layer numbers of the PDK's layer table, typed in so that the tests do not share the script's reading
LAYERS = {
    "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134,
    "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut size, space and enclosure of each via between a metal and the next
CUTS = {
    "Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05), "Via3": (0.19, 0.29, 0.05),
    "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 0.5),
}
VIA_NAMES = list(CUTS)

# a pin is a strip of this depth across the end of a line
PIN_DEPTH = 0.5

STRIP_LENGTH = 50.0
STRIP_WIDTH = {"Metal1": 1.0, "Metal2": 1.0, "Metal3": 1.0, "Metal4": 1.0, "Metal5": 1.0,
               "TopMetal1": 2.0, "TopMetal2": 2.0}

# input-stage cases, in um
EMITTER_WIDTH = 1.49
EMITTER_LENGTH = 15.0
LONG_EMITTER_LENGTH = 30.0
RETURN_LENGTH = 4.0

CASES = {}


def shape(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(LAYERS[layer], 0)).insert(db.DBox(x1, y1, x2, y2))


def pin(layout, cell, layer, name, x1, y1, x2, y2, text=True):
    cell.shapes(layout.layer(LAYERS[layer], 2)).insert(db.DBox(x1, y1, x2, y2))
    if text:
        cell.shapes(layout.layer(LAYERS[layer], 25)).insert(db.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


def cuts(layout, cell, via, x1, y1, x2, y2):
    side, space, enclosure = CUTS[via]
    starts = []
    for low, high in ((x1, x2), (y1, y2)):
        room = high - low - 2 * enclosure
        count = int((room + space + 1e-9) // (side + space))
        spare = room - (count * side + (count - 1) * space)
        starts.append((round(low + enclosure + spare / 2, 3), count))
    (x0, columns), (y0, rows) = starts
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * (side + space), y0 + row * (side + space)
            shape(layout, cell, via, x, y, x + side, y + side)
    return columns * rows


def stack(layout, cell, bottom, top, x1, y1, x2, y2):
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high + 1):
        shape(layout, cell, METALS[index], x1, y1, x2, y2)
    for index in range(low, high):
        cuts(layout, cell, VIA_NAMES[index], x1, y1, x2, y2)


def register(name):
    def add(draw):
        CASES[name] = draw
        return draw
    return add


# strips on one metal, a pin at each end

def strip(metal):
    def draw(layout, cell):
        width = STRIP_WIDTH[metal]
        length = STRIP_LENGTH + 2 * PIN_DEPTH
        shape(layout, cell, metal, 0, 0, length, width)
        pin(layout, cell, metal, "a", 0, 0, PIN_DEPTH, width)
        pin(layout, cell, metal, "b", length - PIN_DEPTH, 0, length, width)
    return draw


for metal in METALS:
    CASES[f"strip_{metal.lower()}"] = strip(metal)


# two metals in series through one array

@register("series_via1")
def series_via1(layout, cell):
    shape(layout, cell, "Metal1", 0, 0, 21, 1)
    shape(layout, cell, "Metal2", 20, 0, 41, 1)
    cuts(layout, cell, "Via1", 20, 0, 21, 1)
    pin(layout, cell, "Metal1", "a", 0, 0, 0.5, 1)
    pin(layout, cell, "Metal2", "b", 40.5, 0, 41, 1)


@register("series_topvia2")
def series_topvia2(layout, cell):
    shape(layout, cell, "TopMetal1", 0, 0, 26, 5)
    shape(layout, cell, "TopMetal2", 21, 0, 47, 5)
    cuts(layout, cell, "TopVia2", 21, 0, 26, 5)
    pin(layout, cell, "TopMetal1", "a", 0, 0, 0.5, 5)
    pin(layout, cell, "TopMetal2", "b", 46.5, 0, 47, 5)


# metal1 up to topmetal2 through every via, on a 2 um stack at x 20 to 22
@register("stack")
def full_stack(layout, cell):
    shape(layout, cell, "Metal1", 0, 0, 22, 2)
    stack(layout, cell, "Metal1", "TopMetal2", 20, 0, 22, 2)
    shape(layout, cell, "TopMetal2", 20, 0, 62, 2)
    pin(layout, cell, "Metal1", "a", 0, 0, 0.5, 2)
    pin(layout, cell, "TopMetal2", "b", 61.5, 0, 62, 2)


# pin b at both ends of a line, pin a in the middle
@register("parallel")
def parallel(layout, cell):
    shape(layout, cell, "Metal1", 0, 0, 41, 1)
    pin(layout, cell, "Metal1", "b", 0, 0, 0.5, 1)
    pin(layout, cell, "Metal1", "b", 40.5, 0, 41, 1)
    pin(layout, cell, "Metal1", "a", 20.25, 0, 20.75, 1)


# a corner of 1 um lines, each arm 1.5 squares beside the corner square
@register("corner")
def corner(layout, cell):
    shape(layout, cell, "Metal1", 0, 0, 3, 1)
    shape(layout, cell, "Metal1", 2, 0, 3, 3)
    pin(layout, cell, "Metal1", "a", 0, 0, 0.5, 1)
    pin(layout, cell, "Metal1", "b", 2, 2.5, 3, 3)


# pin b 9.25 and 30.25 squares from pin a, drawn in both orders and mirrored
def worst(far_first, mirrored):
    def draw(layout, cell):
        def x(value):
            return 41 - value if mirrored else value

        shape(layout, cell, "Metal1", 0, 0, 41, 1)
        pin(layout, cell, "Metal1", "a", min(x(9.75), x(10.25)), 0, max(x(9.75), x(10.25)), 1)
        near = (min(x(0), x(0.5)), 0, max(x(0), x(0.5)), 1)
        far = (min(x(40.5), x(41)), 0, max(x(40.5), x(41)), 1)
        for box in (far, near) if far_first else (near, far):
            pin(layout, cell, "Metal1", "b", *box)
    return draw


CASES["worst_far_first"] = worst(True, False)
CASES["worst_far_last"] = worst(False, False)
CASES["worst_mirrored"] = worst(False, True)


# faults of the labels and nets

@register("label_without_pin")
def label_without_pin(layout, cell):
    strip("Metal1")(layout, cell)
    cell.shapes(layout.layer(LAYERS["Metal1"], 25)).insert(db.DText("c", 25.0, 0.5))


@register("pin_off_metal")
def pin_off_metal(layout, cell):
    strip("Metal1")(layout, cell)
    pin(layout, cell, "Metal1", "c", 25, 5, 26, 6)


@register("two_nets")
def two_nets(layout, cell):
    shape(layout, cell, "Metal1", 0, 0, 20, 1)
    shape(layout, cell, "Metal1", 21, 0, 41, 1)
    pin(layout, cell, "Metal1", "a", 0, 0, 0.5, 1)
    pin(layout, cell, "Metal1", "b", 40.5, 0, 41, 1)


# via arrays on metal1 and metal2 that do not overlap, so the lines are not joined
@register("via_beside")
def via_beside(layout, cell):
    shape(layout, cell, "Metal1", 0, 0, 21, 1)
    shape(layout, cell, "Metal2", 22, 0, 43, 1)
    cuts(layout, cell, "Via1", 21, 0, 22, 1)
    pin(layout, cell, "Metal1", "a", 0, 0, 0.5, 1)
    pin(layout, cell, "Metal2", "b", 42.5, 0, 43, 1)


# a line with a 45 degree end
@register("diagonal")
def diagonal(layout, cell):
    strip("Metal1")(layout, cell)
    points = [db.DPoint(51, 0), db.DPoint(53, 2), db.DPoint(53, 3), db.DPoint(51, 1)]
    cell.shapes(layout.layer(LAYERS["Metal1"], 0)).insert(db.DPolygon(points))


# a small input stage of two q1 and two qr1, each emitter on a line of its own

def device(layout, cell, name, x, y, **parameters):
    variant = layout.create_cell(name, "SG13_dev", parameters)
    if variant is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(db.DPoint(x, y).to_itype(layout.dbu))))


def stage(emitter_length=EMITTER_LENGTH, rer1=True, emit_label=True, q1_joined=2, ret=False, rdeg=True):
    def draw(layout, cell):
        half = EMITTER_WIDTH / 2

        # q1 at x 0 and 10: emitters up to the emit bar, bases down to the base bar
        for index, x in enumerate((0.0, 10.0)):
            device(layout, cell, "npn13G2", x, 0, Nx=1)
            if index < q1_joined:
                shape(layout, cell, "Metal2", x - half, 0.77, x + half, 0.77 + emitter_length)
            shape(layout, cell, "Metal1", x - 0.975, -6.26, x + 0.975, -1.26)
        top = 0.77 + emitter_length
        shape(layout, cell, "Metal2", -half, top, 10 + half, top + 2)
        pin(layout, cell, "Metal2", "emit", -half, top, 10 + half, top + 2, text=emit_label)

        # base bar, up to the top plate of cb1 below it, and rb1 from ib at its left end
        shape(layout, cell, "Metal1", -8, -10.26, 10.975, -6.26)
        stack(layout, cell, "Metal1", "TopMetal1", 0, -10.26, 10, -6.26)
        shape(layout, cell, "TopMetal1", 0, -15.02, 10, -10.26)
        device(layout, cell, "cmim", 0, -25, w="10u", l="10u")
        device(layout, cell, "rppd", -8, -12, w="1u", l="4u")
        shape(layout, cell, "Metal1", -8, -32, -7, -12.13)

        # ib along the bottom and up the right side to the collectors of qr1
        shape(layout, cell, "Metal1", -8, -34, 61, -32)
        shape(layout, cell, "Metal1", 60, -34, 61, 3.25)
        shape(layout, cell, "Metal1", 39.075, 1.25, 61, 3.25)

        # qr1 at x 40 and 50, bases to rbr1, emitters up to rer1 and vss
        for x in (40.0, 50.0):
            device(layout, cell, "npn13G2", x, 0, Nx=1)
            shape(layout, cell, "Metal2", x - half, 0.77, x + half, 0.77 + EMITTER_LENGTH)
            shape(layout, cell, "Metal1", x - 0.975, -6.26, x + 0.975, -1.26)
        shape(layout, cell, "Metal1", 39.025, -8.26, 50.975, -6.26)
        device(layout, cell, "rppd", 44, -12, w="1u", l="4u")
        shape(layout, cell, "Metal1", 44, -32, 45, -12.13)
        bar = 0.77 + EMITTER_LENGTH
        shape(layout, cell, "Metal2", 40 - half, bar, 50 + half, bar + 2)
        shape(layout, cell, "Metal1", 43, bar, 47, 20.93)
        cuts(layout, cell, "Via1", 43, bar, 47, bar + 2)
        if rer1:
            device(layout, cell, "rsil", 43, 21, w="4u", l="3u")
        shape(layout, cell, "Metal1", 43, 24.07, 47, 28)
        pin(layout, cell, "Metal1", "vss", 43, 26, 47, 28)

        # ret pin, rdeg and the vssrf pin, as the redrawn block has them
        if ret:
            shape(layout, cell, "Metal1", 20, 26, 24, 30 - 0.07)
            pin(layout, cell, "Metal1", "ret", 20, 26, 24, 27)
            if rdeg:
                device(layout, cell, "rsil", 20, 30, w="4u", l="3u")
            shape(layout, cell, "Metal1", 20, 33.07, 24, 33.33 + RETURN_LENGTH)
            pin(layout, cell, "Metal1", "vssrf", 20, 33.33 + RETURN_LENGTH - 1, 24, 33.33 + RETURN_LENGTH)
    return draw


CASES["stage"] = stage()
CASES["stage_long_emitters"] = stage(emitter_length=LONG_EMITTER_LENGTH)
CASES["stage_without_rer1"] = stage(rer1=False)
CASES["stage_without_emit_label"] = stage(emit_label=False)
CASES["stage_with_open_emitter"] = stage(q1_joined=1)
CASES["stage_with_return"] = stage(ret=True)
CASES["stage_with_ret_without_rdeg"] = stage(ret=True, rdeg=False)


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        draw(layout, layout.create_cell(TOP))
        layout.write(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    write_cases(out)  # noqa: F821, set by klayout -rd out=FOLDER

# Run as `klayout -zz -r tests/cases/kit_rule_layouts.py -rd out=FOLDER` with KLAYOUT_PATH set to the
# PDK's libs.tech/klayout, because the PCell cases need the SG13_dev library of the application.
from collections import namedtuple
from pathlib import Path

import klayout.db as db

TOP = "kit_rules_case"

# layer numbers of the PDK's layer table, typed in so that the tests do not share the script's reading
LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "nSD.block": (7, 21), "NWell": (31, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}

# a case with a rule holds exactly one violation of it, at place (um), and one without must pass
Case = namedtuple("Case", "rule place draw")
CASES = {}


def shape(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def tie(layout, cell, x, y):
    shape(layout, cell, "Activ", x, y, x + 0.78, y + 0.78)
    shape(layout, cell, "pSD", x - 0.03, y - 0.03, x + 0.81, y + 0.81)
    shape(layout, cell, "Cont", x + 0.31, y + 0.31, x + 0.47, y + 0.47)
    shape(layout, cell, "Metal1", x + 0.14, y + 0.14, x + 0.64, y + 0.64)


def base(layout, cell):
    # an nMOS diffusion 3 um from a ptap, and a Metal1 strap
    shape(layout, cell, "Activ", 0, 0, 2, 1)
    tie(layout, cell, 5, 0)
    shape(layout, cell, "Metal1", 0, 2, 10, 2.16)


def gap(width, space, run, length, y=10.0):
    bottom = y + (length - run) / 2
    return (width, bottom, width + space, bottom + run)


def line_pair(layout, cell, layer, width, space, run, neighbour_width, length, y=10.0):
    # a line of width by length, with a neighbour of length run centred beside it
    shape(layout, cell, layer, 0, y, width, y + length)
    _, bottom, left, top = gap(width, space, run, length, y)
    shape(layout, cell, layer, left, bottom, left + neighbour_width, top)


def register(name, rule, draw, place=None):
    def draw_with_base(layout, cell):
        base(layout, cell)
        draw(layout, cell)
    CASES[name] = Case(rule, place, draw_with_base)


# LU.b against the ptap of the base, which spans x 5 to 5.78 and y 0 to 0.78
def n_plus(x1, y1, x2, y2, extra=None):
    def draw(layout, cell):
        shape(layout, cell, "Activ", x1, y1, x2, y2)
        if extra:
            extra(layout, cell)
    return draw


def uncontacted_ring(layout, cell):
    shape(layout, cell, "Activ", 58, 0, 59, 1)
    shape(layout, cell, "pSD", 57.9, -0.1, 59.1, 1.1)


def p_plus_in_well(layout, cell):
    tie(layout, cell, 58, 0)
    shape(layout, cell, "NWell", 57.5, -0.5, 59.5, 1.5)


def well(layout, cell):
    shape(layout, cell, "NWell", 59, -1, 62, 2)


register("clean", None, lambda layout, cell: None)
register("lu_b_inside", None, n_plus(24.78, 0, 25.78, 0.78))
register("lu_b_diagonal_inside", None, n_plus(5.78 + 13.63, 0.78 + 13.63, 5.78 + 14.13, 0.78 + 14.13))
register("lu_b_in_well", None, n_plus(60, 0, 61, 1, well))
register("lu_b", "LU.b", n_plus(26.28, 0, 27.28, 0.78), (26.28, 0, 27.28, 0.78))
register("lu_b_partly_far", "LU.b", n_plus(24.78, 0, 26.28, 0.78), (25.78, 0, 26.28, 0.78))
register("lu_b_diagonal", "LU.b", n_plus(20.28, 15.28, 20.78, 15.78), (20.28, 15.28, 20.78, 15.78))
register("lu_b_uncontacted_tie", "LU.b", n_plus(60, 0, 61, 1, uncontacted_ring), (60, 0, 61, 1))
register("lu_b_tie_in_well", "LU.b", n_plus(60, 0, 61, 1, p_plus_in_well), (60, 0, 61, 1))


# wide-metal spacing: least space S beside a line wider than W over a run longer than R
def pair(layer, width, space, run, neighbour_width, length):
    def draw(layout, cell):
        line_pair(layout, cell, layer, width, space, run, neighbour_width, length)
    return draw


def register_spacing(rule, layer, width, run, space, neighbour_width, violation_width, violation_run, length):
    name = f"{layer.lower()}_{rule.split('.')[1].lower()}"
    narrow = round(space - 0.01, 3)
    register(name, rule, pair(layer, violation_width, narrow, violation_run, neighbour_width, length),
             gap(violation_width, narrow, violation_run, length))
    register(f"{name}_space_inside", None, pair(layer, violation_width, space, violation_run, neighbour_width, length))
    register(f"{name}_width_inside", None, pair(layer, width, narrow, violation_run, neighbour_width, length))
    register(f"{name}_run_inside", None, pair(layer, violation_width, narrow, run, neighbour_width, length))


register_spacing("M1.e", "Metal1", 0.3, 1.0, 0.22, 0.2, 0.35, 1.5, 5.0)
register_spacing("M1.f", "Metal1", 10.0, 10.0, 0.6, 0.5, 12.0, 15.0, 20.0)
for index in range(2, 6):
    register_spacing(f"M{index}.e", f"Metal{index}", 0.39, 1.0, 0.24, 0.2, 0.44, 1.5, 5.0)
    register_spacing(f"M{index}.f", f"Metal{index}", 10.0, 10.0, 0.6, 0.5, 12.0, 15.0, 20.0)
register_spacing("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, 2.0, 6.0, 60.0, 70.0)

# TopMetal1 has no such rule, so a TopMetal2 violation drawn on it must pass
register("topmetal1_is_not_topmetal2", None, pair("TopMetal1", 6.0, 4.9, 60.0, 2.0, 70.0))


# the PDK's own devices, placed by their PCells
def pcell(layout, cell, name, x, y, **parameters):
    device = layout.create_cell(name, "SG13_dev", parameters)
    if device is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.DPoint(x, y).to_itype(layout.dbu))))


def pcell_circuit(layout, cell):
    pcell(layout, cell, "ptap1", 0, 0)
    pcell(layout, cell, "nmos", 3, 0, w="2u", l="0.13u", ng="2")
    pcell(layout, cell, "pmos", 3, 10, w="2u", l="0.13u", ng="2")
    pcell(layout, cell, "npn13G2", 12, 4, Nx=2)
    pcell(layout, cell, "rppd", 20, 0, w="1u", l="5u")
    pcell(layout, cell, "rsil", 24, 0, w="1u", l="5u")
    pcell(layout, cell, "ntap1", 30, 30, w="1u", l="1u")

    # two cap_cmim whose 13.2 um Metal5 plates are exactly 0.6 um apart
    pcell(layout, cell, "cmim", 40, 0, w="12u", l="12u")
    pcell(layout, cell, "cmim", 53.8, 0, w="12u", l="12u")


def pcell_npn_far_from_tie(layout, cell):
    pcell(layout, cell, "npn13G2", 0, 0, Nx=1)
    pcell(layout, cell, "ptap1", 30, 0)


CASES["pcell_circuit"] = Case(None, None, pcell_circuit)
CASES["pcell_npn_far_from_tie"] = Case("LU.b", (-0.925, 0.98, 0.925, 1.28), pcell_npn_far_from_tie)


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, case in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        case.draw(layout, layout.create_cell(TOP))
        layout.write(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    write_cases(out)  # noqa: F821, set by klayout -rd out=FOLDER

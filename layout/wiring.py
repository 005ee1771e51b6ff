#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

# the capacitance sums run on the system's python, which may lack the modules of the resistance
try:
    import klayout.db as db
    import numpy as np
    from scipy.sparse import coo_matrix
    from scipy.sparse.csgraph import connected_components
    from scipy.sparse.linalg import splu
except ImportError as error:
    MISSING = str(error)
else:
    MISSING = None

USAGE = """usage: wiring.py NETLIST NET [NET ...]
       wiring.py resistance GDS CELL FROM TO
       wiring.py budget GDS CELL [--instances N]"""

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
VALUE = re.compile(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([afpnu]?)(?:[fF])?$")

# typical sheet and via resistances of ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf (RPSQ, and RPV
# per cut of AREA): Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018 and TopMetal2 0.011 ohm per
# square, Via1 to Via4 9 ohm per 0.19 um cut, TopVia1 2.2 ohm per 0.42 um cut and TopVia2 1.1 ohm per
# 0.9 um cut
METALS = [
    ("Metal1", (8, 0), 0.110),
    ("Metal2", (10, 0), 0.088),
    ("Metal3", (30, 0), 0.088),
    ("Metal4", (50, 0), 0.088),
    ("Metal5", (67, 0), 0.088),
    ("TopMetal1", (126, 0), 0.018),
    ("TopMetal2", (134, 0), 0.011),
]

# name, layer, ohm per cut, cut area (um2), and the gap up to which cuts are merged into one array
VIAS = [
    ("Via1", (19, 0), 9.0, 0.0361, 0.3),
    ("Via2", (29, 0), 9.0, 0.0361, 0.3),
    ("Via3", (49, 0), 9.0, 0.0361, 0.3),
    ("Via4", (66, 0), 9.0, 0.0361, 0.3),
    ("TopVia1", (125, 0), 2.2, 0.1764, 0.5),
    ("TopVia2", (133, 0), 1.1, 0.81, 1.1),
]

PIN, TEXT = 2, 25
DEVICE_TEXT = (63, 0)
PLATE = "TopMetal1"
RESISTORS = {"rppd", "rsil", "rhigh"}

# Mesh cells are at most STEP and at least FLOOR um on a side, with ACROSS cells over the narrow side
# of a rectangle. Halving STEP and doubling ACROSS moved the figures of the core by under 0.3%.
STEP = 1.0
ACROSS = 4
FLOOR = 0.05

INSTANCES = 16
BUDGET = {
    "emitter_each": 4.0,
    "emitter_parallel": 0.5,
    "base_each": 8.0,
    "base_parallel": 1.0,
    "emitter_balance": 1.0,
    "base_balance": 200.0,
}


class CannotMeasure(Exception):
    pass


# extracted capacitance

def capacitance(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"cannot read the capacitance '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def wiring(lines, nets):
    totals = dict.fromkeys(nets, 0.0)
    seen = set()
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*+.":
            continue
        seen.update(words[1:3])
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"cannot read the line '{line.strip()}'")
        value = capacitance(words[3])
        for net in set(words[1:3]) & totals.keys():
            totals[net] += value
    missing = [net for net in nets if net not in seen]
    if missing:
        raise ValueError("no such net in the netlist: " + " ".join(missing))
    return totals


def capacitance_main(arguments):
    try:
        totals = wiring(Path(arguments[0]).read_text().splitlines(), arguments[1:])
    except (OSError, ValueError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    for net, value in totals.items():
        print(f"{net} = {value * 1e15:.1f} fF")
    return 0


# drawn shapes

def where(place):
    return f"({place[0]:.2f}, {place[1]:.2f}) um"


class Terminal:
    def __init__(self, name, layer, region, place, pinned=True):
        self.name = name
        self.layer = layer
        self.region = region
        self.place = place
        self.pinned = pinned

    def where(self):
        return where(self.place)


class Device:
    def __init__(self, kind, place, terminals):
        self.kind = kind
        self.place = place
        self.terminals = terminals


class Drawing:
    def __init__(self, gds, cell_name):
        if MISSING:
            raise CannotMeasure(MISSING)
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
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

        self.metals = {name: self.flat(number).merged() for name, number, _ in METALS}
        self.cuts = {name: self.flat(number) for name, number, *_ in VIAS}
        if all(region.is_empty() for region in self.metals.values()):
            raise CannotMeasure(f"{cell_name} has no metal")
        self.labels = self.read_labels()
        self.devices = self.read_devices()
        self.nets = []

    def flat(self, number):
        index = self.layout.find_layer(*number)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def read_labels(self):
        # pins of the cell itself, a text on a pin shape
        labels = {}
        for name, (layer, _), _ in METALS:
            pins = db.Region(self.cell.shapes(self.layout.layer(layer, PIN)))
            for datatype in (TEXT, PIN):
                for shape in self.cell.shapes(self.layout.layer(layer, datatype)).each():
                    if not shape.is_text():
                        continue
                    point = db.Point(shape.text.x, shape.text.y)
                    place = (point.x * self.dbu, point.y * self.dbu)
                    found = labels.setdefault(shape.text_string.lower(), [])
                    if any(other.layer == name and other.place == place for other in found):
                        continue
                    pin = pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
                    found.append(Terminal(shape.text_string, name, pin & self.metals[name], place, not pin.is_empty()))
        return labels

    def read_devices(self):
        devices = []
        instances = db.RecursiveInstanceIterator(self.layout, self.cell)
        while not instances.at_end():
            cell = self.layout.cell(instances.inst_cell().cell_index())
            kind = cell.basic_name()
            if cell.is_proxy() and (kind == "npn13G2" or kind == "cmim" or kind in RESISTORS):
                trans = instances.trans() * instances.inst_trans()
                origin = trans * db.Point(0, 0)
                place = (origin.x * self.dbu, origin.y * self.dbu)
                devices.append(Device(kind, place, self.device_terminals(cell, kind, trans, place)))
            instances.next()
        return devices

    def device_terminals(self, cell, kind, trans, place):
        terminals = []
        if kind == "cmim":
            number = next(number for name, number, _ in METALS if name == PLATE)
            plate = db.Region(cell.shapes(self.layout.layer(*number))).transformed(trans)
            terminals.append(Terminal("top", PLATE, plate & self.metals[PLATE], place))
            return terminals

        letters = []
        index = self.layout.find_layer(*DEVICE_TEXT)
        if index is not None:
            letters = [(db.Point(shape.text.x, shape.text.y), shape.text_string) for shape in cell.shapes(index).each()
                       if shape.is_text() and shape.text_string in ("C", "B", "E")]
        for name, (layer, _), _ in METALS:
            index = self.layout.find_layer(layer, PIN)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                box = shape.bbox()
                named = [letter for point, letter in letters if box.contains(point)]
                label = named[0] if kind == "npn13G2" and len(named) == 1 else "pin"
                region = db.Region(box).transformed(trans) & self.metals[name]
                terminals.append(Terminal(label, name, region, place))
        return terminals

    # nets by tracing the metal through the vias

    def trace(self, terminal):
        for net in self.nets:
            if not net[terminal.layer].overlapping(terminal.region).is_empty():
                return net
        if terminal.region.is_empty():
            raise CannotMeasure(f"{terminal.name} at {terminal.where()} lies on no drawn {terminal.layer}")
        names = [name for name, *_ in METALS]
        net = {name: db.Region() for name in names}
        net[terminal.layer] = self.metals[terminal.layer].overlapping(terminal.region)
        size = -1
        while size != sum(region.count() for region in net.values()):
            size = sum(region.count() for region in net.values())
            for index, (via, *_) in enumerate(VIAS):
                lower, upper = names[index], names[index + 1]
                net[upper] = self.metals[upper].overlapping(self.cuts[via].overlapping(net[lower]) + net[upper])
                net[lower] = self.metals[lower].overlapping(self.cuts[via].overlapping(net[upper]) + net[lower])
        self.nets.append(net)
        return net

    def on(self, net, terminal):
        return not terminal.region.is_empty() and not net[terminal.layer].overlapping(terminal.region).is_empty()

    def label(self, name):
        found = self.labels.get(name.lower())
        if not found:
            raise CannotMeasure(f"no label {name} in {self.cell.name}")
        for terminal in found:
            if not terminal.pinned:
                raise CannotMeasure(f"the label {terminal.name} at {terminal.where()} has no {terminal.layer} "
                                    "pin shape")
            if terminal.region.is_empty():
                raise CannotMeasure(f"the pin of the label {terminal.name} at {terminal.where()} lies on no drawn "
                                    f"{terminal.layer}")
        return found


# mesh of one net: finite volumes on rectangles, equipotential terminals, vias spread over their arrays

class Patch:
    def __init__(self, layer, box, xs, ys, nodes):
        self.layer = layer
        self.box = box
        self.xs = xs
        self.ys = ys
        self.nodes = nodes


def lines(low, high, cuts, step):
    points = sorted({low, high} | {value for value in cuts if low < value < high})
    result = [points[0]]
    for start, end in zip(points, points[1:]):
        parts = max(1, math.ceil((end - start) / step - 1e-9))
        result.extend(np.linspace(start, end, parts + 1)[1:])
    return np.array(result)


def boxes(region, what, dbu):
    result = []
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not polygon.is_box():
            corner = polygon.bbox().p1
            raise CannotMeasure(f"{what} has a shape that is not a rectangle near ({corner.x * dbu:.2f}, "
                                f"{corner.y * dbu:.2f}) um")
        result.append(polygon.bbox())
    return result


def stacked(rectangles):
    # join slabs of the same width on top of one another, to avoid slivers
    rectangles = sorted(rectangles, key=lambda box: (box.left, box.right, box.bottom))
    joined = []
    for box in rectangles:
        last = joined[-1] if joined else None
        if last and (last.left, last.right, last.top) == (box.left, box.right, box.bottom):
            joined[-1] = db.Box(last.left, last.bottom, last.right, box.top)
        else:
            joined.append(box)
    return joined


class Network:
    def __init__(self, drawing, net, terminals):
        self.drawing = drawing
        self.terminals = terminals
        self.count = len(terminals)
        self.links = []
        self.dbu = drawing.dbu
        sheet = {name: value for name, _, value in METALS}

        arrays = self.arrays(net)
        features = {name: [] for name in sheet}
        for _, lower, upper, box in arrays:
            features[lower].append(box)
            features[upper].append(box)
        self.terminal_boxes = {name: [] for name in sheet}
        for index, terminal in enumerate(terminals):
            for box in boxes(terminal.region, terminal.name, self.dbu):
                self.terminal_boxes[terminal.layer].append((box, index))
                features[terminal.layer].append(box)

        self.patches = {name: [] for name in sheet}
        for name, region in net.items():
            if region.is_empty():
                continue
            for box in stacked(boxes(region, name, self.dbu)):
                self.patches[name].append(self.patch(name, box, features[name], sheet[name]))
            self.join(self.patches[name], sheet[name])
        for conductance, lower, upper, box in arrays:
            self.via(conductance, box, self.patches[lower], self.patches[upper])

    def arrays(self, net):
        names = [name for name, *_ in METALS]
        arrays = []
        for index, (via, _, per_cut, area, gap) in enumerate(VIAS):
            lower, upper = names[index], names[index + 1]
            if net[lower].is_empty() or net[upper].is_empty():
                continue
            cuts = self.drawing.cuts[via].overlapping(net[lower]).overlapping(net[upper])
            if cuts.is_empty():
                continue
            half = round(gap / 2 / self.dbu)
            blocks = cuts.sized(half).merged().sized(-half).merged()
            for block in blocks.each():
                block = db.Region(block)
                drawn = (cuts & block).area() * self.dbu ** 2
                spread = block & net[lower] & net[upper]
                if spread.is_empty():
                    continue
                conductance = drawn / (per_cut * area) / (spread.area() * self.dbu ** 2)
                for box in boxes(spread, via, self.dbu):
                    arrays.append((conductance, lower, upper, box))
        return arrays

    def patch(self, layer, box, features, sheet):
        dbu = self.dbu
        left, bottom, right, top = (value * dbu for value in (box.left, box.bottom, box.right, box.top))
        step = min(STEP, max(FLOOR, min(right - left, top - bottom) / ACROSS))
        near = [feature for feature in features if feature.overlaps(box)]
        xs = lines(left, right, [value * dbu for feature in near for value in (feature.left, feature.right)], step)
        ys = lines(bottom, top, [value * dbu for feature in near for value in (feature.bottom, feature.top)], step)

        nodes = np.arange(self.count, self.count + (len(xs) - 1) * (len(ys) - 1)).reshape(len(xs) - 1, len(ys) - 1)
        self.count += nodes.size
        middle_x, middle_y = (xs[:-1] + xs[1:]) / 2, (ys[:-1] + ys[1:]) / 2
        for terminal_box, index in self.terminal_boxes[layer]:
            if not terminal_box.overlaps(box):
                continue
            inside_x = (middle_x > terminal_box.left * dbu) & (middle_x < terminal_box.right * dbu)
            inside_y = (middle_y > terminal_box.bottom * dbu) & (middle_y < terminal_box.top * dbu)
            nodes[np.ix_(inside_x, inside_y)] = index
        patch = Patch(layer, box, xs, ys, nodes)

        width, height = np.diff(xs), np.diff(ys)
        half_x = np.broadcast_to(width[:, None] / 2, nodes.shape)
        half_y = np.broadcast_to(height[None, :] / 2, nodes.shape)
        distance = self.distance(nodes[:-1, :], nodes[1:, :], half_x[:-1, :], half_x[1:, :])
        self.link(nodes[:-1, :], nodes[1:, :], height[None, :] / (sheet * distance))
        distance = self.distance(nodes[:, :-1], nodes[:, 1:], half_y[:, :-1], half_y[:, 1:])
        self.link(nodes[:, :-1], nodes[:, 1:], width[:, None] / (sheet * distance))
        return patch

    def distance(self, first, second, first_half, second_half):
        # a terminal is equipotential, so the distance counts from its edge
        terminals = len(self.terminals)
        distance = np.where(first < terminals, 0.0, first_half) + np.where(second < terminals, 0.0, second_half)
        return np.where(distance > 0, distance, first_half + second_half)

    def link(self, first, second, conductance):
        first = np.asarray(first)
        conductance = np.broadcast_to(conductance, first.shape).ravel()
        first, second = first.ravel(), np.asarray(second).ravel()
        keep = first != second
        self.links.append((first[keep], second[keep], conductance[keep]))

    def join(self, patches, sheet):
        dbu = self.dbu
        bottoms, lefts = {}, {}
        for patch in patches:
            bottoms.setdefault(patch.box.bottom, []).append(patch)
            lefts.setdefault(patch.box.left, []).append(patch)
        for lower in patches:
            for upper in bottoms.get(lower.box.top, []):
                low, high = max(lower.box.left, upper.box.left) * dbu, min(lower.box.right, upper.box.right) * dbu
                if high <= low:
                    continue
                first, second, overlap = self.overlaps(lower.xs, upper.xs, low, high)
                a, b = lower.nodes[first, -1], upper.nodes[second, 0]
                distance = self.distance(a, b, (lower.ys[-1] - lower.ys[-2]) / 2, (upper.ys[1] - upper.ys[0]) / 2)
                self.link(a, b, overlap / (sheet * distance))
            for right in lefts.get(lower.box.right, []):
                low, high = max(lower.box.bottom, right.box.bottom) * dbu, min(lower.box.top, right.box.top) * dbu
                if high <= low:
                    continue
                first, second, overlap = self.overlaps(lower.ys, right.ys, low, high)
                a, b = lower.nodes[-1, first], right.nodes[0, second]
                distance = self.distance(a, b, (lower.xs[-1] - lower.xs[-2]) / 2, (right.xs[1] - right.xs[0]) / 2)
                self.link(a, b, overlap / (sheet * distance))

    def overlaps(self, first, second, low, high):
        start = np.maximum(np.maximum(first[:-1, None], second[None, :-1]), low)
        end = np.minimum(np.minimum(first[1:, None], second[None, 1:]), high)
        length = end - start
        i, k = np.nonzero(length > 1e-9)
        return i, k, length[i, k]

    def via(self, conductance, box, lowers, uppers):
        dbu = self.dbu
        left, bottom, right, top = (value * dbu for value in (box.left, box.bottom, box.right, box.top))
        for lower in lowers:
            if not lower.box.overlaps(box):
                continue
            for upper in uppers:
                if not upper.box.overlaps(box):
                    continue
                i, k, width = self.overlaps(lower.xs, upper.xs, left, right)
                j, m, height = self.overlaps(lower.ys, upper.ys, bottom, top)
                if not len(i) or not len(j):
                    continue
                a = lower.nodes[i[:, None], j[None, :]]
                b = upper.nodes[k[:, None], m[None, :]]
                self.link(a, b, conductance * width[:, None] * height[None, :])

    def reduce(self):
        # the conductance matrix seen from the terminals, every other node eliminated
        first = np.concatenate([link[0] for link in self.links]) if self.links else np.zeros(0, int)
        second = np.concatenate([link[1] for link in self.links]) if self.links else np.zeros(0, int)
        conductance = np.concatenate([link[2] for link in self.links]) if self.links else np.zeros(0)
        size = self.count
        graph = coo_matrix((conductance, (first, second)), shape=(size, size)).tocsr()
        _, component = connected_components(graph, directed=False)
        terminal_components = set(component[:len(self.terminals)])
        if len(terminal_components) > 1:
            groups = {}
            for terminal, part in zip(self.terminals, component):
                groups.setdefault(part, []).append(f"{terminal.name} at {terminal.where()}")
            joined = " and ".join(", ".join(group) for group in groups.values())
            raise CannotMeasure(f"the drawn metal does not join {joined}")

        keep = np.flatnonzero(np.isin(component, list(terminal_components)))
        order = np.full(size, -1)
        order[keep] = np.arange(len(keep))
        first, second = order[first], order[second]
        inside = (first >= 0) & (second >= 0)
        first, second, conductance = first[inside], second[inside], conductance[inside]
        size = len(keep)
        matrix = coo_matrix((np.concatenate([conductance, conductance, -conductance, -conductance]),
                             (np.concatenate([first, second, first, second]),
                              np.concatenate([first, second, second, first]))), shape=(size, size)).tocsc()

        count = len(self.terminals)
        edge = matrix[:count, :count].toarray()
        if size == count:
            return edge
        across = matrix[:count, count:]
        factor = splu(matrix[count:, count:].tocsc(), permc_spec="MMD_AT_PLUS_A")
        return edge - across @ factor.solve(across.T.toarray())


def resistance(matrix, first, second):
    count = len(matrix)
    floating = [index for index in range(count) if index not in first and index not in second]
    joined = np.zeros((count, 2 + len(floating)))
    joined[list(first), 0] = 1.0
    joined[list(second), 1] = 1.0
    for column, index in enumerate(floating):
        joined[index, 2 + column] = 1.0
    reduced = joined.T @ matrix @ joined
    if floating:
        reduced = reduced[:2, :2] - reduced[:2, 2:] @ np.linalg.solve(reduced[2:, 2:], reduced[2:, :2])
    return 1.0 / -reduced[0, 1]


class Measurement:
    def __init__(self, drawing, net, terminals):
        self.terminals = terminals
        self.matrix = Network(drawing, net, terminals).reduce()

    def between(self, first, second):
        value = resistance(self.matrix, [self.terminals.index(item) for item in first],
                           [self.terminals.index(item) for item in second])
        if not np.isfinite(value) or value <= 0:
            raise CannotMeasure(f"the solution from {first[0].name} at {first[0].where()} gave {value} ohm")
        return value


def measure(drawing, *groups):
    terminals = [terminal for group in groups for terminal in group]
    net = drawing.trace(terminals[0])
    for terminal in terminals[1:]:
        if not drawing.on(net, terminal):
            raise CannotMeasure(f"{terminal.name} at {terminal.where()} is not on the net of "
                                f"{terminals[0].name} at {terminals[0].where()}")
    return Measurement(drawing, net, terminals)


# resistance between labels

def resistance_main(arguments):
    parser = argparse.ArgumentParser(prog="wiring.py resistance",
                                     description="resistance of the drawn wiring between two groups of labels")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("first", metavar="FROM")
    parser.add_argument("second", metavar="TO")
    options = parser.parse_args(arguments)
    try:
        if options.first.lower() == options.second.lower():
            raise CannotMeasure(f"{options.first} and {options.second} are the same label")
        drawing = Drawing(options.gds, options.cell)
        first, second = drawing.label(options.first), drawing.label(options.second)
        measurement = measure(drawing, first, second)
        results = [(f"{options.first} at {item.where()}", measurement.between([item], second)) for item in first]
        if len(first) > 1:
            results.append((f"{options.first}, worst alone,", max(value for _, value in results)))
            results.append((f"{options.first}, {len(first)} in parallel,", measurement.between(first, second)))
        else:
            results = [(options.first, results[0][1])]
    except CannotMeasure as error:
        print(f"wiring: cannot measure: {error}")
        return 2
    for what, value in results:
        print(f"{what} to {options.second}: {value:.4f} ohm")
    return 0


# budget of the input stage

def single(items, what):
    if len(items) != 1:
        raise CannotMeasure(f"{len(items)} {what} found, one expected")
    return items[0]


class Stage:
    def __init__(self, drawing, instances):
        self.drawing = drawing
        npns = [device for device in drawing.devices if device.kind == "npn13G2"]
        for device in npns:
            letters = sorted(terminal.name for terminal in device.terminals)
            if letters != ["B", "C", "E"]:
                raise CannotMeasure(f"the npn13G2 at {where(device.place)} has the terminals {letters}, not B, C and E")

        # q1: emitter on the emit pin, base apart from the collector, which leaves the clamps out
        self.emit = single(drawing.label("emit"), "emit labels")
        emit = drawing.trace(self.emit)
        self.q1 = [device for device in npns if drawing.on(emit, self.pin(device, "E"))
                   and not drawing.on(drawing.trace(self.pin(device, "B")), self.pin(device, "C"))]
        self.count(self.q1, "q1", instances)
        base = drawing.trace(self.pin(self.q1[0], "B"))
        self.same(self.q1, "B", base, "q1 bases")

        plates = [device for device in drawing.devices if device.kind == "cmim"
                  and drawing.on(base, self.pin(device, "top"))]
        self.cb1 = single(plates, "capacitors with the top plate on the q1 bases (cb1)")
        self.rb1, ib = self.resistor(base, "resistors on the q1 bases (rb1)")

        # qr1: collector on ib, the far end of rb1
        ib_net = drawing.trace(ib)
        self.qr1 = [device for device in npns if drawing.on(ib_net, self.pin(device, "C"))
                    and not drawing.on(ib_net, self.pin(device, "B"))]
        self.count(self.qr1, "qr1", instances)
        remit = drawing.trace(self.pin(self.qr1[0], "E"))
        rbase = drawing.trace(self.pin(self.qr1[0], "B"))
        self.same(self.qr1, "E", remit, "qr1 emitters")
        self.same(self.qr1, "B", rbase, "qr1 bases")
        self.rer1, self.rer1_far = self.resistor(remit, "resistors on the qr1 emitters (rer1)")
        self.rbr1, far = self.resistor(rbase, "resistors on the qr1 bases (rbr1)")
        if not drawing.on(ib_net, far):
            raise CannotMeasure(f"rbr1 at {far.where()} does not return to the collectors of qr1")
        self.vss = drawing.label("vss")

        # the on-chip return of LE, once it is drawn
        self.ret = self.vssrf = self.rdeg = None
        if "ret" in drawing.labels or "vssrf" in drawing.labels:
            self.ret = drawing.label("ret")
            self.vssrf = drawing.label("vssrf")
            self.rdeg, self.rdeg_far = self.resistor(drawing.trace(self.ret[0]), "resistors on the ret pin (rdeg)")

    def pin(self, device, name):
        return single([terminal for terminal in device.terminals if terminal.name == name],
                      f"terminals {name} of the {device.kind} at {where(device.place)}")

    def count(self, devices, name, instances):
        if len(devices) != instances:
            raise CannotMeasure(f"{len(devices)} instances of {name} found, {instances} expected")

    def same(self, devices, terminal, net, what):
        for device in devices:
            if not self.drawing.on(net, self.pin(device, terminal)):
                raise CannotMeasure(f"the {what} are not on one net (the one at {self.pin(device, terminal).where()})")

    def resistor(self, net, what):
        # the terminal on the net and the far end
        # A joint of a resistor drawn in segments holds two of its pins, so a far end is a net with one pin.
        found = []
        for device in self.drawing.devices:
            if device.kind not in RESISTORS:
                continue
            near = [terminal for terminal in device.terminals if self.drawing.on(net, terminal)]
            if not near:
                continue
            others = {}
            for terminal in device.terminals:
                if terminal not in near:
                    key = id(self.drawing.trace(terminal))
                    others.setdefault(key, []).append(terminal)
            ends = [group[0] for group in others.values() if len(group) == 1]
            found.append((near[0], single(ends, f"far ends of the {device.kind} at {where(device.place)}")))
        return single(found, what)


def budget_lines(drawing, instances):
    stage = Stage(drawing, instances)
    emitters = [stage.pin(device, "E") for device in stage.q1]
    bases = [stage.pin(device, "B") for device in stage.q1]
    reference_emitters = [stage.pin(device, "E") for device in stage.qr1]
    reference_bases = [stage.pin(device, "B") for device in stage.qr1]
    plate = stage.pin(stage.cb1, "top")
    count = len(emitters)

    emit = measure(drawing, emitters, [stage.emit])
    base = measure(drawing, bases, [plate, stage.rb1])
    remit = measure(drawing, reference_emitters, [stage.rer1])
    rbase = measure(drawing, reference_bases, [stage.rbr1])
    ground = measure(drawing, [stage.rer1_far], stage.vss)

    rows = []

    def row(what, value, limit=None):
        rows.append((what, value, limit))
        return value

    def each(measurement, terminals, target, subject, goal, limit=None):
        for terminal in terminals:
            row(f"{subject} at {terminal.where()} to {goal}", measurement.between([terminal], target), limit)

    each(emit, emitters, [stage.emit], "q1 emitter", "the emit pin", BUDGET["emitter_each"])
    emit_parallel = row(f"q1 emitters, {count} in parallel, to the emit pin",
                        emit.between(emitters, [stage.emit]), BUDGET["emitter_parallel"])
    each(base, bases, [plate], "q1 base", "the top plate of cb1", BUDGET["base_each"])
    row(f"q1 bases, {count} in parallel, to the top plate of cb1", base.between(bases, [plate]),
        BUDGET["base_parallel"])

    each(remit, reference_emitters, [stage.rer1], "qr1 emitter", "rer1")
    reference_parallel = row(f"qr1 emitters, {count} in parallel, to rer1",
                             remit.between(reference_emitters, [stage.rer1]))
    rer1_ground = row("rer1 to the vss pin", ground.between([stage.rer1_far], stage.vss))

    q1_side = emit_parallel
    if stage.ret:
        ret = measure(drawing, stage.ret, [stage.rdeg])
        vssrf = measure(drawing, [stage.rdeg_far], stage.vssrf)
        q1_side += row("ret pin to rdeg", ret.between(stage.ret, [stage.rdeg]))
        q1_side += row("rdeg to the vssrf pin", vssrf.between([stage.rdeg_far], stage.vssrf))
        q1_what = "q1 side (emitters in parallel to emit, ret to rdeg, rdeg to vssrf)"
    else:
        q1_what = "q1 side (emitters in parallel to emit, no ret pin drawn)"
    row(q1_what, q1_side)
    qr1_side = row("qr1 side (emitters in parallel to rer1, rer1 to vss)", reference_parallel + rer1_ground)
    row("emitter balance, q1 side less qr1 side", abs(q1_side - qr1_side), BUDGET["emitter_balance"])

    each(base, bases, [stage.rb1], "q1 base", "rb1")
    each(rbase, reference_bases, [stage.rbr1], "qr1 base", "rbr1")
    base_feed = row(f"q1 bases, {count} in parallel, to rb1", base.between(bases, [stage.rb1]))
    reference_feed = row(f"qr1 bases, {count} in parallel, to rbr1", rbase.between(reference_bases, [stage.rbr1]))
    row("base balance, q1 bases less qr1 bases", abs(base_feed - reference_feed), BUDGET["base_balance"])
    return rows


def budget_main(arguments):
    parser = argparse.ArgumentParser(prog="wiring.py budget",
                                     description="wire resistance of the input stage against its budget")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--instances", type=int, default=INSTANCES, help="instances of q1 and of qr1")
    options = parser.parse_args(arguments)

    # exit 1 when a figure is over budget, 2 when the layout cannot be measured
    try:
        rows = budget_lines(Drawing(options.gds, options.cell), options.instances)
    except CannotMeasure as error:
        print(f"wiring budget: cannot measure: {error}")
        return 2
    over = 0
    for what, value, limit in rows:
        if limit is None:
            print(f"{what}: {value:.3f} ohm")
        else:
            status = "met" if value <= limit else "OVER"
            over += value > limit
            print(f"{what}: {value:.3f} ohm, budget {limit:g} ohm or less, {status}")
    print(f"wiring budget: {over} over budget")
    return 1 if over else 0


def main(arguments):
    if arguments and arguments[0] == "resistance":
        return resistance_main(arguments[1:])
    if arguments and arguments[0] == "budget":
        return budget_main(arguments[1:])
    if len(arguments) < 2:
        print(USAGE, file=sys.stderr)
        return 2
    return capacitance_main(arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

import os
import re

import pya

CELLS = 'cells'
OUTPUT = 'build/gds'
LIBRARY = 'SG13_dev'

LAYERS = {
    'GatPoly': 5, 'Cont': 6, 'pSD': 14, 'NWell': 31,
    'Metal1': 8, 'Metal2': 10, 'Metal3': 30, 'Metal4': 50, 'Metal5': 67,
    'TopMetal1': 126, 'TopMetal2': 134,
    'Via1': 19, 'Via2': 29, 'Via3': 49, 'Via4': 66, 'TopVia1': 125, 'TopVia2': 133,
    'prBoundary': 189,
}
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1', 'TopMetal2']

# via between each metal and the next: name, size, space, enclosure
# the small vias keep 0.29 um, the space that arrays of more than 3 x 3 need, so one rule serves every array
VIAS = [
    ('Via1', 0.19, 0.29, 0.05),
    ('Via2', 0.19, 0.29, 0.05),
    ('Via3', 0.19, 0.29, 0.05),
    ('Via4', 0.19, 0.29, 0.05),
    ('TopVia1', 0.42, 0.42, 0.42),
    ('TopVia2', 0.9, 1.06, 0.5),
]

RING = 2.5


def um(value):
    return int(round(value * 1000))


def size(text):
    scale = {'u': 1.0, 'n': 1e-3}
    match = re.fullmatch(r'([0-9.]+)([un]?)', text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


# schematic devices

def devices(cell):
    found = {}
    inside = False
    for line in open(os.path.join(CELLS, cell + '.sp')):
        line = re.split(r'[;$]', line)[0].strip()
        words = line.split()
        if not words:
            continue
        if words[0].lower() == '.subckt' and words[1] == cell:
            inside = True
        elif words[0].lower() == '.ends':
            inside = False
        elif inside and words[0].lower().startswith('x'):
            params = dict(word.split('=') for word in words if '=' in word)
            plain = [word for word in words if '=' not in word]
            found[plain[0].lower()] = {'nodes': plain[1:-1], 'model': plain[-1], 'params': params}
    return found


# drawing

class Block:
    def __init__(self, layout, name, width, height):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.width = width
        self.height = height
        self.ports = {}
        self.rect('prBoundary', 0, 0, width, height, datatype=4)

    def layer(self, name, datatype=0):
        return self.layout.layer(LAYERS[name], datatype)

    def rect(self, name, x1, y1, x2, y2, datatype=0):
        box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        for value in (box.left, box.bottom, box.right, box.top):
            assert value % 5 == 0, (self.cell.name, name, x1, y1, x2, y2)
        self.cell.shapes(self.layer(name, datatype)).insert(box)
        return box

    def device(self, pcell, params, x, y, rotation=0):
        variant = self.layout.create_cell(pcell, LIBRARY, params)
        if variant is None:
            raise RuntimeError('no PCell ' + pcell)
        trans = pya.Trans(rotation, False, um(x), um(y))
        self.cell.insert(pya.CellInstArray(variant.cell_index(), trans))
        return variant

    def vias(self, via, x1, y1, x2, y2, inset=None):
        name, side, space, enclosure = via
        side, space = um(side), um(space)
        inset = um(enclosure if inset is None else max(enclosure, inset))
        start = []
        for low, high in ((um(x1), um(x2)), (um(y1), um(y2))):
            room = high - low - 2 * inset
            count = (room + space) // (side + space)
            if count < 1:
                raise RuntimeError('no room for %s in %s' % (name, (x1, y1, x2, y2)))
            spare = room - (count * side + (count - 1) * space)
            start.append((low + inset + spare // 2 // 5 * 5, count))
        (x0, columns), (y0, rows) = start
        shapes = self.cell.shapes(self.layer(name))
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * (side + space)
                y = y0 + row * (side + space)
                shapes.insert(pya.Box(x, y, x + side, y + side))

    def stack(self, bottom, top, x1, y1, x2, y2, inset=None):
        low, high = METALS.index(bottom), METALS.index(top)
        for index in range(low, high + 1):
            self.rect(METALS[index], x1, y1, x2, y2)
        for index in range(low, high):
            self.vias(VIAS[index], x1, y1, x2, y2, inset)

    def ring(self):
        # vss ring on metal1 to metal3 over a substrate tie on every side
        # the vias keep 0.15 um from each side's edge, so that the arrays of two sides never come closer than their space
        width, height, ring = self.width, self.height, RING
        for box in ((0, 0, width, ring), (0, height - ring, width, height),
                    (0, ring, ring, height - ring), (width - ring, ring, width, height - ring)):
            self.stack('Metal1', 'Metal3', *box, inset=0.15)
        middle = (ring - 1.0) / 2
        for y in (middle, height - ring + middle):
            self.device('ptap1', {'w': '%.3fu' % (width - 2.0), 'l': '1u'}, 1.0, y)
        for x in (middle, width - ring + middle):
            self.device('ptap1', {'w': '1u', 'l': '%.3fu' % (height - 6.0)}, x, 3.0)

    def port(self, name, metal, x1, y1, x2, y2):
        self.rect(metal, x1, y1, x2, y2)
        self.ports[name] = (metal, (x1, y1, x2, y2))

    def label(self, name, metal, box):
        x1, y1, x2, y2 = box
        self.rect(metal, x1, y1, x2, y2, datatype=2)
        text = pya.Text(name, pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
        self.cell.shapes(self.layer(metal, 25)).insert(text)

    def label_ports(self):
        for name, (metal, box) in self.ports.items():
            self.label(name, metal, box)


def dimensions(device):
    return {key: value for key, value in device['params'].items() if key in ('w', 'l')}


def capacitor(block, device, x, y):
    params = dimensions(device)
    block.device('cmim', params, x, y)
    return x, y, x + size(params['w']), y + size(params['l'])


# hohband_bias

# units of two fingers, named by the leg or output they belong to; each row is its left half,
# its centre unit and the left half again in mirror image, so every device is centred on the row
MIRROR_HALF = '12 0 12 4 12 0 2 12 0 4 12 0 12'
MIRROR_CENTRE = '1'
OUTPUT_OUTER = '1 2 3 1 2 1 2 3 1 0 2 1 1 3 2 1 2 1 3 2 1'
OUTPUT_MIDDLE = '1 2 3 1 0 2 1 1 3 2 1 1 2 3 1 0 2 1 1 3 2 1'

# pmos rows, bottom to top, with the outer two alike to centre every output on the middle row in y too
OUTPUT_ROWS = [(OUTPUT_OUTER, '1'), (OUTPUT_MIDDLE, '3'), (OUTPUT_OUTER, '1')]

# switch and cascode columns, left to right, by leg
LEG_COLUMNS = [('0', 209.0), ('12', 227.0), ('4', 255.0), ('2', 266.0), ('1', 273.4)]


def mirrored(half, centre):
    words = half.split()
    return words + [centre] + words[::-1]


class Transistor:
    def __init__(self, block, device, fingers, x, y):
        params = device['params']
        finger = size(params['w']) / int(params['ng'])
        model = 'pmos' if device['model'].endswith('pmos') else 'nmos'
        variant = block.device(model, {'w': '%gu' % (finger * fingers), 'l': params['l'], 'ng': fingers}, x, y)
        self.strips = self.spans(block, variant, 'Metal1', x)
        self.gates = self.spans(block, variant, 'GatPoly', x)
        self.left, self.right = x, self.strips[-1][1] + 0.07
        self.bottom, self.top = y, y + finger

    @staticmethod
    def spans(block, variant, name, x):
        shapes = variant.shapes(block.layer(name))
        return sorted({(x + shape.bbox().left / 1000, x + shape.bbox().right / 1000) for shape in shapes.each()})

    def gate_bar(self, block, side):
        # poly across the finger ends on one side, a contact on each finger; returns the metal1 row over them
        edge = self.top if side > 0 else self.bottom
        left, right = self.gates[0][0] - 0.1, self.gates[-1][1] + 0.1
        block.rect('GatPoly', left, edge + side * 0.18, right, edge + side * 0.7)
        for x1, x2 in self.gates:
            middle = (x1 + x2) / 2
            block.rect('Cont', middle - 0.08, edge + side * 0.35, middle + 0.08, edge + side * 0.51)
        return left, right, sorted((edge + side * 0.28, edge + side * 0.7))

    def strips_to(self, block, strips, y):
        for x1, x2 in strips:
            block.rect('Metal1', x1, y, x2, self.bottom if y < self.bottom else self.top)

    def strips_up(self, block, strips, y1, y2):
        # via1 pads on the given strips under a metal2 bar over the channel
        for x1, x2 in strips:
            middle = (x1 + x2) / 2
            block.rect('Metal1', middle - 0.145, y1, middle + 0.145, y2)
            block.vias(VIAS[0], middle - 0.145, y1, middle + 0.145, y2)


def draw_bias(layout):
    parts = devices('hohband_bias')
    block = Block(layout, 'hohband_bias', 300.0, 72.0)
    block.ring()

    # nmos mirror row on the bottom ring, one dummy finger at each end
    row = mirrored(MIRROR_HALF, MIRROR_CENTRE)
    legs = [leg for leg, _ in LEG_COLUMNS]
    for leg in legs:
        assert 2 * row.count(leg) == int(parts['xmn' + leg]['params']['ng']), leg
    bottom = 4.0
    tracks = {leg: 5.6 + 1.1 * index for index, leg in enumerate(legs)}
    dummy = Transistor(block, parts['xmn0'], 1, 4.0, bottom)
    x = dummy.right + 0.44
    units = []
    for leg in row:
        units.append((leg, Transistor(block, parts['xmn' + leg], 2, x, bottom)))
        x += 9.5
    for fet, strip in ((dummy, 0), (Transistor(block, parts['xmn0'], 1, x, bottom), 1)):
        fet.strips_to(block, fet.strips, 2.0)
        left, right, (y1, y2) = fet.gate_bar(block, -1)
        pad = fet.strips[strip]
        block.rect('Metal1', min(pad[0], left + 1.8), y1, max(pad[1], right - 1.8), y2)
    for leg, fet in units:
        fet.strips_to(block, fet.strips[0::2], 2.0)
        edge = fet.bottom
        block.rect('GatPoly', fet.gates[0][0] - 0.1, edge - 0.7, fet.gates[-1][1] + 0.1, edge - 0.18)
        middle = sum(fet.strips[1]) / 2
        block.rect('Cont', middle - 0.08, edge - 0.51, middle + 0.08, edge - 0.35)
        block.stack('Metal1', 'Metal2', middle - 0.25, edge - 0.7, middle + 0.25, edge - 0.28)
        track = tracks[leg]
        block.rect('Metal1', middle - 0.15, edge, middle + 0.15, track + 0.6)
        block.vias(VIAS[0], middle - 0.15, track, middle + 0.15, track + 0.6)
    gate_line = (units[0][1].left, bottom - 0.7, units[-1][1].right, bottom - 0.28)
    block.rect('Metal2', *gate_line)
    for track in tracks.values():
        block.rect('Metal2', units[0][1].left + 4.0, track, 278.0, track + 0.6)

    # switch and cascode of each leg in a column: switch drain bar, switch, gate, cascode source bar, cascode
    base = 13.0
    gates = {}
    for leg, column in LEG_COLUMNS:
        switch = Transistor(block, parts['xms' + leg], int(parts['xms' + leg]['params']['ng']), column, base + 0.8)
        cascode = Transistor(block, parts['xmc' + leg], int(parts['xmc' + leg]['params']['ng']), column, base + 3.7)

        # mirror drain up from its track on metal3
        block.rect('Metal1', column, base, switch.right, base + 0.55)
        switch.strips_to(block, switch.strips[0::2], base + 0.5)
        block.stack('Metal1', 'Metal3', column + 0.2, base, column + 0.8, base + 0.55)
        block.rect('Metal3', column + 0.2, tracks[leg], column + 0.8, base + 0.55)
        block.vias(VIAS[1], column + 0.2, tracks[leg], column + 0.8, tracks[leg] + 0.6)

        # switch to cascode, on metal2 round the left of the column
        switch.strips_up(block, switch.strips[1::2], base + 1.0, base + 1.6)
        block.rect('Metal2', column - 1.0, base + 1.0, switch.right - 0.2, base + 1.6)
        block.rect('Metal2', column - 1.0, base + 1.0, column - 0.4, base + 3.45)
        block.rect('Metal1', column - 1.0, base + 2.9, cascode.right, base + 3.45)
        block.vias(VIAS[0], column - 1.0, base + 2.9, column - 0.4, base + 3.45)
        cascode.strips_to(block, cascode.strips[0::2], base + 3.4)

        # switch gate to a via stack right of the column
        left, right, (y1, y2) = switch.gate_bar(block, 1)
        stack = cascode.right + 0.6
        block.rect('Metal1', left, y1, stack + 1.0, y2)
        block.stack('Metal1', 'Metal4', stack, base + 1.7, stack + 1.0, base + 2.7)
        gates[parts['xms' + leg]['nodes'][1]] = stack + 0.5

        # cascode drain up on metal3, into ibias for the input leg and pgate for the others
        cascode.strips_up(block, cascode.strips[1::2], base + 3.9, base + 7.5)
        block.rect('Metal2', cascode.left + 0.2, base + 3.9, cascode.right - 0.2, base + 7.5)
        middle = round((cascode.left + cascode.right) / 2, 1)
        block.vias(VIAS[1], middle - 0.3, base + 3.9, middle + 0.3, base + 7.5)
        cascode.gate_bar(block, 1)
        if leg == '0':
            block.rect('Metal3', middle - 0.3, base + 3.9, middle + 0.3, base + 8.4)
            block.stack('Metal1', 'Metal3', middle - 0.3, base + 7.98, middle + 0.3, base + 8.4)
        else:
            block.rect('Metal3', middle - 0.3, base + 3.9, middle + 0.3, base + 10.0)
    block.rect('Metal1', LEG_COLUMNS[0][1], base + 7.98, stack + 1.0, base + 8.4)

    # substrate tie above the columns
    block.device('ptap1', {'w': '88u', 'l': '1u'}, 208.0, base + 11.2)
    block.rect('Metal1', 208.0, base + 11.36, block.width - RING, base + 12.04)

    # pmos rows: the lower two share the vdd bar between them, and the top row has its own above it
    rows = [mirrored(half, centre) for half, centre in OUTPUT_ROWS]
    outputs = ['0', '1', '2', '3']
    for name in outputs:
        assert 2 * sum(row.count(name) for row in rows) == int(parts['xmp' + name]['params']['ng']), name
    widest = max(len(row) for row in rows)
    exits = {'1': (19.0, 27.0), '2': (161.0, 169.0), '3': (176.0, 184.0)}
    drains = []
    bars = []
    dummies = []
    spans = []
    gate_lines = []
    for row, y, side in zip(rows, (12.0, 27.1, 42.2), (-1, 1, -1)):
        bar = (y + 12.75, y + 14.85) if side < 0 else (y - 2.35, y - 0.25)
        if bar not in bars:
            bars.append(bar)
        source = bar[1] if side < 0 else bar[0]
        rails = {}
        for number, name in enumerate(outputs):
            offset = 0.5 + 3.2 * number
            rails[name] = (y + offset, y + offset + 2.0) if side < 0 else (y + 10.5 - offset, y + 12.5 - offset)
        drains.append(rails)

        # shorter rows start half a unit further right for each unit they lack
        units = []
        ends = [Transistor(block, parts['xmp0'], 1, 16.5 + 1.75 * (widest - len(row)), y)]
        x = ends[0].right + 0.44
        for name in row:
            fet = Transistor(block, parts['xmp' + name], 2, x, y)
            fet.strips_to(block, fet.strips[0::2], source)
            fet.gate_bar(block, side)
            middle = sum(fet.strips[1]) / 2
            y1, y2 = rails[name]
            block.rect('Metal1', middle - 0.15, y1, middle + 0.15, y2)
            block.vias(VIAS[0], middle - 0.15, y1, middle + 0.15, y2)
            units.append(fet)
            x += 3.5
        ends.append(Transistor(block, parts['xmp0'], 1, x, y))
        dummies.extend(ends)
        spans.append((units[0].left, units[-1].right))
        edge = y - 0.7 if side < 0 else y + 12.78
        gate_lines.append((edge, edge + 0.42))
        block.rect('Metal1', units[0].gates[0][0] - 0.1, edge, 195.0, edge + 0.42)
        block.stack('Metal1', 'Metal3', 194.0, edge, 195.0, edge + 0.42)
        block.rect('pSD', ends[0].left - 0.18, y - (0.9 if side < 0 else 0.3),
                   ends[1].right + 0.18, y + (12.8 if side < 0 else 13.4))

        # drain rails run on to the exits that lie beyond a short row
        left, right = units[0].left + 1.38, units[-1].right - 1.38
        for name, (y1, y2) in rails.items():
            if name == '0':
                block.rect('Metal2', left, y1, 193.0, y2)
            else:
                middle = sum(exits[name]) / 2
                block.rect('Metal2', min(left, middle - 1.5), y1, max(right, middle + 1.5), y2)

        # dummies, gate contacted under the vdd bar
        for fet in ends:
            fet.strips_to(block, fet.strips, source)
            (x1, x2), = fet.gates
            middle = (x1 + x2) / 2
            if side < 0:
                block.rect('GatPoly', x1, fet.top, x2, fet.top + 0.6)
                block.rect('Cont', middle - 0.08, fet.top + 0.3, middle + 0.08, fet.top + 0.46)
            else:
                block.rect('GatPoly', x1, fet.bottom - 0.6, x2, fet.bottom)
                block.rect('Cont', middle - 0.08, fet.bottom - 0.46, middle + 0.08, fet.bottom - 0.3)

    # one well for every row, tied along each vdd bar
    lower, top = 12.0, bars[-1][1]
    left, right = min(fet.left for fet in dummies), max(fet.right for fet in dummies)
    block.rect('NWell', left - 1.0, lower - 1.0, right + 1.5, top + 0.45)
    first, last = min(span[0] for span in spans), max(span[1] for span in spans)
    for bar in bars:
        block.rect('Metal1', left, bar[0], 206.5, bar[1])
        block.device('ntap1', {'w': '%gu' % (last - first), 'l': '1u'}, first, bar[0] + 0.55)

    # pgate from every row, the resistor and the cascodes
    block.rect('Metal3', 194.0, min(gate_lines)[0], 195.0, max(gate_lines)[1])
    block.rect('Metal3', 194.0, base + 9.0, LEG_COLUMNS[-1][1] + 1.3, base + 10.0)

    # rppd from pgate down to x0, which joins the diode's drains of every row
    length = size(parts['xrd']['params']['l'])
    block.device('rppd', dimensions(parts['xrd']), 192.0, 14.6)
    x0 = drains[0]['0']
    block.rect('Metal1', 192.0, x0[0], 193.0, 14.47)
    block.vias(VIAS[0], 192.0, x0[0], 193.0, 14.1)
    block.rect('Metal1', 192.0, 14.6 + length + 0.13, 195.0, 14.6 + length + 1.13)
    block.stack('Metal1', 'Metal3', 194.0, 14.6 + length + 0.13, 195.0, 14.6 + length + 1.13)
    block.rect('Metal3', 190.0, x0[0], 191.0, drains[-1]['0'][1])
    for rails in drains:
        block.vias(VIAS[1], 190.0, rails['0'][0], 191.0, rails['0'][1])

    # outputs: rows joined on metal3, then up to topmetal1 from the two upper rows
    for name, (x1, x2) in exits.items():
        middle = (x1 + x2) / 2
        block.rect('Metal3', middle - 1.5, drains[0][name][0], middle + 1.5, drains[-1][name][1])
        block.vias(VIAS[1], middle - 1.5, drains[0][name][0], middle + 1.5, drains[0][name][1])
        for rails in drains[1:]:
            block.stack('Metal2', 'TopMetal1', x1, rails[name][0], x2, rails[name][1])
    block.port('i1', 'TopMetal1', 19.0, drains[1]['1'][0], 27.0, block.height)
    block.port('i2', 'TopMetal1', 161.0, drains[1]['2'][0], 169.0, block.height)
    block.rect('TopMetal1', 176.0, drains[1]['3'][0], 184.0, 64.0)
    block.rect('TopMetal1', 176.0, 58.0, 240.0, 64.0)
    block.port('i3', 'TopMetal1', 230.0, 58.0, 240.0, block.height)

    # vdd from the strap to the source bars and the gates of the two fixed switches
    # The stack ends well under the i3 tab at y 58 to keep its topmetal1 clear of the tab.
    # The top bar reaches it on metal1 alone.
    block.port('vdd', 'TopMetal2', 196.5, base + 0.7, 206.5, block.height)
    block.rect('Metal1', 197.0, bars[0][0], 206.0, bars[-1][1])
    block.stack('Metal1', 'TopMetal2', 197.0, bars[0][0], 206.0, 52.0)
    block.stack('Metal4', 'TopMetal2', 197.0, base + 0.7, 206.0, base + 3.2)
    block.rect('Metal4', 197.0, base + 1.7, gates['vdd'] + 0.5, base + 2.7)

    # ibias and trim pins on the bottom edge, over metal5 jogs to the cascode gates and the switch gates
    gates['ibias'] = 252.0
    block.stack('Metal1', 'Metal4', 251.5, base + 7.6, 252.5, base + 8.6)
    pins = [('ibias', 233.0, base + 8.6), ('trim2', 247.0, base + 2.7), ('trim1', 261.0, base + 2.7),
            ('trim0', 275.0, base + 2.7)]
    for index, (name, x, top) in enumerate(pins):
        block.port(name, 'TopMetal2', x - 3.0, 0.0, x + 3.0, 6.0)
        block.stack('Metal4', 'TopMetal2', x - 3.0, 0.0, x + 3.0, 6.0)
        jog = 7.0 + 1.6 * index
        target = gates[name]
        block.rect('Metal4', x - 0.5, 6.0, x + 0.5, jog + 1.0)
        block.stack('Metal4', 'Metal5', x - 0.5, jog, x + 0.5, jog + 1.0)
        block.rect('Metal5', x - 0.5, jog, target + 0.5, jog + 1.0)
        block.stack('Metal4', 'Metal5', target - 0.5, jog, target + 0.5, jog + 1.0)
        block.rect('Metal4', target - 0.5, jog, target + 0.5, top)
    block.stack('Metal2', 'Metal4', 230.0, gate_line[1], 236.0, gate_line[3])

    block.port('vss', 'Metal1', 0.0, 0.0, 10.0, RING)
    return block


# hohband_decap

DECAP_ROWS = [
    'damp damp damp damp damp',
    'damp damp damp damp damp',
    'vddf vddf vddf vddf vddf',
]

# the resistor column holds a vdd pad beside the middle row, between rf0 and rdamp
VDD_ROW = 1


def draw_decap(layout):
    parts = devices('hohband_decap')
    block = Block(layout, 'hohband_decap', 210.0, 128.0)
    block.ring()

    # capacitor array, top plates grouped by net
    caps = {}
    for name, device in parts.items():
        if device['model'] == 'cap_cmim':
            caps.setdefault(device['nodes'][0], []).append(device)
    side = max(size(device['params']['w']) for group in caps.values() for device in group)
    pitch = side + 2.0
    left, bottom = 4.0, 4.5
    plates = {}
    for row, text in enumerate(reversed(DECAP_ROWS)):
        for column, net in enumerate(text.split()):
            x1, y1, x2, y2 = capacitor(block, caps[net].pop(), left + column * pitch, bottom + row * pitch)
            plates.setdefault(net, []).append((x1, y1, x2, y2))
    assert not any(caps.values()), 'capacitors left without a place in the array'
    right = left + 4 * pitch + side
    top = bottom + 2 * pitch + side

    # join each group's top plates
    for net, boxes in plates.items():
        for a in boxes:
            for b in boxes:
                if a[2] < b[0] and abs(a[1] - b[1]) < 1 and b[0] - a[2] < pitch:
                    block.rect('TopMetal1', a[2] - 1.0, a[1] + 1.0, b[0] + 1.0, a[3] - 1.0)
                if a[3] < b[1] and abs(a[0] - b[0]) < 1 and b[1] - a[3] < pitch:
                    block.rect('TopMetal1', a[0] + 1.0, a[3] - 1.0, a[2] - 1.0, b[1] + 1.0)

    # bottom plates, one vss sheet tied to the ring
    sheet_top = top + 8.5
    block.rect('Metal5', 0.5, 0.5, right + 0.6, sheet_top)
    block.stack('Metal3', 'Metal5', 0.5, 3.0, 2.3, sheet_top)
    block.stack('Metal3', 'Metal5', 3.0, 0.5, right + 0.6, 2.3)

    # vss on topmetal along the top edge
    block.rect('TopMetal1', 0.5, top + 1.7, right + 0.6, sheet_top)
    block.vias(VIAS[4], 0.5, top + 1.7, right + 0.6, sheet_top)
    block.vias(VIAS[5], 0.5, top + 1.7, right - 2.0, sheet_top)
    block.port('vss', 'TopMetal2', 0.5, top + 1.7, right - 2.0, block.height)

    # resistor column beside the array
    column = right + 4.0
    row_bottom = {'vdd': bottom + VDD_ROW * pitch}
    row_top = {'vdd': row_bottom['vdd'] + side}
    for net in plates:
        for box in plates[net]:
            if abs(box[2] - right) < 1e-6 and abs(box[1] - row_bottom['vdd']) > 1.0:
                block.rect('TopMetal1', right - 1.0, box[1] + 1.0, column + 5.5, box[3] - 1.0)
                row_bottom[net], row_top[net] = box[1], box[3]
    block.rect('TopMetal1', column - 2.0, row_bottom['vdd'] + 1.0, column + 5.5, row_top['vdd'] - 1.0)

    # rf0 from vdd down to vddf
    length = size(parts['xrf0']['params']['l'])
    end = row_bottom['vdd'] - 0.1
    block.device('rsil', dimensions(parts['xrf0']), column, end - length)
    block.stack('Metal1', 'TopMetal1', column, end + 0.07, column + 4.0, end + 2.2)
    block.stack('Metal1', 'TopMetal1', column, end - length - 2.3, column + 4.0, end - length - 0.07)

    # rdamp from vdd up to damp
    length = size(parts['xrdamp']['params']['l'])
    start = (row_top['vdd'] + row_bottom['damp']) / 2 - length / 2
    start = round(start * 200) / 200
    block.device('rsil', dimensions(parts['xrdamp']), column, start)
    block.stack('Metal1', 'TopMetal1', column, start - 2.1, column + 4.0, start - 0.07)
    block.stack('Metal1', 'TopMetal1', column, start + length + 0.07, column + 4.0, start + length + 2.4)

    # vdd strap over the column, reaching both edges
    strap = (column - 2.0, column + 8.0)
    block.port('vdd', 'TopMetal2', strap[0], 0.0, strap[1], block.height)
    block.vias(VIAS[5], strap[0], row_bottom['vdd'] + 1.0, column + 5.5, row_top['vdd'] - 1.0)

    # vddf to the stages below
    block.port('vddf', 'TopMetal1', left, 0.0, right, row_bottom['vddf'] + 1.0)
    return block


# hohband_output

def draw_output(layout):
    parts = devices('hohband_output')
    block = Block(layout, 'hohband_output', 90.0, 174.0)
    block.ring()

    # bias bypass and its reference corner
    cbyp = capacitor(block, parts['xcbyp'], 4.5, 4.5)
    block.port('ib', 'TopMetal1', 20.0, 0.0, 30.0, cbyp[1] + 1.0)
    block.port('vss', 'Metal1', 0.0, 0.0, 10.0, RING)
    block.rect('Metal5', 0.5, 0.5, cbyp[2] + 0.6, cbyp[3] + 0.6)
    block.stack('Metal3', 'Metal5', 0.5, 3.0, 2.3, cbyp[3] + 0.6)
    block.stack('Metal3', 'Metal5', 3.0, 0.5, cbyp[2] + 0.6, 2.3)

    # reference transistor qr3 and its emitter resistor
    qx, qy = 70.0, 12.0
    block.device('npn13G2', {'Nx': int(parts['xqr3']['params']['Nx'])}, qx, qy)
    block.device('ptap1', {'w': '1u', 'l': '8u'}, 76.0, qy - 4.0)
    block.rect('Metal1', 76.0, 1.0, 77.0, qy + 4.0)
    length = size(parts['xrer']['params']['l'])
    block.device('rsil', dimensions(parts['xrer']), 82.0, 5.0)
    block.rect('Metal1', 82.0, 1.0, 83.0, 4.93)
    block.stack('Metal1', 'Metal2', 82.0, 5.0 + length + 0.07, 83.0, 5.0 + length + 1.5)
    block.rect('Metal2', qx + 0.925, qy - 0.785, 83.0, qy + 0.77)
    block.rect('Metal2', 82.0, qy - 0.785, 83.0, 5.0 + length + 1.5)

    # base feed of the reference, rbr from ib to baseref
    length = size(parts['xrbr']['params']['l'])
    width = size(parts['xrbr']['params']['w'])
    block.device('rppd', dimensions(parts['xrbr']), 64.0, qy + 0.5)
    block.rect('Metal1', 64.0, qy - 1.26, qx - 0.975, qy - 1.02)
    block.rect('Metal1', 64.0, qy - 1.26, 64.0 + width, qy + 0.5 - 0.13)

    # ib node: qr3 collector, rbr, rb3 and the bypass plate
    ib_bar = qy + 0.5 + length + 0.13
    block.rect('Metal1', 62.0, ib_bar, qx + 0.5, ib_bar + 1.0)
    block.rect('Metal1', qx - 0.5, qy + 1.01, qx + 0.5, ib_bar + 1.0)
    block.stack('Metal1', 'TopMetal1', 58.0, ib_bar + 2.0, 61.5, ib_bar + 8.0)
    block.rect('Metal1', 58.0, ib_bar, 62.0, ib_bar + 8.0)
    block.rect('TopMetal1', cbyp[2] - 1.0, ib_bar + 2.0, 61.5, ib_bar + 8.0)

    # rb3 from ib up to the base bus
    length = size(parts['xrb3']['params']['l'])
    rb3 = 52.0
    block.device('rppd', dimensions(parts['xrb3']), 62.0, rb3)
    block.rect('Metal1', 62.0, ib_bar, 63.0, rb3 - 0.13)

    # coupling capacitor cc2, bottom plate on the base
    cc2 = capacitor(block, parts['xcc2'], 4.5, 59.0)
    block.port('in', 'TopMetal1', 0.0, 62.0, cc2[0] + 1.0, 72.0)
    block.rect('Metal5', cc2[0] - 0.6, cc2[1] - 0.6, 63.5, cc2[3] + 0.6)

    # cfb, cout and the output ports sit above the q3 column and its top tie
    shelf = 116.7
    block.stack('Metal1', 'Metal5', 61.5, rb3 + length + 0.13, 63.5, shelf + 0.6)
    block.rect('Metal5', 42.2, shelf - 1.0, 63.5, shelf + 0.6)

    # q3 column, each instance with its own emitter resistor
    q3 = [name for name in sorted(parts) if name.startswith('xq3')]
    first, pitch = 67.0, 14.0
    collector = (67.5, 72.5)
    for index, name in enumerate(q3):
        y = first + index * pitch
        block.device('npn13G2', {'Nx': int(parts[name]['params']['Nx'])}, 67.0, y)
        block.rect('Metal1', 63.5, y - 1.26, 68.0, y - 1.02)
        block.rect('Metal2', collector[0], y + 1.02, collector[1], y + 1.46)
        block.vias(VIAS[0], collector[0], y + 1.02, collector[1], y + 1.46, inset=0.1)
        block.vias(VIAS[1], collector[0], y + 1.02, collector[1], y + 1.46, inset=0.1)
        resistor = 'xre3' + name[3:]
        block.device('rsil', dimensions(parts[resistor]), 77.0, y + 2.0, rotation=3)
        block.rect('Metal1', 75.8, y - 1.98, 76.93, y + 1.98)
        block.rect('Metal2', 73.4, y - 0.785, 76.93, y + 0.77)
        block.vias(VIAS[0], 75.8, y - 0.785, 76.93, y + 0.77)
        block.rect('Metal1', 77.07 + size(parts[resistor]['params']['l']), y - 1.98, block.width - RING, y + 1.98)
    for index in range(-1, len(q3)):
        y = first + index * pitch + 6.7
        block.device('ptap1', {'w': '12u', 'l': '1u'}, 64.0, y)
        block.rect('Metal1', 64.0, y + 0.2, block.width - RING, y + 0.8)

    # feedback capacitor cfb, top plate on the base
    cfb = capacitor(block, parts['xcfb'], 4.5, shelf + 4.8)
    block.rect('Metal5', cfb[0] - 0.6, cfb[1] - 0.6, cfb[2] + 0.6, cfb[3] + 0.6)
    block.stack('Metal5', 'TopMetal1', 42.2, shelf + 1.7, 45.3, cfb[1] + 2.5)
    block.rect('TopMetal1', cfb[2] - 1.0, shelf + 1.7, 44.8, cfb[1] + 2.5)
    block.rect('Metal5', 42.2, shelf, 45.3, cfb[1] + 2.5)

    # output capacitor cout, bottom plate on rfout
    cout = capacitor(block, parts['xcout'], 46.5, shelf + 11.3)
    block.rect('Metal5', cout[0] - 0.6, cout[1] - 0.6, block.width, cout[3] + 0.6)

    # collector bus up to the top plate of cout
    block.rect('Metal3', collector[0], first + 1.02, collector[1], shelf + 3.0)
    block.stack('Metal3', 'TopMetal1', collector[0], shelf + 0.3, collector[1], shelf + 3.0)
    block.rect('TopMetal1', collector[0], shelf + 0.3, collector[1], cout[1] + 1.0)

    # rfb from the collector to the bottom plate of cfb
    length = size(parts['xrfb']['params']['l'])
    rfb = shelf + 4.0
    block.device('rppd', dimensions(parts['xrfb']), 48.0, rfb)
    block.stack('Metal1', 'Metal3', 48.0, shelf + 1.3, 52.0, rfb - 0.13)
    block.rect('Metal3', 52.0, shelf + 1.3, collector[0], shelf + 3.0)
    block.stack('Metal1', 'Metal5', 48.0, rfb + length + 0.13, 52.0, rfb + length + 3.7)
    block.rect('Metal5', cfb[2], rfb + length + 1.8, 52.0, rfb + length + 3.7)

    # collector and rfout up to topmetal2 at the right edge
    block.vias(VIAS[5], 60.0, cout[1] + 12.0, cout[2] - 1.0, cout[1] + 32.0)
    block.port('collector', 'TopMetal2', 60.0, cout[1] + 12.0, block.width, cout[1] + 32.0)
    block.rect('Metal5', 76.0, shelf + 1.3, block.width, cout[1])
    block.stack('Metal5', 'TopMetal1', 76.0, shelf + 1.3, block.width, cout[1] - 3.5)
    block.port('rfout', 'TopMetal2', 76.0, shelf + 1.3, block.width, cout[1] - 3.5)
    block.vias(VIAS[5], 76.0, shelf + 1.3, block.width, cout[1] - 3.5)

    # vdd has no device here, its port only carries the supply across the edge
    block.port('vdd', 'TopMetal2', 0.0, 162.0, 10.0, 168.0)
    return block


# hbt arrays shared by hohband_input and hohband_gain
# Every instance keeps the PCell's orientation. Collector is on metal1 above the emitter,
# base on metal1 below it, emitter on metal2 in the middle.

HBT_PITCH = (6.7, 8.0)


def hbt_rows(block, rows, left, bottom):
    for row, names in enumerate(rows):
        for column, device in enumerate(names):
            block.device('npn13G2', {'Nx': int(device['params']['Nx'])},
                         left + column * HBT_PITCH[0], bottom + row * HBT_PITCH[1])


def collector_rail(block, y, x1, x2):
    block.rect('Metal1', x1, y + 1.01, x2, y + 1.25)


def emitter_rail(block, y, x1, x2):
    block.rect('Metal2', x1, y - 0.785, x2, y + 0.77)


def emitter_stacks(block, y, xs, x1, x2):
    # Each emitter goes up to a metal3 rail, so that no metal2 runs beside the base rail
    # between the instances.
    for x in xs:
        block.stack('Metal2', 'Metal3', x - 0.925, y - 0.785, x + 0.925, y + 0.77)
    block.rect('Metal3', x1, y - 0.785, x2, y + 0.77)


def base_rail(block, y, x1, x2, lower=None):
    # wide base rail on metal1 and metal2, its resistance adds to rb
    block.rect('Metal1', x1 if lower is None else lower, y - 2.6, x2, y - 1.02)
    block.rect('Metal2', x1, y - 2.6, x2, y - 1.03)
    block.vias(VIAS[0], x1, y - 2.6, x2, y - 1.03)


def collector_tap(block, y, x1, x2):
    # metal1 to metal3 beside the row, for a vertical collector bus
    block.rect('Metal1', x1, y + 1.01, x2, y + 1.6)
    block.rect('Metal2', x1, y + 1.01, x2, y + 1.6)
    block.vias(VIAS[0], x1, y + 1.01, x2, y + 1.6)
    block.vias(VIAS[1], x1, y + 1.01, x2, y + 1.6)


def resistor(block, device, x, y, rotation=0, segments=1):
    params = dimensions(device)
    length = size(params['l'])
    if segments > 1:
        # straight segments in series, because the PCell's own bends come out longer in LVS
        length /= segments
        params = {'w': params['w'], 'l': '%gu' % length, 'NumberOfSegments': segments}
    block.device(device['model'], params, x, y, rotation)
    return length


def named(parts, prefix):
    return [parts[name] for name in sorted(parts) if name.startswith(prefix)]


# hohband_input

def draw_input(layout):
    parts = devices('hohband_input')
    block = Block(layout, 'hohband_input', 128.0, 164.0)
    block.ring()

    # 8 x 4 array, the references in the outer rows and q1 in the two middle rows
    q1, qr1 = named(parts, 'xq1'), named(parts, 'xqr1')
    left, bottom = 57.0, 6.5
    last = left + 7 * HBT_PITCH[0]
    rows = [bottom + index * HBT_PITCH[1] for index in range(4)]
    hbt_rows(block, [qr1[:8], q1[:8], q1[8:], qr1[8:]], left, bottom)
    first_edge, last_edge = left - 0.925, last + 0.925
    columns = [left + index * HBT_PITCH[0] for index in range(8)]
    bus = last + 3.6

    # q1 rails: emitters to the left, collectors and bases to the right
    rb1 = 25.0 + size(parts['xrb1']['params']['l']) + 0.13
    for y in rows[1:3]:
        emitter_stacks(block, y, columns, 51.4, last_edge)
        block.stack('Metal3', 'Metal5', 51.4, y - 0.785, last_edge, y + 0.77)
        for x1, x2 in ((51.4, 61.4), (last_edge - 10.0, last_edge)):
            block.stack('Metal5', 'TopMetal1', x1, y - 0.785, x2, y + 0.77)
            block.rect('TopMetal1', x1, y - 0.9, x2, y + 0.9)
        collector_rail(block, y, first_edge, bus + 1.0)
        collector_tap(block, y, bus, bus + 1.0)
    base_rail(block, rows[1], left - 3.35, bus + 5.6, lower=rb1)
    base_rail(block, rows[2], left - 3.35, bus + 5.6)

    # qr1 rails to the left, onto metal3 columns for rbase and remit
    remit, rbase = 44.0, 47.0
    rbr1 = 25.0 + size(parts['xrbr1']['params']['l']) + 0.13
    for y, lower in ((rows[0], rbase), (rows[3], rbr1)):
        emitter_rail(block, y, remit, last_edge)
        collector_rail(block, y, 22.0, last_edge)
        base_rail(block, y, left - 3.35, last_edge + 0.05, lower=lower)
        block.rect('Metal1', 22.0, y + 1.01, 24.0, y + 1.5)
        block.stack('Metal1', 'Metal3', 22.0, y + 1.01, 24.0, y + 1.5)
        block.stack('Metal1', 'Metal3', rbase, y - 2.6, rbase + 1.0, y - 1.02)
        block.vias(VIAS[1], remit, y - 0.785, remit + 2.0, y + 0.77)
        for x in columns:
            block.stack('Metal2', 'Metal3', x - 0.925, y - 0.785, x + 0.925, y + 0.77)
        block.rect('Metal3', rbase + 2.0, y - 0.785, last_edge, y + 0.77)
        block.rect('Metal4', remit, y - 0.785, last_edge, y + 0.77)
        block.vias(VIAS[2], rbase + 2.0, y - 0.785, last_edge, y + 0.77)
        block.vias(VIAS[2], remit, y - 0.785, remit + 2.0, y + 0.77)
    block.rect('Metal3', rbase, rows[0] - 2.6, rbase + 1.0, rows[3] - 1.02)
    block.rect('Metal3', remit, rows[0] - 0.785, remit + 2.0, rows[3] + 0.77)

    # emitter rails strapped on topmetal1 at both ends, up to the top plate of cin
    block.rect('TopMetal1', 51.4, rows[1] - 0.9, 54.4, 40.0)
    block.rect('TopMetal1', last_edge - 3.0, rows[1] - 0.9, last_edge, 35.3)
    block.rect('TopMetal1', 51.4, 33.0, last_edge, 35.3)

    # collector bus, out leaves on topmetal1 toward the gain stage
    block.rect('Metal3', bus, 6.5, bus + 1.0, rows[2] + 1.6)
    block.stack('Metal3', 'TopMetal1', bus - 0.5, 6.5, bus + 1.5, 9.0)
    block.port('out', 'TopMetal1', bus - 0.5, 6.5, block.width, 9.0)

    # base bus up to the top plate of cb1, 2.6 um clear of the collector bus
    lift = rows[3] + 4.0
    block.rect('Metal1', bus + 3.6, rows[1] - 2.6, bus + 5.6, lift)
    block.rect('Metal2', bus + 3.6, rows[1] - 2.6, bus + 5.6, lift)
    block.rect('Metal3', bus + 3.6, rows[1] - 2.6, bus + 5.6, lift)
    block.vias(VIAS[1], bus + 3.6, rows[1] - 1.0, bus + 5.6, rows[2] - 2.7)
    block.stack('Metal1', 'TopMetal1', bus + 3.6, lift - 4.5, bus + 7.1, lift)
    block.rect('TopMetal1', bus + 3.6, lift - 4.5, bus + 7.1, 38.5)

    # substrate tie along the top of the array, tied to the right ring
    # It holds the upper two rows within LU.b, the bottom ring the lower two. It starts right of
    # cin to keep vss off the rfin plate, and its pSD overlaps the array's by 10 nm because a
    # narrower gap is a pSD.b error.
    tie = rows[3] + 3.8
    block.device('ptap1', {'w': '%gu' % (bus - 65.0), 'l': '1u'}, 64.0, tie)
    block.rect('Metal1', bus - 2.0, tie + 0.5, block.width - RING, tie + 0.97)

    # dc block cin, bottom plate on rfin
    cin = capacitor(block, parts['xcin'], 4.5, 38.5)
    block.rect('Metal5', cin[0] - 0.6, cin[1] - 0.6, cin[2] + 0.6, cin[3] + 0.6)
    block.rect('Metal5', 3.0, 30.5, 8.0, cin[1])
    block.stack('Metal5', 'TopMetal2', 3.0, 30.5, 8.0, 36.5)
    block.port('rfin', 'TopMetal2', 0.0, 30.5, 8.0, 36.5)
    block.vias(VIAS[5], cin[0] + 0.55, 62.0, 9.0, 70.0)
    block.port('emit', 'TopMetal2', 0.0, 62.0, 9.0, 70.0)

    # cb1 from the base to vssrf, cdeg above it
    # Their bottom plates reach left over the clamps to the vssrf pin on a ring of metal5, kept
    # under the 30 um at which metal5 needs slits.
    cb1 = capacitor(block, parts['xcb1'], 66.8, 37.0)
    cdeg = capacitor(block, parts['xcdeg'], 68.8, 101.0)
    block.rect('Metal5', cb1[0] - 0.6, cb1[1] - 0.6, block.width - 0.6, cdeg[3] + 0.6)
    block.rect('Metal5', 8.0, 101.5, cdeg[0], 108.0)
    block.rect('Metal5', 8.0, 101.5, 22.0, 140.0)
    block.rect('Metal5', 8.0, 134.0, cdeg[0], 140.0)
    block.stack('Metal5', 'TopMetal2', 8.0, 118.0, 17.0, 128.0)
    block.port('vssrf', 'TopMetal2', 0.0, 118.0, 17.0, 128.0)
    block.port('base', 'TopMetal1', bus + 3.6, lift - 4.5, bus + 7.1, 38.5)

    # emitter clamps in a column at the left ring, the emit side on a metal3 column to their left
    # and vssrf on one to their right
    x0, first = 7.0, 104.0
    clamps = named(parts, 'xcl')
    ys = [first + index * HBT_PITCH[1] for index in range(len(clamps))]
    for device, y in zip(clamps, ys):
        block.device('npn13G2', {'Nx': int(device['params']['Nx'])}, x0, y)
        if device['nodes'][0] == 'emit':
            block.rect('Metal1', x0 - 2.2, y - 1.26, x0 - 0.9, y + 1.46)
            block.rect('Metal2', x0 - 2.2, y - 1.26, x0 - 1.2, y + 1.46)
            block.vias(VIAS[0], x0 - 2.2, y - 1.26, x0 - 1.2, y + 1.46)
            block.vias(VIAS[1], x0 - 2.2, y - 1.26, x0 - 1.2, y + 1.46)
            block.rect('Metal2', x0 - 0.925, y - 0.785, x0 + 9.0, y + 0.77)
            block.vias(VIAS[1], x0 + 6.8, y - 0.785, x0 + 9.0, y + 0.77)
        else:
            block.rect('Metal1', x0 + 6.4, y - 1.26, x0 + 7.8, y + 1.46)
            block.rect('Metal2', x0 + 6.8, y - 1.26, x0 + 7.8, y + 1.46)
            block.vias(VIAS[0], x0 + 6.8, y - 1.26, x0 + 7.8, y + 1.46)
            block.vias(VIAS[1], x0 + 6.8, y - 1.26, x0 + 7.8, y + 1.46)
            block.rect('Metal2', x0 - 3.2, y - 0.785, x0 + 6.475, y + 0.77)
            block.vias(VIAS[1], x0 - 3.2, y - 0.785, x0 - 1.0, y + 0.77)
    block.rect('Metal3', x0 - 3.2, 98.0, x0 - 1.0, ys[-1] + 1.46)
    block.stack('Metal3', 'TopMetal1', x0 - 3.2, 98.0, x0 + 1.0, 100.5)
    block.rect('TopMetal1', cin[0], cin[3] - 1.0, x0 + 1.0, 100.5)
    block.stack('Metal3', 'Metal5', x0 + 6.8, ys[0] - 1.26, x0 + 9.0, ys[-1] + 1.46)

    # rbleed from a tab of the rfin plate to the sheet
    block.rect('Metal5', 22.0, cin[3], 26.0, 100.5)
    block.stack('Metal1', 'Metal5', 22.0, 97.8, 26.0, 100.5)
    length = resistor(block, parts['xrbleed'], 27.5, 100.0, rotation=3)
    block.rect('Metal1', 26.0, 99.52, 27.5 - 0.13, 99.98)
    block.rect('Metal1', 27.5 + length + 0.13, 99.52, 50.5, 99.98)
    block.stack('Metal1', 'Metal5', 47.8, 99.2, 50.5, 102.5)

    # rdeg from the sheet to ret, which leaves on topmetal2 over cdeg's top plate
    length = resistor(block, parts['xrdeg'], 22.0, 147.0, rotation=3)
    block.stack('Metal1', 'Metal5', 18.0, 138.0, 22.0 - 0.07, 147.0)
    block.stack('Metal1', 'TopMetal2', 22.0 + length + 0.07, 143.0, 22.0 + length + 4.0, 147.0)
    block.vias(VIAS[5], cdeg[0] + 1.2, 146.0, cdeg[0] + 11.2, 158.0)
    block.port('ret', 'TopMetal2', 0.0, 146.0, cdeg[0] + 11.2, 158.0)

    # rtie from the sheet up to the top ring
    length = resistor(block, parts['xrtie'], 50.0, 146.0)
    block.stack('Metal1', 'Metal5', 49.5, 138.5, 51.5, 146.0 - 0.07)
    block.rect('Metal1', 50.0, 146.0 + length + 0.07, 51.0, block.height - RING)

    # ib bus left of the array, with the port on the bottom edge
    block.rect('Metal3', 22.0, 2.75, 24.0, rows[3] + 1.5)
    block.stack('Metal3', 'TopMetal1', 21.0, 2.75, 25.0, 5.0)
    block.port('ib', 'TopMetal1', 21.0, 0.0, 25.0, 5.0)

    # rb1 from ib to the lower q1 base rail, rbr1 from ib to the upper reference base rail
    for name, y in (('xrb1', rows[1] - 1.3), ('xrbr1', rows[3] - 1.3)):
        resistor(block, parts[name], 25.0, y, rotation=3)
        block.rect('Metal1', 22.0, y - 0.98, 25.0 - 0.13, y - 0.02)
        block.stack('Metal1', 'Metal3', 22.0, y - 0.98, 24.0, y - 0.02)

    # rer1 from the reference emitters down to the bottom ring
    start = 3.0
    length = resistor(block, parts['xrer1'], remit, start)
    top = start + length + 0.07
    block.rect('Metal1', remit, RING, remit + 4.0, start - 0.07)
    block.rect('Metal1', remit, top, remit + 4.0, top + 0.43)
    block.rect('Metal2', remit, top, remit + 4.0, top + 0.43)
    block.vias(VIAS[0], remit, top, remit + 4.0, top + 0.43)
    block.rect('Metal2', remit, rows[0] - 0.785, remit + 2.0, top + 0.43)
    block.vias(VIAS[1], remit, rows[0] + 1.2, remit + 2.0, top + 0.43)

    # r1 from vddf down to peak
    length = resistor(block, parts['xr1'], 119.0, 16.0)
    top = 16.0 + length
    block.stack('Metal1', 'TopMetal2', 118.5, top + 0.13, 121.5, top + 3.13)
    block.port('vddf', 'TopMetal2', 118.5, top + 0.13, 121.5, block.height)
    block.stack('Metal1', 'TopMetal2', 118.5, 12.5, 121.5, 15.87)
    block.port('peak', 'TopMetal2', 118.5, 0.0, 121.5, 15.87)

    block.port('vss', 'Metal1', 0.0, 0.0, 10.0, RING)
    return block


# hohband_gain

def draw_gain(layout):
    parts = devices('hohband_gain')
    block = Block(layout, 'hohband_gain', 82.0, 100.0)
    block.ring()

    # coupling capacitor cc1 at the left edge, where n1 comes in
    cc1 = capacitor(block, parts['xcc1'], 4.5, 4.5)
    block.port('in', 'TopMetal1', 0.0, 6.5, cc1[0] + 1.5, 9.0)
    block.rect('Metal5', cc1[0] - 0.6, cc1[1] - 0.6, cc1[2] + 0.6, cc1[3] + 0.6)

    # 2 x 3 array above cc1, the reference in the middle row
    q2, qr2 = named(parts, 'xq2'), named(parts, 'xqr2')
    left, bottom = 15.0, 32.0
    last = left + HBT_PITCH[0]
    rows = [bottom, bottom + HBT_PITCH[1], bottom + 2 * HBT_PITCH[1]]
    hbt_rows(block, [q2[:2], qr2, q2[2:]], left, bottom)
    first_edge, last_edge = left - 0.925, last + 0.925
    columns = [left, last]

    # q2 rails: bases and emitters to the left, collectors to the right
    for y in (rows[0], rows[2]):
        emitter_stacks(block, y, columns, 8.0, last_edge)
        base_rail(block, y, 6.0, last_edge + 0.05)
        collector_rail(block, y, first_edge, 26.6)
        collector_tap(block, y, 25.6, 26.6)

    # qr2 rails, all to the right
    y = rows[1]
    emitter_rail(block, y, first_edge, 30.5)
    collector_rail(block, y, first_edge, 36.5)
    base_rail(block, y, first_edge - 0.05, 28.0)

    # base bus down to the bottom plate of cc1
    # the bus needs no vias of its own, the rails' vias join its two metals
    block.rect('Metal1', 6.0, 26.0, 8.0, rows[2] - 1.03)
    block.rect('Metal2', 6.0, 26.0, 8.0, rows[2] - 1.03)
    block.stack('Metal1', 'Metal5', 5.5, 26.0, 8.5, rows[0] - 3.0)
    block.rect('Metal5', 5.5, cc1[3], 8.5, 26.0)

    # emitter bus up to rs2, whose top end is the emit node under ce2
    block.rect('Metal3', 8.5, rows[0] - 0.785, 10.5, 49.93)
    length = resistor(block, parts['xrs2'], 8.5, 50.0)
    block.stack('Metal1', 'Metal3', 8.5, 49.25, 10.5, 49.93)
    block.stack('Metal1', 'TopMetal1', 8.5, 50.0 + length + 0.07, 10.5, 52.9)
    block.rect('TopMetal1', 8.0, 50.0 + length + 0.07, 11.0, 60.0)

    # re2 from the emit node to the left ring
    length = resistor(block, parts['xre2'], 3.2, 50.0)
    block.rect('Metal1', RING, 49.25, 4.2, 49.93)
    block.rect('Metal1', 3.2, 50.0 + length + 0.07, 10.5, 50.0 + length + 0.75)

    # substrate ties below and above the array
    block.device('ptap1', {'w': '14u', 'l': '1u'}, 11.0, 26.5)
    block.rect('Metal1', 11.0, 26.7, 28.0, 27.3)
    block.rect('Metal1', 27.0, RING, 28.0, 27.3)
    block.device('ptap1', {'w': '12u', 'l': '1u'}, 12.0, 53.0)
    block.rect('Metal1', RING, 53.2, 24.0, 53.8)

    # collector bus, out leaves on topmetal1 between ce2 and cbyp2
    block.rect('Metal3', 25.6, rows[0] + 1.01, 26.6, 52.0)
    block.stack('Metal3', 'TopMetal1', 24.6, 50.2, 27.6, 53.2)
    block.rect('TopMetal1', 24.6, 50.2, 48.0, 53.2)
    block.rect('TopMetal1', 45.0, 50.2, 48.0, 68.0)
    block.port('out', 'TopMetal1', 45.0, 64.0, block.width, 68.0)

    # rer2 from the reference emitter down to the bottom ring
    start = 23.15
    length = resistor(block, parts['xrer2'], 29.5, start)
    block.rect('Metal1', 29.5, start + length + 0.07, 30.5, rows[1] + 0.77)
    block.vias(VIAS[0], 29.5, rows[1] - 0.785, 30.5, rows[1] + 0.77)
    block.rect('Metal1', 29.5, RING, 30.5, start - 0.07)

    # degeneration bypass ce2 at the top left, its bottom plate tied to the left ring
    ce2 = capacitor(block, parts['xce2'], 4.5, 58.5)
    block.rect('Metal5', 0.3, ce2[1] - 0.6, ce2[2] + 0.6, ce2[3] + 0.6)
    block.stack('Metal3', 'Metal5', 0.3, ce2[1] - 0.6, RING - 0.1, ce2[3] + 0.6, inset=0.15)

    # bias bypass cbyp2 at the bottom right, its top plate is the ib node
    cbyp2 = capacitor(block, parts['xcbyp2'], 38.0, 4.5)
    block.rect('Metal5', cbyp2[0] - 0.6, cbyp2[1] - 0.6, block.width - 0.1, cbyp2[3] + 0.6)
    block.stack('Metal3', 'Metal5', block.width - RING + 0.1, cbyp2[1] - 0.6, block.width - 0.1, cbyp2[3] + 0.6, inset=0.15)
    block.stack('Metal1', 'TopMetal1', 33.5, rows[1] + 1.01, 36.5, 44.0)
    block.rect('TopMetal1', 33.5, rows[1] + 1.01, cbyp2[0] + 2.0, 44.0)

    # rb2 in two segments between cc1 and cbyp2, base on the left end, ib on the right
    length = resistor(block, parts['xrb2'], 32.0, 4.0, segments=2)
    block.stack('Metal1', 'Metal5', 31.5, 2.9, 33.2, 4.0 - 0.13)
    block.rect('Metal5', cc1[2], 2.9, 33.2, 4.5)
    block.stack('Metal1', 'Metal4', 33.8, 2.9, 35.5, 4.0 - 0.13)
    block.stack('Metal4', 'TopMetal1', 33.8, 0.5, 35.5, 4.0 - 0.13)
    block.rect('TopMetal1', 33.8, 0.0, cbyp2[0] + 2.0, cbyp2[1] + 1.5)
    block.port('ib', 'TopMetal1', 33.8, 0.0, 40.0, 4.0)

    # rbr2 in four segments above cbyp2, rbase on the left end, ib on the right
    length = resistor(block, parts['xrbr2'], 51.0, 48.5, segments=4)
    block.vias(VIAS[1], 27.0, rows[1] - 2.6, 28.0, rows[1] - 1.03)
    block.rect('Metal3', 27.0, rows[1] - 2.6, 28.0, 47.0)
    block.rect('Metal3', 27.0, 46.0, 52.0, 47.0)
    block.stack('Metal1', 'Metal3', 51.0, 46.0, 52.0, 48.5 - 0.13)
    block.stack('Metal1', 'TopMetal1', 56.5, 45.8, 58.5, 48.5 - 0.13)
    block.rect('TopMetal1', 56.5, cbyp2[3] - 2.0, 58.5, 48.5 - 0.13)

    # r2 from vddf at the top edge down to peak
    length = resistor(block, parts['xr2'], 60.0, 86.0)
    top = 86.0 + length
    block.rect('Metal1', 59.5, top + 0.13, 64.5, 91.0)
    block.stack('Metal1', 'TopMetal1', 59.5, top + 1.0, 64.5, 91.0)
    block.port('vddf', 'TopMetal1', 59.5, top + 1.0, 64.5, block.height)
    block.rect('Metal1', 59.5, 81.0, 64.5, 86.0 - 0.13)
    block.stack('Metal1', 'TopMetal1', 59.5, 81.0, 64.5, 84.5)
    block.port('peak', 'TopMetal1', 59.5, 81.0, block.width, 84.5)

    block.port('vss', 'Metal1', 0.0, 0.0, 10.0, RING)
    return block


# hohband_core

FLOORPLAN = {
    'hohband_bias': (0.0, 0.0),
    'hohband_input': (0.0, 72.0),
    'hohband_gain': (128.0, 72.0),
    'hohband_output': (210.0, 72.0),
    'hohband_decap': (0.0, 236.0),
}


def new_layout():
    layout = pya.Layout()
    layout.technology_name = 'sg13g2'
    layout.dbu = 0.001
    return layout


def draw_core(layout):
    core = Block(layout, 'hohband_core', 300.0, 364.0)
    blocks = {
        'hohband_bias': draw_bias(layout),
        'hohband_decap': draw_decap(layout),
        'hohband_output': draw_output(layout),
        'hohband_input': draw_input(layout),
        'hohband_gain': draw_gain(layout),
    }
    for name, (x, y) in FLOORPLAN.items():
        core.cell.insert(pya.CellInstArray(blocks[name].cell.cell_index(), pya.Trans(um(x), um(y))))

    def moved(name, port):
        metal, (x1, y1, x2, y2) = blocks[name].ports[port]
        x, y = FLOORPLAN[name]
        return metal, (x1 + x, y1 + y, x2 + x, y2 + y)

    # supply from the top edge down to the bias block
    metal, (x1, y1, x2, y2) = moved('hohband_decap', 'vdd')
    core.rect(metal, x1, FLOORPLAN['hohband_gain'][1], x2, y1)
    core.label('vdd', metal, (x1, y2 - 2.0, x2, y2))
    metal, (x3, y3, x4, y4) = moved('hohband_output', 'vdd')
    core.rect(metal, x2, y3, x3, y4)
    metal, (x1, y1, x2, y2) = moved('hohband_decap', 'vss')
    core.label('vss', metal, (x1, y2 - 2.0, x2, y2))

    # i1, i2 and i3 from the bias block up into the reference of each stage
    for current, stage in (('i1', 'hohband_input'), ('i2', 'hohband_gain'), ('i3', 'hohband_output')):
        metal, (x1, y1, x2, y2) = moved('hohband_bias', current)
        metal, (x3, y3, x4, y4) = moved(stage, 'ib')
        core.rect(metal, max(x1, x3), y2 - 2.0, min(x2, x4), y3 + 2.0)

    # rf output side
    metal, box = moved('hohband_output', 'rfout')
    core.label('rfout', metal, (box[2] - 2.0, box[1], box[2], box[3]))
    metal, box = moved('hohband_output', 'collector')
    core.label('c3', metal, (box[2] - 2.0, box[1], box[2], box[3]))

    # input side at the left edge
    for pin, port in (('rfin', 'rfin'), ('emit', 'emit'), ('ret', 'ret'), ('vssrf', 'vssrf')):
        metal, box = moved('hohband_input', port)
        core.label(pin, metal, (box[0], box[1], box[0] + 2.0, box[3]))

    # n1 from the input stage to cc1, and its coil pin straight down over the bias block
    metal, box = moved('hohband_input', 'out')
    core.rect('TopMetal2', 126.0, 0.0, 130.0, box[3])
    core.vias(VIAS[5], 126.0, box[1], 130.0, box[3])
    core.label('n1', 'TopMetal2', (126.0, 0.0, 130.0, 2.0))
    metal, box = moved('hohband_input', 'peak')
    core.rect(metal, box[0], 0.0, box[2], box[1])
    core.label('peak1', metal, (box[0], 0.0, box[2], 2.0))

    # vddf from the strip along the bottom of the decap array to r1 and r2
    strip = moved('hohband_decap', 'vddf')[1]
    metal, box = moved('hohband_input', 'vddf')
    core.rect(metal, box[0], box[3] - 2.0, box[2], strip[1] + 4.0)
    core.vias(VIAS[5], box[0], strip[1], box[2], strip[1] + 4.0)
    metal, box = moved('hohband_gain', 'vddf')
    core.rect(metal, box[0], box[3] - 2.0, box[2], strip[1] + 2.0)

    # n2 and peak2 cross under the vdd strap on topmetal1 and reach the right edge on topmetal2
    # The topmetal1 ends stop 2 um short of the top plate of cc2, which leaves one topvia2
    # between them and keeps the topmetal2 4.5 um from the strap (they run side by side for
    # a few um only).
    edge = FLOORPLAN['hohband_output'][0]
    for pin, port in (('n2', 'out'), ('peak2', 'peak')):
        metal, box = moved('hohband_gain', port)
        core.rect('TopMetal1', edge, box[1], edge + 2.9, box[3])
        core.vias(VIAS[5], edge + 1.0, box[1], edge + 2.9, box[3])
        core.rect('TopMetal2', edge + 1.0, box[1], core.width, box[3])
        core.label(pin, 'TopMetal2', (core.width - 2.0, box[1], core.width, box[3]))

    # pins of the bias block, on stubs at the edge
    stubs = {
        'ibias': (230.0, 0.0, 236.0, 6.0),
        'trim2': (244.0, 0.0, 250.0, 6.0),
        'trim1': (258.0, 0.0, 264.0, 6.0),
        'trim0': (272.0, 0.0, 278.0, 6.0),
    }
    for name, box in stubs.items():
        core.rect('TopMetal2', *box)
        core.label(name, 'TopMetal2', box)
    return core


def main():
    os.makedirs(OUTPUT, exist_ok=True)

    layout = new_layout()
    draw_core(layout)
    core = layout.cell('hohband_core')
    layout.write(os.path.join(OUTPUT, 'hohband_core.gds'), pya.SaveLayoutOptions())
    print('hohband_core', core.bbox().width() / 1000, 'x', core.bbox().height() / 1000, 'um')

    # every drawn block alone, with its ports labelled, for its own checks
    for draw in (draw_bias, draw_decap, draw_output, draw_input, draw_gain):
        layout = new_layout()
        block = draw(layout)
        block.label_ports()
        options = pya.SaveLayoutOptions()
        options.add_cell(block.cell.cell_index())
        layout.write(os.path.join(OUTPUT, block.cell.name + '.gds'), options)


main()

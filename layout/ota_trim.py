import os
import re
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get('PDK_ROOT', ''), 'ihp-sg13g2', 'libs.tech', 'klayout', 'python')
if not os.path.isdir(KIT):
    raise SystemExit(f'no IHP SG13G2 PCells under {KIT}; set PDK_ROOT')
sys.path += [KIT, os.path.join(KIT, 'pycell4klayout-api', 'source', 'python')]
import sg13g2_pycell_lib  # noqa: E402,F401

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from netlist import flatten, number  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATICS = [os.path.join(ROOT, 'cells', name) for name in ('ota_core.spice', 'ota_trim.spice')]
OUTPUT = os.path.join(ROOT, 'build', 'layout', 'ota_trim.gds')

PORTS = ('vdd vss inp inn outp outn vcm sensep sensen tail ibias ibias_ref vref ref_sense ref_node '
         'sign half_step code0 code1 code2 code3 code4 code5 code6 code7').split()

LAYERS = {
    'activ': (1, 0), 'gatpoly': (5, 0), 'cont': (6, 0), 'metal1': (8, 0), 'metal2': (10, 0),
    'psd': (14, 0), 'via1': (19, 0), 'via2': (29, 0), 'metal3': (30, 0), 'nwell': (31, 0),
    'nbulay': (32, 0), 'via3': (49, 0), 'metal4': (50, 0), 'via4': (66, 0), 'metal5': (67, 0),
    'topvia1': (125, 0), 'topmetal1': (126, 0),
    'metal1_pin': (8, 2), 'metal3_pin': (30, 2),
}

# all in nm
GRID = 5
TRACK_PITCH = 500
VIA = 190
VIA_PAD = 290
SPINE_PITCH = 600
POWER_SPINE = 1000
PART_GAP = 800
RAIL = 500
RAIL_GAP = 900
CHANNEL_GAP = 400
ROW_GAP = 600
UNIT_L = 8
DAC_ROW = 16
# Each segment of rppd is one device of the extraction, so long resistors have long segments.
SEGMENT = 150


def nm(value_um):
    return int(round(value_um * 1000 / GRID)) * GRID


class Block:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = 'sg13g2'
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell('ota_trim')
        self.layer = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer[layer]).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, x, y, text):
        self.box(layer + '_pin', x - 90, y - 90, x + 90, y + 90)
        self.top.shapes(self.layer[layer]).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, 'SG13_dev', {k: str(v) for k, v in params.items()})
            if cell is None:
                raise SystemExit(f'the kit has no PCell {name}; set KLAYOUT_PATH to its klayout folder')
            self.variants[key] = cell
        return self.variants[key]

    def shapes_of(self, cell, layer):
        boxes = []
        iterator = cell.begin_shapes_rec(self.layer[layer])
        while not iterator.at_end():
            boxes.append(iterator.shape().bbox().transformed(iterator.trans()))
            iterator.next()
        return boxes

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(x, y))))

    def via1(self, x, y):
        half, pad = VIA // 2, VIA_PAD // 2
        self.box('via1', x - half, y - half, x + half, y + half)
        self.box('metal1', x - pad, y - pad, x + pad, y + pad)
        self.box('metal2', x - pad, y - 100, x + pad, y + 100)

    def via2(self, x, y, width=200):
        half = VIA // 2
        self.box('via2', x - half, y - half, x + half, y + half)
        self.box('metal2', x - half - 50, y - 100, x + half + 50, y + 100)
        self.box('metal3', x - width // 2, y - half - 50, x + width // 2, y + half + 50)

    def contacts(self, x1, y1, x2, y2, pitch=500):
        """a line of contacts along the longer side of a box"""
        if x2 - x1 >= y2 - y1:
            y = (y1 + y2) // 2
            for x in range(x1 + 200, x2 - 360, pitch):
                self.box('cont', x, y - 80, x + 160, y + 80)
        else:
            x = (x1 + x2) // 2
            for y in range(y1 + 200, y2 - 360, pitch):
                self.box('cont', x - 80, y, x + 80, y + 160)


class Pin:
    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, x, y


class Part:
    """A drawn device, its extent from its own origin and its pins."""

    def __init__(self, name, width, height):
        self.name, self.width, self.height = name, -(-width // 10) * 10, -(-height // 10) * 10
        self.pins, self.rail_pins = [], []
        self.draw = None


# MOS with a gate head above the fingers and its contact pad at the right

def mos(block, name, model, fingers, finger_width, length, drain, gate, source, rail_net):
    width = nm(finger_width * fingers)
    cell = block.pcell('pmos' if model == 'sg13_lv_pmos' else 'nmos',
                       w=f'{width / 1000:g}u', l=f'{length:g}u', ng=fingers)
    top = nm(finger_width)
    strips = sorted({(b.left, b.right) for b in block.shapes_of(cell, 'metal1')
                     if b.bottom <= 0 and b.top >= top - 5})
    polys = sorted({(b.left, b.right) for b in block.shapes_of(cell, 'gatpoly')})
    if len(strips) != fingers + 1 or len(polys) != fingers:
        raise SystemExit(f'unexpected PCell geometry for {name}')
    pad = strips[-1][1] + 250
    part = Part(name, pad + 360, top + 480)

    def draw(x, y):
        block.place(cell, x, y)
        block.box('gatpoly', x + polys[0][0], y + top + 100, x + pad + 360, y + top + 480)
        block.box('cont', x + pad + 100, y + top + 210, x + pad + 260, y + top + 370)
        block.box('metal1', x + pad + 50, y + top + 160, x + pad + 310, y + top + 420)
    part.draw = draw
    part.pins.append(Pin(gate, pad + 180, top + 420))
    for index, (left, right) in enumerate(strips):
        net = source if index % 2 == 0 else drain
        centre = (left + right) // 2
        if net == rail_net:
            part.rail_pins.append(Pin(net, centre, 0))
        else:
            part.pins.append(Pin(net, centre, top))
    return part


# NMOS in an isolated p-well, tied to its own source, with an n-well ring on vdd

def isolated(block, name, fingers, finger_width, length, drain, gate, source):
    inner = mos(block, name, 'sg13_lv_nmos', fingers, finger_width, length, drain, gate, source, source)
    ring, margin = 1050, 1500
    tap_height = 500
    left, bottom = ring + margin, ring + margin + tap_height + RAIL_GAP
    outer_width = left + inner.width + margin + ring
    outer_height = bottom + inner.height + margin + ring
    part = Part(name, outer_width, outer_height)

    def draw(x, y):
        x0, y0 = x + left, y + bottom
        inner.draw(x0, y0)
        tap_y = y + ring + margin
        block.box('activ', x0 - 300, tap_y, x0 + inner.width, tap_y + tap_height)
        block.box('psd', x0 - 500, tap_y - 200, x0 + inner.width + 200, tap_y + tap_height + 200)
        block.box('metal1', x0 - 300, tap_y, x0 + inner.width, tap_y + tap_height)
        block.contacts(x0 - 300, tap_y, x0 + inner.width, tap_y + tap_height)
        for pin in inner.rail_pins:
            block.box('metal1', x0 + pin.x - 80, tap_y + tap_height // 2, x0 + pin.x + 80, y0)
        outer = db.Region(db.Box(x, y, x + outer_width, y + outer_height))
        hole = db.Region(db.Box(x + ring, y + ring, x + outer_width - ring, y + outer_height - ring))
        block.top.shapes(block.layer['nwell']).insert(outer - hole)
        block.box('nbulay', x + 400, y + 400, x + outer_width - 400, y + outer_height - 400)
        ring_active = (db.Region(db.Box(x + 240, y + 240, x + outer_width - 240, y + outer_height - 240))
                       - db.Region(db.Box(x + ring - 240, y + ring - 240,
                                          x + outer_width - ring + 240, y + outer_height - ring + 240)))
        block.top.shapes(block.layer['activ']).insert(ring_active)
        for x1, x2 in ((x + 240, x + ring - 240), (x + outer_width - ring + 240, x + outer_width - 240)):
            block.box('metal1', x1, y + 240, x2, y + outer_height - ring)
            block.contacts(x1, y + ring, x2, y + outer_height - ring)
        block.box('metal1', x + 240, y + 240, x + outer_width - 240, y + ring - 240)
        block.contacts(x + ring, y + 240, x + outer_width - ring, y + ring - 240)
        # contacts on the top side, which the pins cross, keep the tie within reach
        crossings = [left + p.x for p in inner.pins] + [left + first_source.x, ring // 2]
        tie_y = y + outer_height - ring // 2
        for tie_x in range(x + ring + 1000, x + outer_width - ring - 500, 2000):
            if all(abs(tie_x - (x + c)) > 800 for c in crossings):
                block.box('cont', tie_x - 80, tie_y - 80, tie_x + 80, tie_y + 80)
                block.box('metal1', tie_x - 160, tie_y - 160, tie_x + 160, tie_y + 160)
    first_source = inner.rail_pins[0]
    part.draw = draw
    part.pins = [Pin(p.net, p.x + left, p.y + bottom) for p in inner.pins]
    part.pins.append(Pin(source, first_source.x + left, inner.height - 480 + bottom))
    part.pins.append(Pin('vdd', ring // 2, outer_height - ring))
    return part


# rppd, one PCell of serial segments; terminals below rise beside the body

def resistor(block, name, width, segment, segments, first, last, gap=1000):
    w, length = nm(width), nm(segment)
    cell = block.pcell('rppd', w=f'{width:g}u', l=f'{segment:g}u', b=0,
                       NumberOfSegments=segments, SegmentConnection='Serial',
                       SegmentSpacing=f'{(w + gap) / 1000:g}u')
    lefts = sorted({b.left for b in block.shapes_of(cell, 'gatpoly')})
    if len(lefts) != segments:
        raise SystemExit(f'unexpected PCell geometry for {name}')
    lift = 650
    left_riser = 300
    x_body = left_riser + 280
    last_left = x_body + lefts[-1]
    right_riser = last_left + w + 260
    part = Part(name, right_riser + 380, lift + length + 430)

    def draw(x, y):
        block.place(cell, x + x_body, y + lift)
        block.box('metal1', x + left_riser - 80, y + lift - 430, x + x_body + w // 2, y + lift - 130)
        if segments % 2 == 0:
            block.box('metal1', x + last_left + w // 2, y + lift - 430, x + right_riser + 80, y + lift - 130)
    part.draw = draw
    part.pins.append(Pin(first, left_riser, lift - 430))
    if segments % 2 == 0:
        part.pins.append(Pin(last, right_riser, lift - 430))
    else:
        part.pins.append(Pin(last, last_left + w // 2, lift + length + 130))
    return part


# devices of the schematic, by name

class Schematic:
    def __init__(self):
        self.devices = {d.name: d for d in flatten(SCHEMATICS, 'ota_trim')}
        self.drawn = {}

    def mos(self, block, name, pieces=None, rail='vss', well=False):
        device = self.devices[name]
        drain, gate, source, bulk = device.nets
        w, length = number(device.params['w']), number(device.params['l'])
        ng, m = int(device.params.get('ng', 1)), int(device.params.get('m', 1))
        fingers, finger_width = ng * m, w / ng / 1e-6
        pieces = pieces or [fingers]
        if sum(pieces) != fingers:
            raise SystemExit(f'{name}: pieces {pieces} do not make {fingers} fingers')
        self.drawn[name] = self.drawn.get(name, 0) + fingers
        parts = []
        for index, count in enumerate(pieces):
            label = f'{name}.{index}'
            if well:
                parts.append(isolated(block, label, count, finger_width, length / 1e-6, drain, gate, source))
            else:
                parts.append(mos(block, label, device.model, count, finger_width, length / 1e-6,
                                 drain, gate, source, rail))
        return parts

    def resistor(self, block, name, segments=None, units=None):
        """segments of one PCell, or units drawn apart and chained through the routing"""
        device = self.devices[name]
        first, last, _ = device.nets
        w, length = number(device.params['w']) / 1e-6, number(device.params['l']) / 1e-6
        self.drawn[name] = 1
        if units:
            unit = length / units
            links = [first] + [f'{name}.{k}' for k in range(1, units)] + [last]
            return [resistor(block, f'{name}.{k}', w, unit, 1, links[k], links[k + 1]) for k in range(units)]
        if not segments:
            near = sorted(range(1, int(length / 30) + 2), key=lambda n: abs(length / n - SEGMENT))
            segments = next(n for n in near if abs(length / n * 200 - round(length / n * 200)) < 1e-6)
        if abs(length / segments * 200 - round(length / segments * 200)) > 1e-6:
            raise SystemExit(f'{name}: {segments} segments are off the 5 nm grid')
        return [resistor(block, name, w, length / segments, segments, first, last)]

    def dummy(self, block, fingers=1):
        return mos(block, 'dummy', 'sg13_lv_pmos', fingers, 2, UNIT_L, 'vdd', 'vdd', 'vdd', 'vdd')

    def check(self):
        missing = [name for name, d in self.devices.items()
                   if d.model != 'cparasitic' and name not in self.drawn]
        if missing:
            raise SystemExit('not drawn: ' + ' '.join(missing))


# rows, bottom to top

def dac_rows(block, schematic):
    """Each row is one group of units and its cascode. Bits 5 to 7 are spread evenly about the
    centre of the array, bits 0 to 4 sit at its centre, and dummies close every row and the array."""

    def group(names):
        parts = [schematic.dummy(block)]
        for name in names:
            parts += schematic.mos(block, name, rail='vdd')
        for name in names:
            parts += schematic.mos(block, name + '_cascode', rail='vdd')
        return ('pmos', parts + [schematic.dummy(block)])

    def reference(index):
        return ('pmos', [schematic.dummy(block)] + schematic.mos(block, 'XMref_unit', pieces=[14] * 7, rail='vdd')[index:index + 1]
                + [schematic.dummy(block)])

    half = ['7_0', '7_0', '6_0', '6_0', '7_1', '7_1', '5_0', '5_0', '7_2', '7_2', '6_1', '6_1', '7_3', '7_3']
    sides = ['r', 'l'] * 7
    upper = [f'XM{side}{bit}' for side, bit in zip(sides, half)]
    lower_half = ['7_4', '7_4', '6_2', '6_2', '7_5', '7_5', '5_1', '5_1', '7_6', '7_6', '6_3', '6_3', '7_7', '7_7']
    lower = [f'XM{side}{bit}' for side, bit in zip(['l', 'r'] * 7, lower_half)][::-1]
    rows = [('pmos', [schematic.dummy(block, DAC_ROW + 2)])]
    rows += [group([name]) for name in lower]
    rows += [reference(k) for k in range(4)]
    rows += [group(['XMl4_1', 'XMr4_1'])]
    rows += [group(['XMl3', 'XMl2', 'XMl1', 'XMl0'])]
    rows += [('pmos', [schematic.dummy(block)]
              + schematic.mos(block, 'XMcascode_bias_unit', rail='vdd')
              + schematic.mos(block, 'XMhalf_1', rail='vdd') + schematic.mos(block, 'XMhalf_2', rail='vdd')
              + schematic.mos(block, 'XMsink_half_1', rail='vdd') + schematic.mos(block, 'XMsink_half_2', rail='vdd')
              + schematic.mos(block, 'XMcascode_bias_diode', rail='vdd')
              + schematic.mos(block, 'XMhalf_cascode', rail='vdd')
              + schematic.mos(block, 'XMsink_half_cascode', rail='vdd')
              + [schematic.dummy(block)])]
    rows += [group(['XMr3', 'XMr2', 'XMr1', 'XMr0'])]
    rows += [group(['XMr4_0', 'XMl4_0'])]
    rows += [reference(k) for k in range(4, 7)]
    rows += [group([name]) for name in upper]
    rows += [('pmos', [schematic.dummy(block, DAC_ROW + 2)])]
    return rows


def rows_of(block, schematic):
    s = schematic
    rows = []
    # R_S halves and R_REF, one unit, interleaved
    units = {'L': s.resistor(block, 'Xcore.XRsl', units=15) + s.resistor(block, 'Xcore.XRsl_unit', units=1),
             'R': s.resistor(block, 'Xcore.XRsr', units=15) + s.resistor(block, 'Xcore.XRsr_unit', units=1),
             'F': [p for k in range(1, 35) for p in s.resistor(block, f'XRref{k}', units=1)]}
    order = []
    for k in range(16):
        order += ['L', 'F', 'R', 'F'] if k % 2 == 0 else ['R', 'F', 'L', 'F']
    order = ['F'] + order + ['F']
    taken = {'L': 0, 'R': 0, 'F': 0}
    array = [resistor(block, 'dummy', 1.5, 16.875, 1, 'vss', 'vss') for _ in range(2)]
    for key in order:
        array.append(units[key][taken[key]])
        taken[key] += 1
    array += [resistor(block, 'dummy', 1.5, 16.875, 1, 'vss', 'vss') for _ in range(2)]
    rows.append(('resistor', array))
    # the long resistors in one row of long segments
    rows.append(('resistor', s.resistor(block, 'Xcore.XRfoldp') + s.resistor(block, 'Xcore.XRfoldn')
                 + s.resistor(block, 'Xcore.XRsinkp') + s.resistor(block, 'Xcore.XRsinkn')
                 + s.resistor(block, 'XRsink_diode', segments=2) + s.resistor(block, 'XRsink', segments=2)
                 + s.resistor(block, 'Xcore.XRcmp') + s.resistor(block, 'Xcore.XRcmn')
                 + s.resistor(block, 'Xcore.XRcmfb') + s.resistor(block, 'Xcore.XRbias_sink')
                 + s.resistor(block, 'Xcore.XRpbias') + s.resistor(block, 'Xcore.XRncascode_top')
                 + s.resistor(block, 'Xcore.XRpcascode')
                 + s.resistor(block, 'Xcore.XRncascode') + s.resistor(block, 'Xcore.XRpbias_sink')
                 + s.resistor(block, 'Xcore.XRcm_tailp') + s.resistor(block, 'Xcore.XRcm_tailn')))
    # input pair, common centroid, each half in its own well
    first, second = s.mos(block, 'Xcore.XM1', pieces=[2, 2], well=True), s.mos(block, 'Xcore.XM2', pieces=[2, 2], well=True)
    rows.append(('isolated', [first[0], second[0], second[1], first[1]]))
    rows.append(('nmos', [p for name in ('Xcore.XMsinkp', 'Xcore.XMncascp', 'Xcore.XMbias_sink', 'Xcore.XMbias_cascode',
                                         'Xcore.XMpbias_sink', 'Xcore.XMncascode_diode', 'Xcore.XMncascn', 'Xcore.XMsinkn')
                          for p in s.mos(block, name)]))
    rows.append(('nmos', [p for name in ('Xcore.XMcm_tailp', 'Xcore.XMsensep', 'Xcore.XMrefp', 'Xcore.XMrefn',
                                         'Xcore.XMsensen', 'Xcore.XMcm_tailn')
                          for p in s.mos(block, name)]))
    rows.append(('pmos', [p for name in ('Xcore.XMfoldp', 'Xcore.XMpcascp', 'Xcore.XMcmp', 'Xcore.XMpbias',
                                         'Xcore.XMncascode_source', 'Xcore.XMsense_x', 'Xcore.XMcmfb',
                                         'Xcore.XMcmn', 'Xcore.XMpcascn', 'Xcore.XMfoldn')
                          for p in s.mos(block, name, rail='vdd')]))
    # reference amplifier, follower and M sink
    rows.append(('nmos', [p for name in ('XMref_bias', 'XMref_bias_sink', 'XMcascode_bias_sink', 'XMref_load_diode',
                                         'XMref_load', 'XMref_second', 'XMref_pass')
                          for p in s.mos(block, name)]))
    rows.append(('nmos', [p for name in ('XMsink_diode', 'XMsink', 'XMsink_diode_top', 'XMsink_top')
                          for p in s.mos(block, name)]))
    rows.append(('pmos', [p for name in ('XMref_tail_diode', 'XMref_tail', 'XMref_second_load',
                                         'XMref_in_sense', 'XMref_in_vref')
                          for p in s.mos(block, name, rail='vdd')]))
    rows.append(('pmos', s.mos(block, 'XMref_leak', pieces=[49, 49], rail='vdd')))
    # steering switches and the logic complements
    switches = []
    for side in 'rl':
        for bit in range(8):
            for switch in ('XScode', 'XScode_active', 'XSoff', 'XSoff_active', 'XSidle'):
                switches += s.mos(block, f'XS{side}{bit}.{switch}')
    for name in ('XShalf_l1', 'XShalf_l2', 'XShalf_r1', 'XShalf_r2', 'XShalf_m'):
        switches += s.mos(block, name)
    rows.append(('nmos', switches[:45]))
    rows.append(('nmos', switches[45:]))
    inverters = ['sign', 'half'] + [str(k) for k in range(8)]
    rows.append(('nmos', [p for k in inverters for p in s.mos(block, f'XMinv{k}_n' if k.isdigit() else f'XMinv_{k}_n')]))
    rows.append(('pmos', [p for k in inverters for p in s.mos(block, f'XMinv{k}_p' if k.isdigit() else f'XMinv_{k}_p', rail='vdd')]))
    rows += dac_rows(block, schematic)
    return rows


# MIM capacitor right of the spines; its bottom plate reaches the first net's spine on Metal5,
# its top plate the second's on TopMetal1

def capacitor(block, schematic, name, x, y, spine_x, spine_span):
    device = schematic.devices[name]
    top_net, bottom_net = device.nets
    schematic.drawn[name] = 1
    w, length = number(device.params['w']) / 1e-6, number(device.params['l']) / 1e-6
    cell = block.pcell('cmim', w=f'{w:g}u', l=f'{length:g}u')
    block.place(cell, x, y)
    bottom_y, top_y = y + 2500, y + nm(length) - 3000
    xb, xt = spine_x[bottom_net], spine_x[top_net]
    block.box('metal5', xb - 300, bottom_y - 500, x, bottom_y + 500)
    stack(block, xb, bottom_y, 'metal5')
    block.box('topmetal1', xt - 1000, top_y - 1000, x + 1000, top_y + 1000)
    block.box('topvia1', xt - 210, top_y - 210, xt + 210, top_y + 210)
    block.box('metal5', xt - 400, top_y - 400, xt + 400, top_y + 400)
    stack(block, xt, top_y, 'metal5')
    for net, at in ((bottom_net, bottom_y), (top_net, top_y)):
        low, high = spine_span[net]
        spine_span[net] = (min(low, at), max(high, at))
    return y + nm(length)


def stack(block, x, y, upper):
    half = VIA // 2
    for via, metal in (('via3', 'metal4'), ('via4', 'metal5')):
        block.box(via, x - half, y - half, x + half, y + half)
        block.box(metal, x - 200, y - 200, x + 200, y + 200)
        if metal == upper:
            break
    block.box('metal3', x - 100, y - 200, x + 100, y + 200)


# placement and routing: each row's pins rise to the channel above it, where a net has a
# Metal2 track; a net in several rows, and every port, has a Metal3 spine right of the rows.

# Spines left to right: the steering logic beside the supplies, the DAC outputs, the bias and the
# input pair's nets, with a grounded spine between groups. On shared tracks sign and tap_l coupled
# by 45 fF, and each change of sign kicked x1 by 1.4 mV.
SIGNAL_SPINES = ('outp', 'sensep', 'foldp', 'inp', 'sl', 'tap_l', 'tail', 'tap_r', 'sr', 'inn', 'foldn',
                 'sensen', 'outn')


def is_logic(net):
    return re.fullmatch(r'(code\d|sign|half_step)(_b)?', net) is not None


def spine_groups(nets):
    nets = sorted(set(nets) - {'vss', 'vdd'})
    logic = [net for net in nets if is_logic(net)]
    outputs = [net for net in nets if re.fullmatch(r'[lr]\d|half', net)]
    signal = [net for net in SIGNAL_SPINES if net in nets]
    bias = [net for net in nets if net not in logic + outputs + signal]
    return [logic, outputs, bias, signal]


def pack(intervals):
    tracks = []
    assignment = {}
    for net, start, end in sorted(intervals, key=lambda item: item[1]):
        for index, last in enumerate(tracks):
            if last + 1000 < start:
                tracks[index] = end
                assignment[net] = index
                break
        else:
            tracks.append(end)
            assignment[net] = len(tracks) - 1
    return assignment, len(tracks)


def build():
    block = Block()
    schematic = Schematic()
    rows = rows_of(block, schematic)

    placed = []
    for kind, parts in rows:
        xs, x = [], 0
        for part in parts:
            xs.append(x)
            x += part.width + PART_GAP
        placed.append({'kind': kind, 'parts': parts, 'xs': xs, 'width': x - PART_GAP,
                       'height': max(p.height for p in parts)})

    rows_of_net = {}
    for index, row in enumerate(placed):
        for part in row['parts']:
            for pin in part.pins:
                rows_of_net.setdefault(pin.net, set()).add(index)
    spine_nets = [net for net, found in rows_of_net.items() if len(found) > 1 or net in PORTS]
    for net in PORTS:
        if net not in spine_nets:
            raise SystemExit(f'port {net} has no pin')
    right = max(row['width'] for row in placed) + 3000
    spine_x = {'vss': right + 500, 'vdd': right + 2500}
    shield_x = []
    slot = 0
    for group in spine_groups(spine_nets):
        if slot:
            shield_x.append(right + 4500 + (slot + 1) * SPINE_PITCH)
            slot += 3
        for net in group:
            spine_x[net] = right + 4500 + slot * SPINE_PITCH
            slot += 1
    spine_span = {}
    right_cap = right + 4500 + slot * SPINE_PITCH + 5000

    y = 0
    for row in placed:
        kind = row['kind']
        rail_net = {'nmos': 'vss', 'resistor': 'vss', 'pmos': 'vdd'}.get(kind)
        base = y + RAIL + RAIL_GAP if rail_net else y
        pins = []
        for part, x in zip(row['parts'], row['xs']):
            part.draw(x, base)
            pins += [Pin(p.net, x + p.x, base + p.y) for p in part.pins]
            for p in part.rail_pins:
                block.box('metal1', x + p.x - 80, y + RAIL // 2, x + p.x + 80, base + 10)
        by_net = {}
        for pin in pins:
            by_net.setdefault(pin.net, []).append(pin)
        intervals = []
        for net, found in by_net.items():
            xs = [p.x for p in found]
            if net in spine_x:
                intervals.append((net, min(xs), spine_x[net]))
            elif len(found) > 1:
                intervals.append((net, min(xs), max(xs)))
            else:
                raise SystemExit(f'net {net} has one pin only')
        # the logic's tracks lie above the others, past a grounded track
        analog, count = pack([item for item in intervals if not is_logic(item[0])])
        logic, logic_count = pack([item for item in intervals if is_logic(item[0])])
        channel = base + row['height'] + CHANNEL_GAP
        track_y = {net: channel + 300 + index * TRACK_PITCH for net, index in analog.items()}
        if logic_count:
            shield_y = channel + 300 + count * TRACK_PITCH
            block.box('metal2', -300, shield_y - 100, spine_x['vss'] + 150, shield_y + 100)
            block.via2(spine_x['vss'], shield_y, 1000)
            track_y.update({net: shield_y + (index + 1) * TRACK_PITCH for net, index in logic.items()})
            count += logic_count + 1
        for net, start, end in intervals:
            ty = track_y[net]
            block.box('metal2', start - 150, ty - 100, end + 150, ty + 100)
            if net in spine_x:
                block.via2(end, ty)
                low, high = spine_span.get(net, (ty, ty))
                spine_span[net] = (min(low, ty), max(high, ty))
        for pin in pins:
            ty = track_y[pin.net]
            block.box('metal1', pin.x - 80, pin.y, pin.x + 80, ty)
            block.via1(pin.x, ty)
        if rail_net:
            spine = spine_x[rail_net]
            ry = y + RAIL // 2
            block.box('activ', -300, y, row['width'] + 300, y + RAIL)
            block.contacts(-300, y, row['width'] + 300, y + RAIL)
            block.box('metal1', -300, y, spine + 300, y + RAIL)
            block.via1(spine, ry)
            block.via2(spine, ry, 1000)
            block.box('metal2', spine - 300, ry - 150, spine + 300, ry + 150)
            low, high = spine_span.get(rail_net, (ry, ry))
            spine_span[rail_net] = (min(low, ry), max(high, ry))
            if rail_net == 'vss':
                for x in shield_x:
                    block.box('metal4', spine - 200, ry - 200, x + 200, ry + 200)
                    stack(block, spine, ry, 'metal4')
                    stack(block, x, ry, 'metal4')
            if rail_net == 'vss':
                block.box('psd', -500, y - 200, row['width'] + 500, y + RAIL + 200)
            else:
                block.box('nwell', -800, y - 400, row['width'] + 800, base + row['height'] + 100)
        y = channel + 300 + max(count - 1, 0) * TRACK_PITCH + 300 + ROW_GAP

    top = y + 2000
    caps_y = top + 5000
    for name in ('Xcore.XCcmfb_bypass', 'XCref_compensation'):
        caps_y = capacitor(block, schematic, name, right_cap, caps_y, spine_x, spine_span) + 5000
    schematic.check()
    for net, x in spine_x.items():
        low, high = spine_span[net]
        if net in PORTS:
            high = max(high, top)
        half = 500 if net in ('vss', 'vdd') else 100
        block.box('metal3', x - half, low - 150, x + half, high + 150)
        if net in PORTS:
            block.label('metal3', x, top - 100, net)
    low = spine_span['vss'][0]
    for x in shield_x:
        block.box('metal3', x - 100, low - 150, x + 100, top + 150)
    return block


if __name__ == '__main__':
    block = build()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    block.layout.write(OUTPUT)
    print(f'wrote {OUTPUT}')

#!/usr/bin/env python3
# ==============================================================================
# vitora_core.py   Assembly of the analog core from its drawn cells
# ==============================================================================
"""Place the drawn cells of vitora_core, wire them and write its GDS and LEF.

Run with the KLayout Python:
$PYTHON_EXE layout/vitora_core.py [output.gds] [--lef output.lef]
"""

import sys
from pathlib import Path

import pya

GDS = Path("build/gds")

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Metal3.pin":  (30, 2),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Metal4.pin":  (50, 2),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "Metal5.pin":  (67, 2),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
CUT = 0.19

# ------------------------------------------------------------------------------
# Ring and its switch rows
# ------------------------------------------------------------------------------

TYPES = ["f1", "sp", "s1", "s2", "f2", "sn"]
COLUMNS = [-8.0, -5.0, -2.0, 2.0, 5.0, 8.0]
COLUMN_TYPES = ["f1", "sp", "s1", "s2", "sn", "f2"]
AXIS = 77.6                     # the bottom row mirrors the top about AXIS / 2
GATE_LEVEL = 83.65              # g pins under the nmos, top row
BULK_LEVEL = 91.95              # b pins over the pmos, top row
STACK_SHIFT = 0.45              # g right of the node strap, b left of the bus strap
JOINER = 108.25                 # centre of the f1 joiner, one more um for each type
VDDA_JOINER = -4.1
VSS_JOINER = -2.1


def star(node):
    position = node if node else 8
    return position * 11.0 + 6.0


def switches(top):
    """(x, kind, node) of the 24 switches of one row, left to right."""
    found = []
    for node in range(8):
        if (node % 2 == 1) == top:
            for kind, offset in zip(COLUMN_TYPES, COLUMNS):
                found.append((star(node) + offset, kind, node))
    return sorted(found)


# ------------------------------------------------------------------------------
# Driver tiles and their arrays
# ------------------------------------------------------------------------------

TILE_WIDTH = 13.5
TILE_HEIGHT = 40.0
TILE_G = 11.75                  # Metal3 outputs at the tile's top edge
TILE_GB = 7.9
TILE_IN = 3.9                   # Metal3 input track, extended down
TILE_IN_LOW = 3.85
ARRAY_COLUMNS = 8
ARRAY_ROWS = 3
CHANNEL = 8.0                   # outputs below, inputs above
PITCH = TILE_HEIGHT + CHANNEL
LEVEL = 0.5                     # wire pitch in the channels
WIRE = 0.26
OUT_LEVELS = 6

# Track centres kept clear of the tile's Metal4 pads (x 1.1, 8.45, 10.3) and,
# where a track starts, of the output stubs (7.9, 11.75)
FORBIDDEN = [(0.55, 1.65), (7.3, 9.0), (9.75, 10.85), (11.15, 12.35)]
TRACK_GAP = 0.6
TRACK = 0.24

# ------------------------------------------------------------------------------
# Core floorplan (um)
# ------------------------------------------------------------------------------

GUARD = (0.5, 1.5)              # p-tap ring, from each edge
RAILS = {"vss": (2.0, 3.2), "vddl": (3.6, 4.8), "vdda": (5.2, 6.4)}
RX, RY = 11.6, 174.0            # ring origin
BOTTOM_ARRAY = (RX + 7.0, 13.5)         # left edge, foot of row 0
TOP_ARRAY = (RX - 4.0, 412.1)           # mirrored, so row 0 hangs from here
WIDTH = 258.2
HEIGHT = 425.0

# Op-amps turned by 90 degrees, both alike, pins on their left edge
OPAMP_PINS = {"vss": 103.0, "ibias": 104.6, "out": 105.4, "vdda": 111.8, "inn": 112.6, "inp": 113.4}
OPAMP_EDGE = 108.3              # pin edge, from the cell's origin
OPAMP_X = 244.7                 # origin, so the edge is at 136.4
OPAMP_Y = {"op2": 36.0, "op1": 166.0}
BUS_X = {"f": 129.0, "s": 129.8, "a2": 130.6, "a1": 131.4, "i2": 132.2, "i1": 133.0,
         "vdda": 134.0, "vss": 135.0}
BUS = 0.3

# Joiner taps. Each op-amp's route from its pins to its ring joiners is
# (joiner to bus line) + (bus line to pin height) + (stub to pin); the taps
# below make the two op-amps' routes exactly equal, which build() asserts.
TAPS = {"f1": 210.8, "f2": 206.0, "s1": 216.6, "s2": 211.6, "sp": 158.3, "sn": 157.3}

# Top right: polarity multiplexer and bias, turned by 180 degrees, and the
# three drivers of the bias enable and the polarity, mirrored. Their pins are
# read from the labels of their GDS.
POLMUX = (137.5, 329.4)         # lower left corner as placed
BIAS = (166.02, 315.2)
SIDE_DRIVERS = {"polx": 137.5, "pols": 151.0, "en": 166.0}
SIDE_TARGETS = {("polx", "g"): "gx", ("polx", "gb"): "bx", ("pols", "g"): "gs",
                ("pols", "gb"): "bs", ("en", "g"): "en", ("en", "gb"): "enb"}
BIAS_OUTPUTS = {"i1": "ib1", "i2": "ib2"}


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

class Canvas:
    """Shapes in the core's cell, through an optional transformation."""

    def __init__(self, layout, cell, trans=None):
        self.layout = layout
        self.cell = cell
        self.trans = trans or pya.DCplxTrans()

    def moved(self, trans):
        return Canvas(self.layout, self.cell, trans)

    def rect(self, layer, x1, y1, x2, y2):
        box = self.trans * pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def centred(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hwire(self, layer, x1, x2, y, width=WIRE, end=0.2):
        self.rect(layer, min(x1, x2) - end, y - width / 2, max(x1, x2) + end, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE, end=0.2):
        self.rect(layer, x - width / 2, min(y1, y2) - end, x + width / 2, max(y1, y2) + end)

    def via(self, lower, x, y, upper=None, pads=True):
        """Cuts from metal lower up to metal upper, with square pads."""
        upper = upper or lower + 1
        for level in range(lower, upper):
            self.centred(VIAS[level - 1], x, y, CUT, CUT)
        if pads:
            for level in range(lower, upper + 1):
                self.centred(METALS[level - 1], x, y, 0.4, 0.4)

    def label(self, layer, text, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        self.rect(layer.replace(".pin", ""), x1, y1, x2, y2)
        box = self.trans * pya.DBox(x1, y1, x2, y2)
        where = pya.DTrans(box.center().x, box.center().y)
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(pya.DText(text, where))


class Leaf:
    """A drawn cell copied into the core's layout, with its outline and pin labels."""

    def __init__(self, layout, name):
        source = pya.Layout()
        source.read(str(GDS / f"{name}.gds"))
        top = source.top_cell()
        self.box = top.dbbox()
        self.pins = {}
        for index in source.layer_indexes():
            for shape in top.shapes(index).each():
                if shape.is_text():
                    self.pins[shape.dtext.string] = shape.dtext.trans.disp.to_p()
        self.cell = copy_cell(layout, name, source, top)
        self.trans = pya.DCplxTrans()

    def turned(self, corner):
        """Turn by 180 degrees with the lower left corner at corner."""
        self.trans = pya.DCplxTrans(1.0, 180, False, corner[0] + self.box.right,
                                    corner[1] + self.box.top)
        return self.trans

    def pin(self, name):
        return self.trans * self.pins[name]

    def outline(self):
        return self.trans * self.box


def copy_cell(layout, name, source, top):
    """Copy a drawn cell's GDS into the core's layout under its own name."""

    # PCell variants of two leaves may share a name, so each leaf's go apart
    for index in top.called_cells():
        child = source.cell(index)
        child.name = f"{name}__{child.name}"
    cell = layout.create_cell(name)
    cell.copy_tree(top)
    return cell


def place(cell, child, trans):
    cell.insert(pya.DCellInstArray(child.cell_index(), trans))


# ------------------------------------------------------------------------------
# Gate tracks
# ------------------------------------------------------------------------------

def forbidden(x, origin):
    local = (x - origin) % TILE_WIDTH
    return any(low < local < high for low, high in FORBIDDEN)


def assign_tracks(row, origin):
    """Metal4 track x for each switch's g and b, near its via stacks."""
    taken = []
    tracks = {}
    for x, kind, node in row:
        for pin, stack in (("b", x - STACK_SHIFT), ("g", x + STACK_SHIFT)):
            steps = sorted((k * 0.05 for k in range(-24, 25)), key=abs)
            for step in steps:
                candidate = round(stack + step, 3)
                if forbidden(candidate, origin):
                    continue
                if all(abs(candidate - other) >= TRACK_GAP for other in taken):
                    break
            else:
                raise SystemExit(f"no track for {kind}_{pin}{node} near x {stack}")
            taken.append(candidate)
            tracks[(kind, node, pin)] = (stack, candidate)
    return tracks


def draw_gate_stacks(ring, top, tracks):
    """Via stacks at the gate pins and the Metal3 jogs to the tracks (ring frame)."""
    def level(y):
        return y if top else AXIS - y

    for (kind, node, pin), (stack, track) in tracks.items():
        y = level(GATE_LEVEL if pin == "g" else BULK_LEVEL)
        centre = stack - STACK_SHIFT if pin == "g" else stack + STACK_SHIFT
        ring.rect("Metal1", centre, y - 0.18, stack + (0.15 if pin == "g" else -0.15), y + 0.18)
        ring.centred("Via1", stack, y, CUT, CUT)
        ring.centred("Metal2", stack, y, 0.3, 0.5)
        ring.centred("Via2", stack, y, CUT, CUT)
        ring.centred("Metal3", stack, y, 0.3, 0.5)
        ring.hwire("Metal3", stack, track, y, 0.3, 0.15)
        ring.centred("Via3", track, y, CUT, CUT)
        ring.centred("Metal4", track, y, 0.38, 0.38)


# ------------------------------------------------------------------------------
# Driver arrays
# ------------------------------------------------------------------------------

def channel_levels(jogs, limit):
    """Lowest free level for each jog (x1, x2), first fit from the longest."""
    used = []
    levels = {}
    for key, (x1, x2) in sorted(jogs.items(), key=lambda item: -abs(item[1][0] - item[1][1])):
        low, high = min(x1, x2) - 0.5, max(x1, x2) + 0.5
        for level in range(limit):
            if all(not (low < other_high and other_low < high)
                   for other_level, other_low, other_high in used if other_level == level):
                used.append((level, low, high))
                levels[key] = level
                break
        else:
            raise SystemExit(f"channel full at jog {key}")
    return levels


def out_level(base, level):
    return base + 0.55 + level * LEVEL


def in_level(base, level):
    return base - 0.55 - level * LEVEL


def draw_array(canvas, tile, row, tracks, origin, ring_gate, pins):
    """24 drivers, their output jogs and tracks up to the ring, inputs to the left.

    canvas works in the array's own frame: x as the core, row 0 at y = 0 and
    the ring above. ring_gate(pin) gives the gate level in that frame.
    """
    for r in range(ARRAY_ROWS):
        for k in range(ARRAY_COLUMNS):
            place(canvas.cell, tile, canvas.trans * pya.DCplxTrans(origin + k * TILE_WIDTH, r * PITCH))

    # switch 3k + r of the row, left to right, is driven by column k, row r
    jogs = {r: {} for r in range(ARRAY_ROWS)}
    for index, (x, kind, node) in enumerate(row):
        k, r = divmod(index, ARRAY_ROWS)
        left = origin + k * TILE_WIDTH
        for pin, offset in (("g", TILE_G), ("b", TILE_GB)):
            jogs[r][(kind, node, pin)] = (left + offset, tracks[(kind, node, pin)][1])

    for r in range(ARRAY_ROWS):
        base = r * PITCH + TILE_HEIGHT
        levels = channel_levels(jogs[r], OUT_LEVELS)
        for key, (pin_x, track_x) in jogs[r].items():
            y = out_level(base, levels[key])
            canvas.vwire("Metal3", pin_x, base - 0.6, y, 0.3, 0.25)
            canvas.centred("Via2", pin_x, y, CUT, CUT)
            canvas.hwire("Metal2", pin_x, track_x, y, end=max(0.2, 0.35 - abs(pin_x - track_x) / 2))
            canvas.centred("Via2", track_x, y, CUT, CUT)
            canvas.centred("Metal3", track_x, y, 0.3, 0.5)
            canvas.centred("Via3", track_x, y, CUT, CUT)
            canvas.centred("Metal4", track_x, y, 0.38, 0.38)
            canvas.vwire("Metal4", track_x, y, ring_gate(key[2]), TRACK, 0.0)

    # inputs down into the channel below each row, then left to the edge
    for index, (x, kind, node) in enumerate(row):
        k, r = divmod(index, ARRAY_ROWS)
        in_x = origin + k * TILE_WIDTH + TILE_IN
        base = r * PITCH
        y = in_level(base, k)
        canvas.vwire("Metal3", in_x, TILE_IN_LOW + base + 0.1, y, 0.3, 0.25)
        canvas.centred("Via2", in_x, y, CUT, CUT)
        canvas.rect("Metal2", 0.0, y - WIRE / 2, in_x + 0.2, y + WIRE / 2)
        pins.append((f"c_{kind}_{node}", canvas.trans * pya.DPoint(0.0, y)))

    # row rails out to the rail rings on the left
    for r in range(ARRAY_ROWS):
        base = r * PITCH
        canvas.rect("Metal1", RAILS["vss"][0], base, origin + 0.5, base + 0.8)
        canvas.via(1, sum(RAILS["vss"]) / 2, base + 0.4, 3)
        canvas.rect("Metal2", RAILS["vddl"][0], base + 0.1, origin + 0.5, base + 0.7)
        canvas.via(2, sum(RAILS["vddl"]) / 2, base + 0.4, 3, pads=False)
        canvas.centred("Metal3", sum(RAILS["vddl"]) / 2, base + 0.4, 0.4, 0.4)
        canvas.rect("Metal1", RAILS["vdda"][0], base + TILE_HEIGHT - 0.8, origin + 0.5, base + TILE_HEIGHT)
        canvas.via(1, sum(RAILS["vdda"]) / 2, base + TILE_HEIGHT - 0.4, 3)


# ------------------------------------------------------------------------------
# Op-amps and buses
# ------------------------------------------------------------------------------

def opamp_pin(name, pin):
    return OPAMP_X - OPAMP_EDGE, OPAMP_Y[name] + OPAMP_PINS[pin]


def draw_buses(core):
    """Joiner taps, bus lines and the op-amps' pin stubs; returns route lengths."""
    joiner = {kind: RX + JOINER + k for k, kind in enumerate(TYPES)}
    lengths = {}

    # taps, Metal3 from each joiner to its bus line
    for kind in ("f1", "f2", "s1", "s2"):
        line = BUS_X[kind[0]]
        y = TAPS[kind]
        core.via(3, joiner[kind], y)
        core.hwire("Metal3", joiner[kind], line, y, 0.3)
        core.via(3, line, y)
        op, pin = ("op1" if kind[1] == "1" else "op2"), ("out" if kind[0] == "f" else "inn")
        edge, pin_y = opamp_pin(op, pin)
        core.vwire("Metal4", line, y, pin_y, BUS, 0.0)
        lengths[kind] = (line - joiner[kind]) + abs(pin_y - y) + (edge - line)

    # stubs from every bus line to the op-amps' pins, alike for both
    for op, nets in (("op1", {"out": "f", "inn": "s", "inp": "a1", "ibias": "i1",
                              "vdda": "vdda", "vss": "vss"}),
                     ("op2", {"out": "f", "inn": "s", "inp": "a2", "ibias": "i2",
                              "vdda": "vdda", "vss": "vss"})):
        for pin, net in nets.items():
            edge, y = opamp_pin(op, pin)
            core.hwire("Metal3", BUS_X[net], edge + 0.2, y, 0.3)
            core.via(3, BUS_X[net], y)

    # outp and outn between the op-amps, up to Metal4 before the rails
    for kind, name in (("sp", "outp"), ("sn", "outn")):
        y = TAPS[kind]
        core.via(3, joiner[kind], y)
        core.hwire("Metal3", joiner[kind], WIDTH - 7.4, y, 0.3)
        core.via(3, WIDTH - 7.4, y)
        core.rect("Metal4", WIDTH - 7.6, y - 0.15, WIDTH, y + 0.15)
        core.label("Metal4.pin", name, WIDTH - 0.8, y - 0.15, WIDTH, y + 0.15)
    return lengths


# ------------------------------------------------------------------------------
# Bias, polarity multiplexer and their drivers
# ------------------------------------------------------------------------------

def draw_side(core, top_canvas, tile, bias, polmux):
    place(core.cell, polmux.cell, polmux.turned(POLMUX))
    place(core.cell, bias.cell, bias.turned(BIAS))
    mux, box = polmux.outline(), bias.outline()

    # multiplexer outputs to their bus lines, inputs up to Metal5 and out
    for net in ("a1", "a2"):
        pin = polmux.pin(net)
        core.hwire("Metal3", BUS_X[net], pin.x, pin.y, 0.3)
        core.via(3, BUS_X[net], pin.y)
        core.vwire("Metal4", BUS_X[net], pin.y, opamp_pin("op1" if net == "a1" else "op2", "inp")[1], BUS, 0.0)
    for name in ("inp", "inn"):
        pin = polmux.pin(name)
        core.hwire("Metal3", pin.x, mux.right + 1.0, pin.y, 0.3)
        core.via(3, mux.right + 1.0, pin.y, 5)
        core.rect("Metal5", mux.right + 1.0, pin.y - 0.2, WIDTH, pin.y + 0.2)
        core.label("Metal5.pin", name, WIDTH - 0.8, pin.y - 0.2, WIDTH, pin.y + 0.2)

    # bias outputs down and across to their bus lines
    for k, (net, name) in enumerate(BIAS_OUTPUTS.items()):
        x = bias.pin(name).x
        y = OPAMP_Y["op1"] + 120.0 + 4.0 + 2.0 * k
        core.vwire("Metal3", x, box.bottom + 0.5, y, 0.3, 0.15)
        core.hwire("Metal3", BUS_X[net], x, y, 0.3, 0.15)
        core.via(3, BUS_X[net], y)
        core.vwire("Metal4", BUS_X[net], y, opamp_pin("op1" if net == "i1" else "op2", "ibias")[1], BUS, 0.0)

    # supplies: multiplexer to the bus lines, bias to the right rails
    core.rect("Metal1", BUS_X["vss"], mux.top - 0.8, mux.left + 0.6, mux.top)
    core.via(1, BUS_X["vss"], mux.top - 0.4, 4)
    core.rect("Metal1", BUS_X["vdda"], mux.bottom, mux.left + 0.6, mux.bottom + 0.8)
    core.via(1, BUS_X["vdda"], mux.bottom + 0.4, 4)
    right = {net: WIDTH - sum(RAILS[net]) / 2 for net in RAILS}
    core.rect("Metal2", box.right - 1.1, box.bottom + 0.5, right["vdda"] + 0.2, box.bottom + 2.1)
    core.via(2, right["vdda"], box.bottom + 1.3)
    core.rect("Metal2", box.right - 1.1, box.top - 3.2, right["vss"] + 0.2, box.top - 0.6)
    core.via(2, right["vss"], box.top - 1.9)

    # three drivers, mirrored as the top array, outputs down to their gates
    jogs = {}
    for name, left in SIDE_DRIVERS.items():
        place(core.cell, tile, top_canvas.trans * pya.DCplxTrans(left, 0.0))
        for pin, offset in (("g", TILE_G), ("gb", TILE_GB)):
            target = SIDE_TARGETS[(name, pin)]
            target_x = (polmux if target in polmux.pins else bias).pin(target).x
            jogs[(name, pin)] = (left + offset, target_x)
    levels = channel_levels(jogs, 4)
    for key, (pin_x, target_x) in jogs.items():
        y = out_level(TILE_HEIGHT, levels[key])
        top_canvas.vwire("Metal3", pin_x, TILE_HEIGHT - 0.6, y, 0.3, 0.25)
        top_canvas.centred("Via2", pin_x, y, CUT, CUT)
        top_canvas.hwire("Metal2", pin_x, target_x, y, end=max(0.2, 0.35 - abs(pin_x - target_x) / 2))
        top_canvas.centred("Via2", target_x, y, CUT, CUT)
        target = SIDE_TARGETS[key]
        core_y = top_canvas.trans * pya.DPoint(0, y)
        if target in polmux.pins:
            gate = polmux.pin(target)
            core.vwire("Metal3", target_x, gate.y, core_y.y, 0.3, 0.25)
            core.centred("Via2", target_x, gate.y, CUT, CUT)
            core.centred("Metal2", target_x, gate.y, 0.3, 0.5)
        else:
            core.vwire("Metal3", target_x, box.top - 0.5, core_y.y, 0.3, 0.25)

    # their inputs up into the outer channel, then left to the edge
    pins = []
    for k, (name, left) in enumerate(SIDE_DRIVERS.items()):
        in_x = left + TILE_IN
        y = in_level(0.0, 8 + k)
        top_canvas.vwire("Metal3", in_x, TILE_IN_LOW + 0.1, y, 0.3, 0.25)
        top_canvas.centred("Via2", in_x, y, CUT, CUT)
        top_canvas.rect("Metal2", 0.0, y - WIRE / 2, in_x + 0.2, y + WIRE / 2)
        pins.append((name, top_canvas.trans * pya.DPoint(0.0, y)))

    # their rails, joined and out to the right rails
    first = min(SIDE_DRIVERS.values())
    last = max(SIDE_DRIVERS.values()) + TILE_WIDTH
    top_canvas.rect("Metal1", first, 0.0, right["vss"] + 0.2, 0.8)
    top_canvas.via(1, right["vss"], 0.4, 3)
    top_canvas.rect("Metal2", first, 0.1, right["vddl"] + 0.2, 0.7)
    top_canvas.via(2, right["vddl"], 0.4, 3, pads=False)
    top_canvas.centred("Metal3", right["vddl"], 0.4, 0.4, 0.4)
    top_canvas.rect("Metal1", first, TILE_HEIGHT - 0.8, right["vdda"] + 0.2, TILE_HEIGHT)
    top_canvas.via(1, right["vdda"], TILE_HEIGHT - 0.4, 3)
    assert last < right["vdda"]
    return pins


# ------------------------------------------------------------------------------
# Rails, guard ring and pins
# ------------------------------------------------------------------------------

def frame(core, layer, inner, outer):
    core.rect(layer, inner, inner, WIDTH - inner, outer)
    core.rect(layer, inner, HEIGHT - outer, WIDTH - inner, HEIGHT - inner)
    core.rect(layer, inner, inner, outer, HEIGHT - inner)
    core.rect(layer, WIDTH - outer, inner, WIDTH - inner, HEIGHT - inner)


def draw_guard(core):
    low, high = GUARD
    for layer in ("Activ", "Metal1"):
        frame(core, layer, low, high)
    frame(core, "pSD", low - 0.1, high + 0.1)
    middle = (low + high) / 2
    step = 0.5
    for k in range(int((WIDTH - 2 * high) / step)):
        x = high + 0.3 + k * step
        for y in (middle, HEIGHT - middle):
            core.centred("Cont", x, y, 0.16, 0.16)
    for k in range(int((HEIGHT - 2 * high) / step)):
        y = high + 0.3 + k * step
        for x in (middle, WIDTH - middle):
            core.centred("Cont", x, y, 0.16, 0.16)

    # tied to the vss rail at the bottom and top
    vss = sum(RAILS["vss"]) / 2
    for x in (40.0, 200.0):
        for y, rail in ((middle, vss), (HEIGHT - middle, HEIGHT - vss)):
            core.rect("Metal1", x - 0.3, min(y, rail), x + 0.3, max(y, rail))
            core.via(1, x, rail, 3)


def draw_rails(core):
    for net, (low, high) in RAILS.items():
        frame(core, "Metal3", low, high)
        y = HEIGHT / 2
        core.label("Metal3.pin", net, low, y - 1.0, high, y + 1.0)


def draw_ring_supplies(core):
    vdda = sum(RAILS["vdda"]) / 2
    vss = sum(RAILS["vss"]) / 2
    y = RY + 30.0
    core.rect("Metal2", vdda - 0.2, y - 0.5, RX + VDDA_JOINER + 0.5, y + 0.5)
    core.via(2, vdda, y)
    y = RY + 45.0
    core.via(1, RX + VSS_JOINER, y)
    core.rect("Metal1", vss - 0.2, y - 0.5, RX + VSS_JOINER + 0.2, y + 0.5)
    core.via(1, vss, y, 3)


def draw_bus_supplies(core):
    """vdda and vss bus lines from the bottom rails to the top rails."""
    for net in ("vdda", "vss"):
        rail = sum(RAILS[net]) / 2
        core.vwire("Metal4", BUS_X[net], rail, HEIGHT - rail, BUS, 0.2)
        for y in (rail, HEIGHT - rail):
            core.centred("Via3", BUS_X[net], y, CUT, CUT)


# ------------------------------------------------------------------------------
# Abstract
# ------------------------------------------------------------------------------

def write_lef(path, pins):
    lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
             "MACRO vitora_core", "  CLASS BLOCK ;", "  FOREIGN vitora_core 0 0 ;",
             "  ORIGIN 0 0 ;", f"  SIZE {WIDTH:.3f} BY {HEIGHT:.3f} ;"]
    for name, (layer, box) in pins.items():
        use = {"vdda": "POWER", "vddl": "POWER", "vss": "GROUND"}.get(name, "SIGNAL")
        direction = "OUTPUT" if name in ("outp", "outn") else "INOUT" if use != "SIGNAL" else "INPUT"
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {layer} ;",
                  f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;",
                  "    END", f"  END {name}"]
    lines += ["  OBS"]
    for layer in METALS + ["TopMetal1"]:
        lines += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {WIDTH:.3f} {HEIGHT:.3f} ;"]
    lines += ["  END", "END vitora_core", "", "END LIBRARY", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def pin_shapes(layout, cell):
    found = {}
    for layer in ("Metal2.pin", "Metal3.pin", "Metal4.pin", "Metal5.pin"):
        index = layout.layer(*LAYERS[layer])
        boxes = [shape.dbbox() for shape in cell.shapes(index).each() if not shape.is_text()]
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = shape.dtext.trans.disp
                box = next(box for box in boxes if box.contains(pya.DPoint(point.x, point.y)))
                found[shape.dtext.string] = (layer.split(".")[0], box)
    return found


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def build(output, lef):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("vitora_core")
    core = Canvas(layout, cell)
    leaves = {name: Leaf(layout, name) for name in
              ("vitora_ring", "vitora_swdrv", "vitora_opamp", "vitora_bias", "vitora_polmux")}
    tile = leaves["vitora_swdrv"].cell
    for pin, x in OPAMP_PINS.items():
        assert abs(leaves["vitora_opamp"].pins[pin].x - x) < 1e-6, f"op-amp pin {pin} moved"

    place(cell, leaves["vitora_ring"].cell, pya.DCplxTrans(RX, RY))
    for name in ("op1", "op2"):
        place(cell, leaves["vitora_opamp"].cell, pya.DCplxTrans(1.0, 90, False, OPAMP_X, OPAMP_Y[name]))

    # switch rows and their arrays; the ring canvas keeps the core's x
    ring = core.moved(pya.DCplxTrans(0.0, RY))
    bottom = core.moved(pya.DCplxTrans(0.0, BOTTOM_ARRAY[1]))
    top = core.moved(pya.DCplxTrans(1.0, 0, True, 0.0, TOP_ARRAY[1]))
    pins = []
    for is_top, canvas, (origin, _) in ((False, bottom, BOTTOM_ARRAY), (True, top, TOP_ARRAY)):
        row = [(x + RX, kind, node) for x, kind, node in switches(is_top)]
        tracks = assign_tracks(row, origin)
        draw_gate_stacks(ring, is_top, tracks)

        def ring_gate(pin, is_top=is_top, canvas=canvas):
            level = GATE_LEVEL if pin == "g" else BULK_LEVEL
            core_y = RY + (level if is_top else AXIS - level)
            return (canvas.trans.inverted() * pya.DPoint(0.0, core_y)).y

        draw_array(canvas, tile, row, tracks, origin, ring_gate, pins)

    draw_ring_supplies(core)
    lengths = draw_buses(core)
    for first, second in (("f1", "f2"), ("s1", "s2")):
        assert abs(lengths[first] - lengths[second]) < 1e-6, lengths
    pins += draw_side(core, top, tile, leaves["vitora_bias"], leaves["vitora_polmux"])
    draw_bus_supplies(core)
    draw_rails(core)
    draw_guard(core)

    for name, point in pins:
        core.label("Metal2.pin", name, 0.0, point.y - WIRE / 2, 0.8, point.y + WIRE / 2)

    output.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(output), options)
    if lef:
        write_lef(lef, pin_shapes(layout, cell))
    return lengths


if __name__ == "__main__":
    arguments = sys.argv[1:]
    lef_path = None
    if "--lef" in arguments:
        at = arguments.index("--lef")
        lef_path = Path(arguments[at + 1])
        del arguments[at:at + 2]
    build(Path(arguments[0] if arguments else "build/gds/vitora_core.gds"), lef_path)

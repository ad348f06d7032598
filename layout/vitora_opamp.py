#!/usr/bin/env python3
# ==============================================================================
# vitora_opamp.py   Layout of the folded-cascode op-amp
# ==============================================================================
"""Draw vitora_opamp from the kit's PCells and write its GDS.

Run with the KLayout Python: $PYTHON_EXE layout/vitora_opamp.py [output.gds]
"""

import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[0:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Metal3.pin":  (30, 2),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# name, kind, finger width, length, fingers, source, drain, gate. Split devices
# are drawn as two halves, a and b, placed ABBA in their row. Every device
# keeps the PCell's own orientation.
ROWS = [
    # pull-down of the power-down clamp, alone for its 100 um gate
    [("XPD2", "n", 0.5, 100, 1, "vss", "biased", "ibias")],

    # sinks on vbn: the output sink split around the fold pair
    [("ptap", "vss"),
     ("XNOa", "n", 25.6, 4, 5, "vss", "out", "vbn"),
     ("ptap", "vss"),
     ("XN1a", "n", 26, 4, 1, "vss", "foldl", "vbn"),
     ("XN2a", "n", 26, 4, 1, "vss", "foldr", "vbn"),
     ("XN2b", "n", 26, 4, 1, "vss", "foldr", "vbn"),
     ("XN1b", "n", 26, 4, 1, "vss", "foldl", "vbn"),
     ("ptap", "vss"),
     ("XNOb", "n", 25.6, 4, 5, "vss", "out", "vbn"),
     ("ptap", "vss")],

    # nmos cascodes and the bias diodes
    [("ptap", "vss"),
     ("XNC1a", "n", 3, 3, 1, "foldl", "mirror", "vcn"),
     ("XNC2a", "n", 3, 3, 1, "foldr", "first", "vcn"),
     ("XNC2b", "n", 3, 3, 1, "foldr", "first", "vcn"),
     ("XNC1b", "n", 3, 3, 1, "foldl", "mirror", "vcn"),
     ("ptap", "vss"),
     ("XNB2", "n", 6, 3, 1, "stack", "vcn", "vcn"),
     ("XNB3", "n", 1, 2, 1, "vss", "stack", "stack"),
     ("XNB1", "n", 8, 4, 2, "vss", "vbn", "vbn"),
     ("XNB4", "n", 8, 4, 2, "vss", "vcp", "vbn"),
     ("ptap", "vss")],

    # pmos mirror, cascodes and the cascode bias
    [("tap", "vdda"),
     ("XPM1a", "p", 8, 3, 1, "vdda", "topl", "mirror"),
     ("XPM2a", "p", 8, 3, 1, "vdda", "topr", "mirror"),
     ("XPM2b", "p", 8, 3, 1, "vdda", "topr", "mirror"),
     ("XPM1b", "p", 8, 3, 1, "vdda", "topl", "mirror"),
     ("tap", "vdda"),
     ("XPC1a", "p", 16, 1, 4, "topl", "mirror", "vcp"),
     ("XPC2a", "p", 16, 1, 4, "topr", "first", "vcp"),
     ("XPC2b", "p", 16, 1, 4, "topr", "first", "vcp"),
     ("XPC1b", "p", 16, 1, 4, "topl", "mirror", "vcp"),
     ("tap", "vdda"),
     ("XPB3", "p", 16, 1, 8, "rp", "vcp", "vcp"),
     ("XPR", "p", 3.5, 3, 1, "vdda", "rp", "vcp"),
     ("tap", "vdda")],

    # reference, tail, clamp and output device, then the input quad in a
    # well of its own on tail
    [("tap", "vdda"),
     ("XPT", "p", 10, 2, 2, "vdda", "tail", "ibias"),
     ("XP0", "p", 10, 2, 1, "vdda", "ibias", "ibias"),
     ("XPB1", "p", 5, 2, 1, "vdda", "vbn", "ibias"),
     ("XPB2", "p", 5, 2, 1, "vdda", "vcn", "ibias"),
     ("tap", "vdda"),
     ("XPD1", "p", 5, 2, 1, "vdda", "biased", "ibias"),
     ("XPD3", "p", 0.5, 2, 1, "vdda", "first", "biased"),
     ("XPO", "p", 8, 0.8, 5, "vdda", "out", "first"),
     ("tap", "vdda"),
     ("well", "tail"),
     ("tap", "tail"),
     ("dummy", 1, 5),
     ("XP1a", "p", 5, 1, 4, "tail", "foldl", "inn"),
     ("XP2a", "p", 5, 1, 4, "tail", "foldr", "inp"),
     ("XP2b", "p", 5, 1, 4, "tail", "foldr", "inp"),
     ("XP1b", "p", 5, 1, 4, "tail", "foldl", "inn"),
     ("dummy", 1, 5),
     ("tap", "tail")],
]

PORTS = ["inp", "inn", "out", "ibias", "vdda", "vss"]

GAP = 1.2                       # between devices of a row
WELL_GAP = 4.0                  # between the vdda well and the tail well
TRACK = 0.8                     # pitch of tracks and spines
WIRE = 0.3
VIA = 0.19
PAD = 0.29
SPINE_X = 103.0                 # first spine

# Miller capacitor over the pmos rows, nulling resistor beside its right edge
CAP_SIDE = 48.0
CAP_RIGHT = 88.0
RES_X = 91.5
RES = {"w": "2u", "l": "52u"}

RING = 1.0                      # tap ring width
RING_GAP = 1.5                  # content to the p-tap ring, and between rings


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def cut(self, layer, x, y, size=VIA):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, layer, x, y, below, above, pad=PAD):
        self.cut(layer, x, y)
        self.rect(below, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        self.rect(above, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def place(self, device, x, y):
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, y)))

    def label(self, layer, text, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        where = pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(pya.DText(text, where))


class Router:
    """Vertical Metal3 straps into the Metal4 tracks of each row's channel,
    and Metal3 spines at the right that join the tracks of one net."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.straps = []        # (row, net, x, y)
        self.spine_at = {}

    def strap(self, row, net, x, y):
        self.straps.append((row, net, x, y))


def draw_mos(canvas, router, pcells, row, spec, x, y):
    """One PCell MOS with its source bar below, drain bar across the middle
    and gate bar above, each with a strap to its net. Returns the right edge."""
    name, kind, finger, length, fingers, source, drain, gate = spec
    key = (kind, finger, length, fingers)
    if key not in pcells:
        pcells[key] = canvas.layout.create_cell(
            "nmosHV" if kind == "n" else "pmosHV", "SG13_dev",
            {"w": f"{finger * fingers:g}u", "l": f"{length:g}u", "ng": fingers})
    canvas.place(pcells[key], x, y)
    pitch = length + 0.38
    right = x + fingers * pitch + 0.3
    strips = [x + k * pitch + 0.15 for k in range(fingers + 1)]

    # sources: strips down to a Metal2 bar under the device
    bar = y - 0.75
    for sx in strips[0::2]:
        canvas.rect("Metal1", sx - 0.08, bar - 0.2, sx + 0.08, y + 0.1)
        canvas.via("Via1", sx, bar, "Metal1", "Metal2")
    canvas.rect("Metal2", x - 0.75, bar - 0.15, strips[0::2][-1] + 0.15, bar + 0.15)
    router.strap(row, source, x - 0.6, bar)

    # drains: a Metal2 bar across the middle
    middle = y + finger / 2
    drains = strips[1::2]
    for dx in drains:
        canvas.via("Via1", dx, middle, "Metal1", "Metal2")
    canvas.rect("Metal2", drains[0] - 0.3, middle - 0.15, drains[-1] + 0.3, middle + 0.15)
    router.strap(row, drain, drains[len(drains) // 2], middle)

    # gates: poly bar over the finger ends, contacts, Metal1 out to the right
    top = y + finger
    first_poly = x + 0.34
    last_poly = x + (fingers - 1) * pitch + 0.34 + length
    canvas.rect("GatPoly", first_poly, top + 0.18, last_poly, top + 0.6)
    for k in range(fingers):
        canvas.cut("Cont", x + k * pitch + 0.34 + length / 2, top + 0.39, 0.16)
    canvas.rect("Metal1", first_poly, top + 0.27, right + 0.8, top + 0.51)
    canvas.via("Via1", right + 0.6, top + 0.39, "Metal1", "Metal2", pad=0.42)
    router.strap(row, gate, right + 0.6, top + 0.39)
    return right, top + 0.7


def draw_tap(canvas, router, ntap, row, net, x, y):
    """An n-tap in a pmos well, strapped to the well's net."""
    canvas.place(ntap, x, y)
    canvas.via("Via1", x + 0.5, y + 0.5, "Metal1", "Metal2", pad=0.42)
    router.strap(row, net, x + 0.5, y + 0.5)
    return x + 1.0, y + 1.0


def draw_ptap(canvas, router, layout, row, net, x, y, height):
    """A p-tap strip as tall as its nmos row, strapped to vss."""
    length = max(1.0, round(height, 1))
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": f"{length:g}u"})
    canvas.place(tap, x, y)
    canvas.via("Via1", x + 0.5, y + length / 2, "Metal1", "Metal2", pad=0.42)
    router.strap(row, net, x + 0.5, y + length / 2)
    return x + 1.0


def draw_dummy(canvas, x, y, length, height):
    """Gate poly over no diffusion, so it extracts as no device."""
    canvas.rect("GatPoly", x, y - 0.18, x + length, y + height + 0.18)
    return x + length


# ------------------------------------------------------------------------------
# Channels and spines
# ------------------------------------------------------------------------------

def channel_nets(router, row):
    nets = []
    for strap_row, net, _, _ in router.straps:
        if strap_row == row and net not in nets:
            nets.append(net)
    return nets


def spine_nets(router):
    rows = {}
    for row, net, _, _ in router.straps:
        rows.setdefault(net, set()).add(row)
    nets = [net for net in rows if len(rows[net]) > 1 or net in PORTS]
    return nets + ["comp"]


def draw_channel(canvas, router, row, base):
    """Tracks of one row's channel; returns the track levels by net."""
    levels = {}
    for k, net in enumerate(channel_nets(router, row)):
        levels[net] = base + 0.6 + k * TRACK
    for strap_row, net, x, y in router.straps:
        if strap_row != row:
            continue
        level = levels[net]
        canvas.rect("Metal3", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, level + WIRE / 2)
        canvas.via("Via2", x, y, "Metal2", "Metal3")
        canvas.via("Via3", x, level, "Metal3", "Metal4")
    for net, level in levels.items():
        xs = [x for strap_row, strap_net, x, _ in router.straps
              if strap_row == row and strap_net == net]
        end = router.spine_at.get(net, max(xs))
        canvas.rect("Metal4", min(xs) - WIRE / 2, level - WIRE / 2, end + WIRE / 2, level + WIRE / 2)
        if net in router.spine_at:
            canvas.via("Via3", end, level, "Metal3", "Metal4")
    return levels


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def draw_ring(canvas, box, width, layer_extra, enclosure):
    """A plain tap ring just outside box: Activ, contacts and Metal1."""
    x1, y1, x2, y2 = box
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [(outer[0], outer[1], outer[2], y1), (outer[0], y2, outer[2], outer[3]),
             (outer[0], y1, x1, y2), (x2, y1, outer[2], y2)]
    for side in sides:
        canvas.rect("Activ", *side)
        canvas.rect("Metal1", *side)
        for layer in layer_extra:
            canvas.rect(layer, side[0] - enclosure, side[1] - enclosure,
                        side[2] + enclosure, side[3] + enclosure)
    step = 0.5
    count = int((outer[2] - outer[0] - 0.4) / step)
    for k in range(count + 1):
        cx = outer[0] + 0.2 + 0.08 + k * step
        if cx > outer[2] - 0.28:
            break
        for cy in (outer[1] + width / 2, y2 + width / 2):
            canvas.cut("Cont", cx, cy, 0.16)
    count = int((y2 - y1 - 0.6) / step)
    for k in range(count + 1):
        cy = y1 + 0.3 + 0.08 + k * step
        if cy > y2 - 0.38:
            break
        for cx in (outer[0] + width / 2, x2 + width / 2):
            canvas.cut("Cont", cx, cy, 0.16)
    return outer


def build(output):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("vitora_opamp")
    canvas = Canvas(layout, cell)
    router = Router(canvas)
    pcells = {}
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})

    # rows, bottom up, with room above each for its channel
    y = 0.0
    bands = []
    well_ends = {}
    for row, specs in enumerate(ROWS):
        height = max(spec[2] for spec in specs if len(spec) == 8)
        x = 0.0
        wells = []
        well_start = 0.0
        pmos = any(spec[1] == "p" for spec in specs if len(spec) == 8)
        for spec in specs:
            if spec[0] == "ptap":
                right = draw_ptap(canvas, router, layout, row, spec[1], x, y, height)
            elif spec[0] == "tap":
                right, _ = draw_tap(canvas, router, ntap, row, spec[1], x, y + height / 2 - 0.5)
            elif spec[0] == "well":
                wells.append((well_start, x - GAP + 0.8, "vdda"))
                x += WELL_GAP
                well_start = x
                continue
            elif spec[0] == "dummy":
                right = draw_dummy(canvas, x, y, spec[1], spec[2])
            else:
                right, _ = draw_mos(canvas, router, pcells, row, spec, x, y)
                right += 0.8
            x = right + GAP
        if pmos:
            wells.append((well_start, x - GAP + 0.8, specs[-1][1] if specs[-1][0] == "tap" else "vdda"))
            for left, end, _ in wells:
                canvas.rect("NWell", left - 1.6, y - 1.6, end + 0.6, y + height + 1.4)
            well_ends[row] = wells[0][1]
        canvas.rect("ThickGateOx", -1.6, y - 1.5, x, y + height + 1.3)
        bands.append((y, y + height + 0.7, x))
        tracks = len(channel_nets(router, row))
        y += height + 0.7 + 0.6 + tracks * TRACK + 1.2
        if row == 2:
            y += 2.0            # nmos to the pmos wells

    # the vdda well of the two pmos rows is one piece
    canvas.rect("NWell", -1.6, bands[3][0], min(well_ends[3], well_ends[4]) + 0.6, bands[4][0])

    # spines for every net that two rows share, and for the ports
    nets = spine_nets(router)
    for k, net in enumerate(nets):
        router.spine_at[net] = SPINE_X + k * TRACK
    levels = {}
    for row in range(len(ROWS)):
        levels[row] = draw_channel(canvas, router, row, bands[row][1])

    # Miller capacitor and nulling resistor
    # Both plates are tapped 7 and 14 um above cap_y, near the right edge.
    # A plate of up to 48 um keeps its lower edge at cap_y, over both taps; a
    # larger one keeps its top edge 45 um above the pmos rows' lower edge and
    # grows down over the rows, so it stays inside the guard rings. Either
    # way a change of CAP_SIDE moves neither tap off its plate.
    top_content = y
    cap_y = bands[3][0] - 3.0
    cap_top = cap_y + 48.0
    cap = layout.create_cell("cmim", "SG13_dev", {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"})
    canvas.place(cap, CAP_RIGHT - CAP_SIDE, min(cap_y, cap_top - CAP_SIDE))
    out_x = router.spine_at["out"]
    comp_x = router.spine_at["comp"]
    plate_y = cap_y + 7.0
    canvas.rect("Metal5", CAP_RIGHT, plate_y - 0.5, out_x + 0.5, plate_y + 0.5)
    canvas.via("Via4", out_x, plate_y, "Metal4", "Metal5", pad=0.42)
    canvas.via("Via3", out_x, plate_y, "Metal3", "Metal4", pad=0.42)
    top_y = cap_y + 14.0
    canvas.rect("TopMetal1", CAP_RIGHT - 1.0, top_y - 1.0, comp_x + 1.6, top_y + 1.0)
    canvas.rect("Metal5", comp_x - 0.5, top_y - 0.5, comp_x + 1.1, top_y + 0.5)
    canvas.cut("TopVia1", comp_x + 0.6, top_y, 0.42)
    canvas.via("Via4", comp_x, top_y, "Metal4", "Metal5", pad=0.42)
    canvas.via("Via3", comp_x, top_y, "Metal3", "Metal4", pad=0.42)

    resistor = layout.create_cell("rppd", "SG13_dev", RES)
    res_y = bands[2][1] + 1.0
    canvas.place(resistor, RES_X, res_y)
    for net, head in (("first", res_y - 0.28), ("comp", res_y + 52.28)):
        x = router.spine_at[net]
        canvas.via("Via1", RES_X + 1.0, head, "Metal1", "Metal2")
        canvas.rect("Metal2", RES_X + 1.0 - 0.15, head - 0.15, x + 0.15, head + 0.15)
        canvas.via("Via2", x, head, "Metal2", "Metal3")

    # spine extents
    ends = {net: [] for net in nets}
    for row, found in levels.items():
        for net, level in found.items():
            if net in ends:
                ends[net].append(level)
    ends["out"].append(plate_y)
    ends["first"].append(res_y - 0.28)
    ends["comp"] += [res_y + 52.28, top_y]

    # guard rings: p-tap ring inside an n-tap ring
    right = SPINE_X + len(nets) * TRACK + 1.0
    content = (-3.0, -2.5, right, top_content)
    inner = draw_ring(canvas, content, RING, ["pSD"], 0.1)
    ring_box = (inner[0] - RING_GAP, inner[1] - RING_GAP, inner[2] + RING_GAP, inner[3] + RING_GAP)
    outer = draw_ring(canvas, ring_box, RING, ["NWell"], 0.5)

    # spines, ports up through the rings to the top edge
    edge = outer[3] + 1.0
    for net in nets:
        x = router.spine_at[net]
        low, high = min(ends[net]), max(ends[net])
        if net in PORTS:
            high = edge
        canvas.rect("Metal3", x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high)
        if net in PORTS:
            canvas.label("Metal3.pin", net, x - WIRE / 2, edge - 1.0, x + WIRE / 2, edge)
    for net, ring_y in (("vss", content[3] + RING / 2), ("vdda", ring_box[3] + RING / 2)):
        x = router.spine_at[net]
        canvas.via("Via1", x, ring_y, "Metal1", "Metal2", pad=0.42)
        canvas.via("Via2", x, ring_y, "Metal2", "Metal3", pad=0.42)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/vitora_opamp.gds"))

#!/usr/bin/env python3
# ==============================================================================
# vitora_bias.py   Layout of the constant-gm bias reference
# ==============================================================================
"""Draw vitora_bias from the kit's PCells and write its GDS.

Run with the KLayout Python: $PYTHON_EXE layout/vitora_bias.py [output.gds]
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
    "Metal2.pin":  (10, 2),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Metal3.pin":  (30, 2),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# name, kind, width, length, source, drain, gate; one finger each. The nmos
# sinks are units of 4/2 um placed about XMN1, and each pmos mirror device is
# split in two, ABBA.
ROWS = [
    # ngate sinks: K = 4 about the diode, the two outputs at the ends
    [("ptap", "vss"),
     ("dummy", 1.0),
     ("XMO1", "n", 4, 2, "vss", "ib1", "ngate"),
     ("XMN2a", "n", 4, 2, "nsrc", "pgate", "ngate"),
     ("XMN2b", "n", 4, 2, "nsrc", "pgate", "ngate"),
     ("XMN1", "n", 4, 2, "vss", "ngate", "ngate"),
     ("XMN2c", "n", 4, 2, "nsrc", "pgate", "ngate"),
     ("XMN2d", "n", 4, 2, "nsrc", "pgate", "ngate"),
     ("XMO2", "n", 4, 2, "vss", "ib2", "ngate"),
     ("dummy", 1.0),
     ("ptap", "vss")],

    # start-up sink and drive, power-down clamps
    [("ptap", "vss"),
     ("XMS4", "n", 1, 2, "vss", "sense", "ngate"),
     ("XMS5", "n", 0.5, 2, "ngate", "pgate", "sense"),
     ("XMD2", "n", 0.5, 1, "vss", "ngate", "enb"),
     ("XMD3", "n", 0.5, 1, "vss", "sense", "enb"),
     ("ptap", "vss")],

    # pmos mirror and its power-down
    [("tap", "vdda"),
     ("dummy", 1.0),
     ("XMP1a", "p", 2, 2, "vdda", "ngate", "pgate"),
     ("XMP2a", "p", 2, 2, "vdda", "pgate", "pgate"),
     ("XMP2b", "p", 2, 2, "vdda", "pgate", "pgate"),
     ("XMP1b", "p", 2, 2, "vdda", "ngate", "pgate"),
     ("dummy", 1.0),
     ("XMD1", "p", 0.5, 1, "vdda", "pgate", "en"),
     ("tap", "vdda")],

    # start-up diode and its switch
    [("tap", "vdda"),
     ("XMS2", "p", 0.3, 20, "top", "drop", "drop"),
     ("XMS1", "p", 0.3, 1, "vdda", "top", "enb"),
     ("tap", "vdda")],

    # weak pull-up, 50 um of gate in two halves in series
    [("tap", "vdda"),
     ("XMS3B", "p", 0.3, 25, "drop", "mid", "ngate"),
     ("tap", "vdda")],
    [("tap", "vdda"),
     ("XMS3A", "p", 0.3, 25, "mid", "sense", "ngate"),
     ("tap", "vdda")],
]

# rppd from nsrc to vss in two series segments beside the pmos rows, a
# shorted dummy at each side; it starts at the base of the second nmos row
SEGMENTS = 2
SEGMENT = {"w": "1u", "l": "28u"}
SEGMENT_LENGTH = 28.0
SEGMENT_PITCH = 2.0
RESISTOR_ROW = 1

PORTS = ["en", "enb", "ib1", "ib2", "vdda", "vss"]
TOP_PORTS = ["ib1", "ib2"]
BOTTOM_PORTS = ["en", "enb"]

GAP = 1.0                       # between devices of a row
TRACK = 0.6                     # pitch of tracks and spines
WIRE = 0.3
VIA = 0.19
PAD = 0.29

RING = 1.0                      # tap ring width
RING_GAP = 1.2                  # content to the p-tap ring, and between rings
RAIL = 2.6                      # Metal2 supply rails over the rings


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
        self.rect(layer.split(".")[0], x1, y1, x2, y2)
        self.rect(layer, x1, y1, x2, y2)
        where = pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(pya.DText(text, where))


class Router:
    """Vertical Metal3 straps into the Metal4 tracks of each row's channel,
    and Metal3 spines at the right that join the tracks of one net."""

    def __init__(self):
        self.straps = []        # (row, net, x, y)
        self.spine_at = {}

    def strap(self, row, net, x, y):
        self.straps.append((row, net, x, y))


def draw_mos(canvas, router, pcells, row, spec, x, y):
    """One PCell MOS with its source bar below, drain bar across the middle
    and gate bar above, each with a strap to its net. Returns the right edge."""
    name, kind, width, length, source, drain, gate = spec
    key = (kind, width, length)
    if key not in pcells:
        pcells[key] = canvas.layout.create_cell(
            "nmosHV" if kind == "n" else "pmosHV", "SG13_dev",
            {"w": f"{width:g}u", "l": f"{length:g}u", "ng": 1})
    canvas.place(pcells[key], x, y)
    right = x + length + 0.68
    source_x = x + 0.15
    drain_x = right - 0.15

    # source down to a Metal2 bar under the device
    bar = y - 0.75
    canvas.rect("Metal1", source_x - 0.08, bar - 0.2, source_x + 0.08, y + 0.1)
    canvas.via("Via1", source_x, bar, "Metal1", "Metal2")
    canvas.rect("Metal2", x - 0.75, bar - 0.15, source_x + 0.15, bar + 0.15)
    router.strap(row, source, x - 0.6, bar)

    # drain
    middle = y + width / 2
    canvas.via("Via1", drain_x, middle, "Metal1", "Metal2", pad=0.42)
    router.strap(row, drain, drain_x, middle)

    # gate: poly bar over the finger end, contact, Metal1 out to the right
    top = y + width
    canvas.rect("GatPoly", x + 0.34, top + 0.18, x + 0.34 + length, top + 0.6)
    canvas.cut("Cont", x + 0.34 + length / 2, top + 0.39, 0.16)
    canvas.rect("Metal1", x + 0.34, top + 0.27, right + 0.8, top + 0.51)
    canvas.via("Via1", right + 0.6, top + 0.39, "Metal1", "Metal2", pad=0.42)
    router.strap(row, gate, right + 0.6, top + 0.39)
    return right + 0.8


def draw_tap(canvas, router, ntap, row, net, x, y):
    """An n-tap in the pmos well, strapped to vdda."""
    canvas.place(ntap, x, y)
    canvas.via("Via1", x + 0.5, y + 0.5, "Metal1", "Metal2", pad=0.42)
    router.strap(row, net, x + 0.5, y + 0.5)
    return x + 1.0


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


def draw_resistor(canvas, router, layout, row, x, y):
    """Segments in series from nsrc to vss, joined head to head on Metal1,
    with a dummy at each side whose heads go to vss."""
    unit = layout.create_cell("rppd", "SG13_dev", SEGMENT)
    low = y - 0.28
    high = y + SEGMENT_LENGTH + 0.28
    count = SEGMENTS + 2
    for k in range(count):
        canvas.place(unit, x + 0.2 + k * SEGMENT_PITCH, y)
    centres = [x + 0.7 + k * SEGMENT_PITCH for k in range(count)]

    # dummies
    for k in (0, count - 1):
        for head in (low, high):
            canvas.via("Via1", centres[k], head, "Metal1", "Metal2", pad=0.42)
            router.strap(row, "vss", centres[k], head)

    # series chain, first bar up, next down
    for k in range(1, count - 2):
        head = high if k % 2 == 1 else low
        canvas.rect("Metal1", centres[k] - 0.48, head - 0.15, centres[k + 1] + 0.48, head + 0.15)
    ends = [(1, "nsrc"), (count - 2, "vss")]
    for k, net in ends:
        head = low if (k == 1 or SEGMENTS % 2 == 0) else high
        canvas.via("Via1", centres[k], head, "Metal1", "Metal2", pad=0.42)
        router.strap(row, net, centres[k], head)
    return x + 0.4 + (count - 1) * SEGMENT_PITCH + 1.0, high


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
    return [net for net in rows if len(rows[net]) > 1 or net in PORTS]


def draw_channel(canvas, router, row, base):
    """Tracks of one row's channel; returns the track levels by net."""
    levels = {}
    for k, net in enumerate(channel_nets(router, row)):
        levels[net] = base + 0.6 + k * TRACK
    for strap_row, net, x, y in router.straps:
        if strap_row != row:
            continue
        level = levels[net]
        canvas.rect("Metal3", x - WIRE / 2, min(y, level) - WIRE / 2,
                    x + WIRE / 2, max(y, level) + WIRE / 2)
        canvas.via("Via2", x, y, "Metal2", "Metal3", pad=0.42)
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
    cell = layout.create_cell("vitora_bias")
    canvas = Canvas(layout, cell)
    router = Router()
    pcells = {}
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})

    # rows, bottom up, with room above each for its channel
    y = 0.0
    bands = []
    pmos_rows = []
    for row, specs in enumerate(ROWS):
        devices = [spec for spec in specs if len(spec) == 7]
        height = max(spec[2] for spec in devices)
        pmos = devices[0][1] == "p"
        x = 0.0
        top = y + height
        mos_end = 0.0
        for spec in specs:
            if spec[0] == "ptap":
                x = draw_ptap(canvas, router, layout, row, spec[1], x, y, height)
            elif spec[0] == "tap":
                x = draw_tap(canvas, router, ntap, row, spec[1], x, y + height / 2 - 0.5)
            elif spec[0] == "dummy":
                x = draw_dummy(canvas, x, y, spec[1], height)
            else:
                x = draw_mos(canvas, router, pcells, row, spec, x, y)
                mos_end = x
            x += GAP
        if pmos:
            pmos_rows.append((y, y + height, x - GAP + 0.8))
        else:
            canvas.rect("ThickGateOx", -1.6, y - 1.5, mos_end + 0.6, y + height + 1.3)
        bands.append((y, top + 0.7, x))
        tracks = len(channel_nets(router, row))
        if row == RESISTOR_ROW:
            tracks += 1         # nsrc, strapped from the resistor drawn later
        y = top + 0.7 + 0.6 + tracks * TRACK + 1.2
        if row == 1:
            y += 2.0            # nmos to the pmos well
    top_content = y

    # resistor right of the pmos rows and of the second nmos row
    res_x = max(band[2] for band in bands[RESISTOR_ROW:]) + 1.0
    res_right, res_top = draw_resistor(canvas, router, layout, RESISTOR_ROW,
                                       res_x, bands[RESISTOR_ROW][0])
    bands.append((0.0, res_top, res_right))
    top_content = max(top_content, res_top + 1.5)

    # one vdda well under every pmos row
    well_right = max(end for _, _, end in pmos_rows)
    canvas.rect("NWell", -1.6, pmos_rows[0][0] - 1.6, well_right + 0.6, pmos_rows[-1][1] + 1.4)
    canvas.rect("ThickGateOx", -1.6, pmos_rows[0][0] - 1.5, well_right, pmos_rows[-1][1] + 1.3)

    # spines for every net that two rows share, and for the ports
    nets = spine_nets(router)
    spine_x = max(band[2] for band in bands) + 0.6
    for k, net in enumerate(nets):
        router.spine_at[net] = spine_x + k * TRACK
    levels = {}
    for row in range(len(ROWS)):
        levels[row] = draw_channel(canvas, router, row, bands[row][1])
    ends = {net: [] for net in nets}
    for found in levels.values():
        for net, level in found.items():
            if net in ends:
                ends[net].append(level)

    # guard rings: p-tap ring inside an n-tap ring
    right = spine_x + len(nets) * TRACK + 0.6
    content = (-2.4, -2.5, right, top_content)
    inner = draw_ring(canvas, content, RING, ["pSD"], 0.1)
    ring_box = (inner[0] - RING_GAP, inner[1] - RING_GAP, inner[2] + RING_GAP, inner[3] + RING_GAP)
    outer = draw_ring(canvas, ring_box, RING, ["NWell"], 0.5)
    edge = (outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5)

    # spines; the signal ports run out to the top or bottom edge
    for net in nets:
        x = router.spine_at[net]
        low, high = min(ends[net]), max(ends[net])
        if net in TOP_PORTS:
            high = edge[3]
        if net in BOTTOM_PORTS:
            low = edge[1] + WIRE / 2
        canvas.rect("Metal3", x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high)
        if net in TOP_PORTS:
            canvas.label("Metal3.pin", net, x - WIRE / 2, edge[3] - 1.0, x + WIRE / 2, edge[3])
        if net in BOTTOM_PORTS:
            canvas.label("Metal3.pin", net, x - WIRE / 2, edge[1], x + WIRE / 2, edge[1] + 1.0)

    # supply rails on Metal2: vdda over the top of the n-tap ring, vss over the
    # bottom of both rings, tapping the p-tap ring only
    vdda_ring = ring_box[3] + RING / 2
    canvas.label("Metal2.pin", "vdda", edge[0], edge[3] - RAIL, edge[2], edge[3])
    vss_ring = content[1] - RING / 2
    canvas.label("Metal2.pin", "vss", edge[0], edge[1], edge[2], vss_ring + 0.5)
    step = 2.0
    x = inner[0] + 0.5
    while x < inner[2] - 0.5:
        if all(abs(x - router.spine_at[net]) > 0.6 for net in nets):
            canvas.via("Via1", x, vdda_ring, "Metal1", "Metal2")
            canvas.via("Via1", x, vss_ring, "Metal1", "Metal2")
        x += step
    for net, ring_y in (("vss", vss_ring), ("vdda", vdda_ring)):
        x = router.spine_at[net]
        canvas.via("Via2", x, ring_y, "Metal2", "Metal3")
        low, high = min(ends[net] + [ring_y]), max(ends[net] + [ring_y])
        canvas.rect("Metal3", x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)

    # lower left corner to the origin
    cell.transform(pya.DTrans(-edge[0], -edge[1]))

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    print(f"vitora_bias {edge[2] - edge[0]:.2f} x {edge[3] - edge[1]:.2f} um")


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/vitora_bias.gds"))

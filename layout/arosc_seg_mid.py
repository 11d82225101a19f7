#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import gdstk

CELL = "arosc_seg_mid"
GRID = 0.005

# gds layer and datatype, from the kit's sky130A.lyp
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size and least spacing
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.20, 0.20), "via3": (0.20, 0.20),
}

# thick-oxide finger, 10 um wide at the lower edge of the model bin
GATE_LENGTH = 0.5
FINGER_WIDTH = 10.0
SD_WIDTH = 0.30
PITCH = GATE_LENGTH + SD_WIDTH
ROW_PITCH = 12.3

# main switch: 736 fingers in 4 rows
ROWS = 4
ROW_FINGERS = 184

# vertical layout of one row, relative to its base (the p-tap below it)
TAP = (0.0, 0.45)
DIFF = (0.95, 0.95 + FINGER_WIDTH)
POLY_BAR = (11.25, 11.85)
GATE_CUT = (11.465, 11.635)
GATE_LI = (11.385, 11.715)
GATE_M1 = (11.25, 12.0)
GATE_STUB = (11.35, 12.1)
IMPLANT = (0.70, 12.05)
SD_M1 = (0.85, 11.05)
VIA_SPAN = (1.0, 10.85)

# straps: met2 across each row, met3 up the array, met4 plates
MAIN_STRIPES = [(0.3, 5.95, "a"), (6.35, 12.0, "b")]
DRIVER_STRIPES = [(0.3, 5.75, "source"), (6.15, 10.95, "g")]
M3_WIDTH = 3.5
M3_PITCH = 4.0
SPARSE = 0.6

# segment current: average, and the peak of a cold start
AVERAGE_A = 0.1
PEAK_A = 0.5

# rings
RING = 0.45
WELL_OVERLAP_IN = 1.5
WELL_OVERLAP_OUT = 0.6


def snap(value):
    return round(round(value / GRID) * GRID, 6)


class Drawing:
    def __init__(self):
        self.cell = gdstk.Cell(CELL)
        self.counts = {}

    def rect(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer_number, datatype=datatype))

    def label(self, layer, text, x, y):
        layer_number, texttype = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))

    def cuts(self, layer, x0, y0, x1, y1, pitch=None, tag=None):
        """An array of cuts centred in the box; returns how many."""
        size, space = CUTS[layer]
        pitch = pitch or size + space
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            return 0
        columns = int(math.floor((x1 - x0 - size) / pitch + 1e-6)) + 1
        rows = int(math.floor((y1 - y0 - size) / pitch + 1e-6)) + 1
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = snap(left + column * pitch), snap(bottom + row * pitch)
                self.rect(layer, x, y, x + size, y + size)
        if tag:
            self.counts[tag] = self.counts.get(tag, 0) + columns * rows
        return columns * rows


def fingers(drawing, x0, base, count, nets, kind, stripes, tag=None):
    """One row of fingers: diffusion, gates, contacted source and drain strips, gate bus.

    nets(k) names the strip between gates k-1 and k. Returns the strips as (x centre, net).
    """
    x1 = x0 + count * PITCH + SD_WIDTH
    drawing.rect("diff", x0, base + DIFF[0], x1, base + DIFF[1])
    drawing.rect("nsdm" if kind == "n" else "psdm", x0 - 0.25, base + IMPLANT[0], x1 + 0.25, base + IMPLANT[1])

    gate_left, gate_right = x0 + SD_WIDTH, x1 - SD_WIDTH
    for k in range(count):
        gx = x0 + SD_WIDTH + k * PITCH
        drawing.rect("poly", gx, base + DIFF[0] - 0.13, gx + GATE_LENGTH, base + POLY_BAR[0])
        centre = gx + GATE_LENGTH / 2
        drawing.rect("licon", centre - 0.085, base + GATE_CUT[0], centre + 0.085, base + GATE_CUT[1])
        drawing.rect("mcon", centre - 0.085, base + GATE_CUT[0], centre + 0.085, base + GATE_CUT[1])
    drawing.rect("poly", gate_left, base + POLY_BAR[0], gate_right, base + POLY_BAR[1])
    drawing.rect("npc", gate_left, base + GATE_CUT[0] - 0.1, gate_right, base + GATE_CUT[1] + 0.1)
    drawing.rect("li", gate_left, base + GATE_LI[0], gate_right, base + GATE_LI[1])
    drawing.rect("met1", gate_left - 0.1, base + GATE_M1[0], gate_right + 0.1, base + GATE_M1[1])

    strips = []
    for k in range(count + 1):
        centre = x0 + k * PITCH + SD_WIDTH / 2
        net = nets(k)
        cut_bottom, cut_top = base + DIFF[0] + 0.06, base + DIFF[1] - 0.06
        drawing.cuts("licon", centre - 0.085, cut_bottom, centre + 0.085, cut_top, tag=tag and f"licon_{net}")
        drawing.rect("li", centre - 0.125, cut_bottom - 0.08, centre + 0.125, cut_top + 0.08)
        drawing.cuts("mcon", centre - 0.085, cut_bottom - 0.03, centre + 0.085, cut_top + 0.03, tag=tag and f"mcon_{net}")
        drawing.rect("met1", centre - 0.2, base + SD_M1[0], centre + 0.2, base + SD_M1[1])
        for bottom, top, stripe_net in stripes:
            if stripe_net == net:
                low, high = max(bottom + 0.2, base + VIA_SPAN[0]), min(top - 0.2, base + VIA_SPAN[1])
                drawing.cuts("via1", centre - 0.075, low, centre + 0.075, high, tag=tag and f"via1_{net}")
        strips.append((centre, net))
    return x1, strips


def gate_stub(drawing, x_from, x_to, base, via_x0, via_x1):
    """met2 over a gate bus, with via1 down to the bus."""
    drawing.rect("met2", x_from, base + GATE_STUB[0], x_to, base + GATE_STUB[1])
    drawing.cuts("via1", via_x0, base + GATE_M1[0] + 0.2, via_x1, base + GATE_M1[1] - 0.2)


def ring(drawing, x0, y0, x1, y1, kind, metal=True):
    """A contacted tap ring whose outer edge is the box."""
    inner = (x0 + RING, y0 + RING, x1 - RING, y1 - RING)
    sides = [(x0, y0, x1, inner[1]), (x0, inner[3], x1, y1), (x0, inner[1], inner[0], inner[3]), (inner[2], inner[1], x1, inner[3])]
    for sx0, sy0, sx1, sy1 in sides:
        drawing.rect("tap", sx0, sy0, sx1, sy1)
        drawing.rect("nsdm" if kind == "n" else "psdm", sx0 - 0.25, sy0 - 0.25, sx1 + 0.25, sy1 + 0.25)
        if metal:
            drawing.rect("met1", sx0, sy0, sx1, sy1)
    for lx0, ly0, lx1, ly1 in [(x0, y0, x1, inner[1]), (x0, inner[3], x1, y1), (x0, y0, inner[0], y1), (inner[2], y0, x1, y1)]:
        drawing.rect("li", lx0 + 0.1, ly0 + 0.1, lx1 - 0.1, ly1 - 0.1)

    # contacts along each side, clear of the corners
    for index, (sx0, sy0, sx1, sy1) in enumerate(sides):
        if index < 2:
            sx0, sx1 = sx0 + RING + 0.2, sx1 - RING - 0.2
        else:
            sy0, sy1 = sy0 + 0.2, sy1 - 0.2
        along, across = (0.05, 0.14) if index < 2 else (0.14, 0.05)
        drawing.cuts("licon", sx0 + along, sy0 + across, sx1 - along, sy1 - across)
        if metal:
            drawing.cuts("mcon", sx0 + along, sy0 + across, sx1 - along, sy1 - across)


def tap_strip(drawing, x0, x1, y):
    drawing.rect("tap", x0, y + TAP[0], x1, y + TAP[1])
    drawing.rect("psdm", x0, y + TAP[0] - 0.25, x1, y + TAP[1] + 0.25)
    drawing.rect("li", x0 + 0.1, y + TAP[0] + 0.1, x1 - 0.1, y + TAP[1] - 0.1)
    drawing.cuts("licon", x0 + RING + 0.3, y + 0.14, x1 - RING - 0.3, y + 0.31)


def draw():
    drawing = Drawing()
    x0 = 0.0
    x1 = x0 + ROW_FINGERS * PITCH + SD_WIDTH

    # isolated p-well: p-tap ring (pwell), n-well ring over the deep n-well edge (vin)
    pw = (x0 - 2.95, 0.0, x1 + 2.95, (ROWS + 1) * ROW_PITCH + RING)
    well_gap = 0.6
    nw_in = (pw[0] - well_gap, pw[1] - well_gap, pw[2] + well_gap, pw[3] + well_gap)
    dnw = (nw_in[0] - WELL_OVERLAP_IN, nw_in[1] - WELL_OVERLAP_IN, nw_in[2] + WELL_OVERLAP_IN, nw_in[3] + WELL_OVERLAP_IN)
    nw_out = (dnw[0] - WELL_OVERLAP_OUT, dnw[1] - WELL_OVERLAP_OUT, dnw[2] + WELL_OVERLAP_OUT, dnw[3] + WELL_OVERLAP_OUT)
    drawing.rect("dnwell", *dnw)
    for box in [(nw_out[0], nw_out[1], nw_in[0], nw_out[3]), (nw_in[2], nw_out[1], nw_out[2], nw_out[3]),
                (nw_out[0], nw_out[1], nw_out[2], nw_in[1]), (nw_out[0], nw_in[3], nw_out[2], nw_out[3])]:
        drawing.rect("nwell", *box)
    middle = (nw_out[0] + nw_in[0]) / 2
    vin_ring = (middle - RING / 2, (nw_out[1] + nw_in[1]) / 2 - RING / 2,
                (nw_out[2] + nw_in[2]) / 2 + RING / 2, (nw_out[3] + nw_in[3]) / 2 + RING / 2)
    ring(drawing, *vin_ring, "n")
    ring(drawing, *pw, "p")
    # a p-tap under every row keeps each finger within 15 um of one (LU.2.1)
    for row in range(ROWS + 1):
        tap_strip(drawing, pw[0], pw[2], row * ROW_PITCH)

    # main switch rows
    main_strips = []
    for row in range(ROWS):
        base = row * ROW_PITCH
        _, strips = fingers(drawing, x0, base, ROW_FINGERS, lambda k: "a" if k % 2 == 0 else "b", "n",
                            [(base + bottom, base + top, net) for bottom, top, net in MAIN_STRIPES], tag="main")
        main_strips += strips
        for bottom, top, net in MAIN_STRIPES:
            drawing.rect("met2", x0 - 0.1, base + bottom, x1 + 0.1, base + top)
        drawing.rect("met1", x0 - 1.6, base + GATE_M1[0], x0 + 0.5, base + GATE_M1[1])  # tab to the gate via

    # well selectors: xwa (a and pwell, gate b), xwb (b and pwell, gate a)
    base = ROWS * ROW_PITCH
    selectors = [(x0 + 17.0, "a", "b"), (x0 + 61.0, "b", "a")]
    select_low, select_mid = (0.3, 4.0), (4.4, 8.4)
    pieces = []
    for left, side, gate in selectors:
        right, _ = fingers(drawing, left, base, 6, lambda k, side=side: side if k % 2 == 0 else "pwell", "n",
                           [(base + select_low[0], base + select_low[1], side), (base + select_mid[0], base + select_mid[1], "pwell")])
        drawing.rect("met2", left - 5.0, base + select_low[0], right + 5.0, base + select_low[1])
        pieces.append((left - 5.0, right + 5.0, base + select_low[0], base + select_low[1], side))
        gate_stub(drawing, left - 5.0, right + 5.0, base, left + 0.5, right - 0.5)
        pieces.append((left - 5.0, right + 5.0, base + GATE_STUB[0], base + GATE_STUB[1], gate))
    drawing.rect("met2", selectors[0][0] - 0.2, base + select_mid[0], pw[2], base + select_mid[1])
    drawing.cuts("via1", pw[2] - RING + 0.05, base + select_mid[0] + 0.3, pw[2] - 0.05, base + select_mid[1] - 0.3)

    # met3 stripes, a and b in turn, joined to met2 where the nets agree
    stripe_count = int((x1 - x0 + M3_PITCH - M3_WIDTH) // M3_PITCH)
    top = base + GATE_STUB[1]
    plate_split = (ROWS // 2) * ROW_PITCH
    plates = {"b": (x0 - 1.0, nw_out[1] - 1.0, x1 + 1.0, plate_split - 0.25),
              "a": (x0 - 1.0, plate_split + 0.25, x1 + 1.0, nw_out[3] + 1.0)}
    row_pieces = [(x0 - 0.1, x1 + 0.1, row * ROW_PITCH + bottom, row * ROW_PITCH + high, net)
                  for row in range(ROWS) for bottom, high, net in MAIN_STRIPES]
    stripes3 = []
    for k in range(stripe_count):
        sx0 = x0 + k * M3_PITCH
        sx1 = sx0 + M3_WIDTH
        net = "a" if k % 2 == 0 else "b"
        drawing.rect("met3", sx0, MAIN_STRIPES[0][0], sx1, top)
        stripes3.append((sx0, sx1, net))
        for px0, px1, py0, py1, piece_net in row_pieces + pieces:
            if piece_net == net and px0 < sx1 and px1 > sx0:
                drawing.cuts("via2", max(px0, sx0) + 0.1, py0 + 0.1, min(px1, sx1) - 0.1, py1 - 0.1, pitch=SPARSE,
                             tag=f"via2_{net}" if (px0, px1, py0, py1, piece_net) in row_pieces else None)
        plate = plates[net]
        drawing.cuts("via3", sx0 + 0.1, max(plate[1], MAIN_STRIPES[0][0]) + 0.1, sx1 - 0.1, min(plate[3], top) - 0.1,
                     pitch=SPARSE, tag=f"via3_{net}")
    for net, plate in plates.items():
        drawing.rect("met4", *plate)

    # last driver stage, left of the deep n-well: pmos in its own n-well at vin, nmos in the substrate
    # the pmos n-well keeps 4.5 um from the deep n-well (nwell.7)
    spine = (nw_out[0] - 2.85, nw_out[0] - 1.85)
    outer_bottom = nw_out[1] - 1.0 - RING
    nmos_base = outer_bottom
    pmos_base = nmos_base + 14.0
    pmos_right = dnw[0] - 4.55 - 0.5
    pmos_left = pmos_right - 2 * (RING + 0.6) - 7 * PITCH - SD_WIDTH
    pmos_ring = (pmos_left, pmos_base, pmos_right, pmos_base + ROW_PITCH + RING)
    drawing.rect("nwell", pmos_ring[0] - 0.5, pmos_ring[1] - 0.5, pmos_ring[2] + 0.5, pmos_ring[3] + 0.5)
    ring(drawing, *pmos_ring, "n")
    device_left = pmos_ring[0] + RING + 0.6
    outer = (pmos_ring[0] - 0.5 - 1.0 - RING, outer_bottom, nw_out[2] + 1.0 + RING, nw_out[3] + 1.0 + RING)
    ring(drawing, *outer, "p")

    for base, count, kind in [(pmos_base, 7, "p"), (nmos_base, 3, "n")]:
        stripes = [(base + bottom, base + high, net) for bottom, high, net in DRIVER_STRIPES]
        right, _ = fingers(drawing, device_left, base, count, lambda k: "source" if k % 2 == 0 else "g", kind, stripes)
        source_edge = pmos_ring[0] if kind == "p" else outer[0]
        drawing.rect("met2", source_edge, stripes[0][0], right + 0.1, stripes[0][1])
        drawing.cuts("via1", source_edge + 0.05, stripes[0][0] + 0.3, source_edge + RING - 0.05, stripes[0][1] - 0.3)
        drawing.rect("met2", device_left - 0.1, stripes[1][0], spine[1], stripes[1][1])
        gate_stub(drawing, device_left - 0.2, right - 0.2, base, device_left + 0.5, right - 0.5)
    drawing.rect("met3", device_left, nmos_base + GATE_STUB[0] - 0.2, device_left + 1.0, pmos_base + GATE_STUB[1] + 0.2)
    for base in (pmos_base, nmos_base):
        drawing.cuts("via2", device_left + 0.1, base + GATE_STUB[0] + 0.1, device_left + 0.9, base + GATE_STUB[1] - 0.1)

    # gate spine: met2 from the driver drains to every row's gate bus
    drawing.rect("met2", spine[0], nmos_base + DRIVER_STRIPES[1][0], spine[1], (ROWS - 1) * ROW_PITCH + GATE_STUB[1])
    for row in range(ROWS):
        gate_stub(drawing, spine[0], x0 - 0.75, row * ROW_PITCH, x0 - 1.45, x0 - 0.85)

    # vin: pmos ring to the deep n-well ring
    drawing.rect("met1", pmos_ring[2] - RING, pmos_base + 4.0, vin_ring[0] + RING, pmos_base + 6.0)

    # thick-oxide marker over everything
    drawing.rect("hvi", outer[0] - 1.0, outer[1] - 1.0, outer[2] + 1.0, outer[3] + 1.0)

    # ports
    drawing.label("met4", "a", (x0 + x1) / 2, plates["a"][3] - 1.0)
    drawing.label("met4", "b", (x0 + x1) / 2, plates["b"][1] + 1.0)
    drawing.label("met2", "g", (spine[0] + spine[1]) / 2, ROW_PITCH)
    drawing.label("met3", "y", device_left + 0.5, (nmos_base + pmos_base) / 2 + 6.0)
    drawing.label("met1", "pwell", pw[2] - RING / 2, (pw[1] + pw[3]) / 2)
    drawing.label("met1", "vin", vin_ring[2] - RING / 2, (vin_ring[1] + vin_ring[3]) / 2)
    drawing.label("met1", "gnd", outer[2] - RING / 2, (outer[1] + outer[3]) / 2)

    geometry = {"x0": x0, "x1": x1, "plates": plates, "stripes3": stripes3, "top": top, "outer": outer,
                "strips": main_strips, "counts": drawing.counts}
    return drawing, geometry


# strap resistance

def kit_resistances(tech=None):
    """Sheet (ohm/sq) and cut (ohm) resistances of the default extract style of Magic's sky130A tech file."""
    tech = Path(tech or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.tech"))
    text = tech.read_text()
    style = text[text.index("\nextract"):]
    style = style[style.index("variants (),(orig),(si)"):]
    style = style[:style.index("variants (hrhc)")]
    sheets = dict((layer, int(value) / 1000) for layer, value in re.findall(r"^\s*resist\s+\S+/(\w+)\s+(\d+)\s*$", style, re.M))
    cuts = {}
    for names, value in re.findall(r"^\s*contact\s+(\S+)\s+(\d+)\s*$", style, re.M):
        for name in names.split(","):
            cuts[name] = int(value) / 1000
    wanted = {"li": sheets["locali"], "met1": sheets["metal1"], "met2": sheets["metal2"], "met3": sheets["metal3"],
              "met4": sheets["metal4"], "licon": cuts["mvndc"], "mcon": cuts["mcon"], "via1": cuts["m2c"],
              "via2": cuts["m3c"], "via3": cuts["via3"]}
    return wanted


def sheet_ohm(sheet, length, width):
    return sheet * length / width


def collected_ohm(sheet, length, width):
    """A strap that collects a uniform current along its length and delivers it at one end."""
    return sheet_ohm(sheet, length, width) / 3


def strap_ohm(geometry, net, kit):
    """Port to fingers on one side, as a sum of the layers in series; each layer's pieces work in parallel."""
    counts = geometry["counts"]
    strips = [centre for centre, name in geometry["strips"] if name == net]
    plate = geometry["plates"][net]
    stripes = [s for s in geometry["stripes3"] if s[2] == net]
    stripe_width = stripes[0][1] - stripes[0][0]
    row_width = geometry["x1"] - geometry["x0"]
    parts = {}
    parts["licon"] = kit["licon"] / counts[f"licon_{net}"]
    parts["mcon"] = kit["mcon"] / counts[f"mcon_{net}"]
    # a strip carries the current of its half without vias to the half with them
    parts["met1"] = collected_ohm(kit["met1"], FINGER_WIDTH / 2, 0.4) / len(strips)
    parts["via1"] = kit["via1"] / counts[f"via1_{net}"]
    # met2 spans between like stripes, fed from both ends
    stripe_bottom, stripe_top, _ = next(s for s in MAIN_STRIPES if s[2] == net)
    span = 2 * M3_PITCH
    spans = ROWS * row_width / span
    parts["met2"] = collected_ohm(kit["met2"], span / 2, stripe_top - stripe_bottom) / 2 / spans
    parts["via2"] = kit["via2"] / counts[f"via2_{net}"]
    # met3 carries the rows outside its plate to the plate's edge
    far_rows = ROWS // 2
    parts["met3"] = collected_ohm(kit["met3"], far_rows * ROW_PITCH, stripe_width) / len(stripes)
    parts["via3"] = kit["via3"] / counts[f"via3_{net}"]
    # the plate is fed along its outer edge and hands the current to the stripes over its height
    parts["met4"] = collected_ohm(kit["met4"], plate[3] - plate[1], plate[2] - plate[0])
    return sum(parts.values()), parts


def current_limits(lef=None):
    """Average (and rms, for metals) current limits at Tj = 90 C from the kit's technology LEF: mA/um or mA per cut."""
    lef = Path(lef or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"))
    limits = {}
    for name, body in re.findall(r"^LAYER (\w+)\n(.*?)^END \1", lef.read_text(), re.M | re.S):
        average = re.search(r"DCCURRENTDENSITY AVERAGE ([\d.]+)", body)
        rms = re.search(r"ACCURRENTDENSITY RMS ([\d.]+)", body)
        if average:
            limits[{"via": "via1"}.get(name, name)] = (float(average[1]), float(rms[1]) if rms else None)
    if not {"mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"} <= set(limits):
        raise ValueError(f"{lef} lacks current limits")
    return limits


def current_load(geometry, net, ampere):
    """The most crowded piece of each layer on one side, in mA/um or mA per cut, at a current into the port."""
    counts = geometry["counts"]
    milliampere = ampere * 1000
    strips = [centre for centre, name in geometry["strips"] if name == net]
    stripes = [s for s in geometry["stripes3"] if s[2] == net]
    plate = geometry["plates"][net]
    stripe_bottom, stripe_top, _ = next(s for s in MAIN_STRIPES if s[2] == net)
    spans = (geometry["x1"] - geometry["x0"]) / (2 * M3_PITCH)
    return {
        "mcon": milliampere / counts[f"mcon_{net}"],
        "met1": milliampere / len(strips) / 0.4,
        "via1": milliampere / counts[f"via1_{net}"],
        "met2": milliampere / ROWS / spans / 2 / (stripe_top - stripe_bottom),
        "via2": milliampere / counts[f"via2_{net}"],
        "met3": milliampere / len(stripes) / (stripes[0][1] - stripes[0][0]),
        "via3": milliampere / counts[f"via3_{net}"],
        "met4": milliampere / (plate[2] - plate[0]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the middle-switch segment")
    parser.add_argument("gds", nargs="?", help="GDS to write")
    parser.add_argument("--straps", action="store_true", help="print the strap resistance of each side")
    args = parser.parse_args(argv)
    if not args.gds and not args.straps:
        parser.error("give a GDS file or --straps")

    drawing, geometry = draw()
    if args.gds:
        Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(drawing.cell)
        library.write_gds(args.gds)
        box = drawing.cell.bounding_box()
        print(f"{args.gds}: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um")
    if args.straps:
        kit = kit_resistances()
        for net in ("a", "b"):
            total, parts = strap_ohm(geometry, net, kit)
            detail = " ".join(f"{name} {value * 1000:.2f}" for name, value in parts.items())
            print(f"strap_{net}_ohm = {total:.5f}   (mohm: {detail})")
        # average against the average limits, peak against the rms limits
        limits = current_limits()
        for label, ampere, which in [("average", AVERAGE_A, 0), ("peak", PEAK_A, 1)]:
            for net in ("a", "b"):
                load = current_load(geometry, net, ampere)
                usage = {layer: value / limits[layer][which] for layer, value in load.items() if limits[layer][which]}
                worst = max(usage, key=usage.get)
                print(f"{label} {ampere:g} A into {net}: worst {worst} at {100 * usage[worst]:.0f}% of its limit")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fvs_core.py    Drawn FVS core: string, MUXes and subtractors
# ----------------------------------------------------------------------------

import argparse
import os
import struct
import subprocess
import sys
import zlib

import gdstk

# ============================================================================
# Kit layers
# ============================================================================

NWELL, DNWELL = (64, 20), (64, 18)
TAP = (65, 44)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM = (93, 44), (94, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PRBOUNDARY = (235, 4)

# ============================================================================
# Devices from the kit's Magic generators
# ============================================================================
# Dummy fingers are the outer poly stripes of each matched array (nf counts
# them). The small switches of a TG use the guard ring as their only tap.

DEVICES = {
    "m1_top":    ("nfet_01v8_lvt", "w 110 l 0.5 nf 18"),
    "m1_bottom": ("nfet_01v8_lvt", "w 110 l 2 nf 6"),
    "m2_top":    ("nfet_01v8_lvt", "w 110 l 0.5 nf 10"),
    "m2_bottom": ("nfet_01v8_lvt", "w 110 l 2 nf 4"),
    "m3":        ("nfet_01v8_lvt", "w 25 l 0.5 nf 4"),
    "m4":        ("pfet_01v8",     "w 1 l 0.5 nf 1"),
    "switch_n":  ("nfet_01v8",     "w 0.42 l 1 nf 1"),
    "switch_p":  ("pfet_01v8",     "w 0.42 l 1 nf 1"),
    "unit":      ("res_xhigh_po_0p35", "w 0.35 l 42.4 guard 0"),
}

MAGIC_SCRIPT = """\
proc device {name generator parameters} {
    cellname create $name
    load $name
    box values 0 0 0 0
    set all [dict merge [sky130::sky130_fd_pr__${generator}_defaults] $parameters]
    sky130::sky130_fd_pr__${generator}_draw $all
    save $name
    gds write $name.gds
}
"""


def generate(folder):
    os.makedirs(folder, exist_ok=True)
    lines = [MAGIC_SCRIPT]
    for name, (generator, parameters) in DEVICES.items():
        rails = "" if generator.startswith("res") else " viagl 100 viagr 100"
        lines.append(f"device fvs_core_{name} {generator} {{{parameters}{rails}}}")
    lines.append("quit -noprompt")
    with open(os.path.join(folder, "devices.tcl"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    with open(os.path.join(folder, "magic.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "devices.tcl"],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True,
                       stdin=subprocess.DEVNULL)


class Device:
    """A generated device cell with its metal-1 strips, gate pads and ring rails."""

    def __init__(self, folder, name):
        library = gdstk.read_gds(os.path.join(folder, f"fvs_core_{name}.gds"))
        self.cell = next(cell for cell in library.cells if cell.name == f"fvs_core_{name}")
        self.cell.filter([PRBOUNDARY])
        boxes = sorted((tuple(map(float, polygon.bounding_box()[0] + polygon.bounding_box()[1]))
                        for polygon in self.cell.polygons if (polygon.layer, polygon.datatype) == MET1))
        if name == "unit":
            self.ends = boxes
            return
        tall = max(box[3] - box[1] for box in boxes)
        rails = [box for box in boxes if box[3] - box[1] == tall]
        self.rails = (rails[0], rails[-1])
        rest = [box for box in boxes if box not in self.rails]
        strip_top = max(box[3] for box in rest if box[1] < 0 < box[3])
        self.strips = [box for box in rest if box[1] < 0 < box[3]]
        self.top_pads = [box for box in rest if box[1] > strip_top - 1e-6]
        self.bottom_pads = [box for box in rest if box[3] < -strip_top + 1e-6]
        self.box = tuple(map(float, self.cell.bounding_box()[0] + self.cell.bounding_box()[1]))


# ============================================================================
# Drawing helpers
# ============================================================================

class Drawing:

    def __init__(self, cell):
        self.cell = cell
        self.verticals = []

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        x, y = round(x, 2), round(y, 2)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(MET1, x, y, 0.32)
        self.square(VIA1, x, y, 0.15)
        self.square(MET2, x, y, 0.32)

    def via2(self, x, y):
        self.square(MET2, x, y, 0.4)
        self.square(VIA2, x, y, 0.2)
        self.square(MET3, x, y, 0.4)

    def stack(self, x, y):
        self.via1(x, y)
        self.via2(x, y)

    def hline(self, layer, x0, x1, y, width=0.4):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vertical(self, x, y0, y1, net):
        """A metal-3 riser; risers of two nets closer than 0.7 um in x are refused."""
        low, high = min(y0, y1), max(y0, y1)
        for other_x, other_low, other_high, other_net in self.verticals:
            if abs(other_x - x) < 0.7 and low < other_high and other_low < high \
                    and other_net != net:
                raise SystemExit(f"risers of {net} and {other_net} collide near x = {x:.2f}")
        self.verticals.append((x, low, high, net))
        self.rect(MET3, x - 0.2, low - 0.2, x + 0.2, high + 0.2)

    def label(self, layer, x, y, text):
        kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, (x, y), layer=kind[0], texttype=kind[1]))

    def tap_strip(self, x0, x1, y, implant, vertical=False):
        """A tap 0.5 um wide from x0 to x1 at y (or from y0 to y1 at x) with
        contacts up to metal 1."""
        def box(layer, start, end, half):
            if vertical:
                self.rect(layer, y - half, start, y + half, end)
            else:
                self.rect(layer, start, y - half, end, y + half)

        for layer in (TAP, LI, MET1):
            box(layer, x0, x1, 0.25)
        box(implant, x0 - 0.125, x1 + 0.125, 0.375)
        count = int((x1 - x0 - 0.4) / 0.51) + 1
        for index in range(count):
            along = x0 + 0.285 + index * 0.51
            for layer in (LICON, MCON):
                if vertical:
                    self.square(layer, y, along, 0.17)
                else:
                    self.square(layer, along, y, 0.17)


def place(drawing, device, x, y):
    drawing.cell.add(gdstk.Reference(device.cell, (x, y)))
    return Placed(drawing, device, x, y)


class Placed:
    """A placed device: straps, gate bars and dummy ties in top-cell coordinates."""

    def __init__(self, drawing, device, x, y):
        self.drawing, self.device, self.x, self.y = drawing, device, x, y

    def strip_x(self, index):
        box = self.device.strips[index]
        return self.x + (box[0] + box[2]) / 2

    def rail_x(self, side):
        box = self.device.rails[side]
        return self.x + (box[0] + box[2]) / 2

    def strap(self, local_y, strips=(), rails=False, x0=None, x1=None):
        """A metal-2 strap across the device, with vias on the strips named."""
        y = self.y + local_y
        for index in strips:
            self.drawing.via1(self.strip_x(index), y)
        if rails:
            for side in (0, 1):
                self.drawing.via1(self.rail_x(side), y)
        left = self.rail_x(0) - 0.16 if x0 is None else x0
        right = self.rail_x(1) + 0.16 if x1 is None else x1
        self.drawing.rect(MET2, left, y - 0.2, right, y + 0.2)
        return y

    def pads(self, edge):
        return self.device.top_pads if edge > 0 else self.device.bottom_pads

    def gate_bar(self, edge, first, last):
        """Joins gate pads FIRST to LAST on metal 1 at the top (+1) or bottom (-1) edge."""
        pads = self.pads(edge)
        low = min(pads[first][1], pads[last][1])
        high = max(pads[first][3], pads[last][3])
        self.drawing.rect(MET1, self.x + pads[first][0], self.y + low,
                          self.x + pads[last][2], self.y + high)
        return self.y + (low + high) / 2

    def dummy_ties(self, edge):
        """Ties the outer gates to the outer strips, so each dummy has one net."""
        pads, strips, d = self.pads(edge), self.device.strips, self.drawing
        for pad, strip in ((pads[0], strips[0]), (pads[-1], strips[-1])):
            if edge > 0:
                d.rect(MET1, self.x + strip[0], self.y + strip[3], self.x + strip[2], self.y + pad[3])
            else:
                d.rect(MET1, self.x + strip[0], self.y + pad[1], self.x + strip[2], self.y + strip[1])
            d.rect(MET1, self.x + min(strip[0], pad[0]), self.y + pad[1],
                   self.x + max(strip[2], pad[2]), self.y + pad[3])

    def pad_centre(self, edge, index=0):
        pad = self.pads(edge)[index]
        return self.x + (pad[0] + pad[2]) / 2, self.y + (pad[1] + pad[3]) / 2


# ============================================================================
# Floorplan
# ============================================================================

UNIT_PITCH = 0.83
STRING_X = 10.0
TG_X, TG_PITCH = 100.0, 6.0
CHANNEL_Y, TRACK_PITCH = 29.0, 1.0

SLICE_PITCH = 48.5
COLUMN_M2A, COLUMN_M1, COLUMN_M2B = 8.16, 25.01, 41.86
ROW_GAP = 4.0
HOLE_MARGIN, DNW_MARGIN = 0.8, 2.0

SPINE_VSS, SPINE_VDD, SPINE_VREF1, SPINE_WELL = -3.0, -4.5, -6.0, -7.5

TRACKS = ["vss", "vdd", "vref1", *[f"tap{k}" for k in range(8)], *[f"vj{k}" for k in range(8)]]


def track_y(net):
    return CHANNEL_Y + TRACKS.index(net) * TRACK_PITCH


def build(folder, output):
    devices = {name: Device(folder, name) for name in DEVICES}
    library = gdstk.Library("fvs_core", unit=1e-6, precision=5e-9)
    top = library.new_cell("fvs_core")
    for device in devices.values():
        library.add(device.cell)
    d = Drawing(top)
    channel = {net: [] for net in TRACKS}

    # ------------------------------------------------------------------------
    # Resistor string
    # ------------------------------------------------------------------------
    unit = devices["unit"]
    pad_low, pad_high = unit.ends[0], unit.ends[1]
    top_pad_y = (pad_high[1] + pad_high[3]) / 2
    bottom_pad_y = (pad_low[1] + pad_low[3]) / 2
    units = 98
    unit_x = [STRING_X + index * UNIT_PITCH for index in range(units)]
    for x in unit_x:
        top.add(gdstk.Reference(unit.cell, (x, 0)))

    # one implant over the row, because the units' own leave gaps under 0.38 um
    implant = next(polygon for polygon in unit.cell.polygons
                   if (polygon.layer, polygon.datatype) == PSDM).bounding_box()
    d.rect(PSDM, unit_x[0] + implant[0][0], implant[0][1], unit_x[-1] + implant[1][0], implant[1][1])
    tap_y = pad_high[3] + 2.25
    string_left, string_right = unit_x[0] - 2.0, unit_x[-1] + 2.0
    d.tap_strip(string_left, string_right, tap_y, PSDM)
    d.tap_strip(string_left, string_right, -tap_y, PSDM)
    d.rect(MET1, string_left, -tap_y, string_left + 0.5, tap_y)

    # dummies at both ends, tied to the substrate
    for x in (unit_x[0], unit_x[-1]):
        d.rect(MET1, x - 0.125, -tap_y, x + 0.125, tap_y)

    # series joins: node s_m joins units m and m+1, odd nodes at the top
    node_x = {}
    for m in range(1, 96):
        y0, y1 = (pad_high[3] - 0.75, pad_high[3]) if m % 2 else (pad_low[1], pad_low[1] + 0.75)
        d.rect(MET1, unit_x[m] - 0.125, y0, unit_x[m + 1] + 0.125, y1)
        node_x[m] = ((unit_x[m] + unit_x[m + 1]) / 2, (y0 + y1) / 2)
    d.rect(MET1, unit_x[1] - 0.125, -tap_y, unit_x[1] + 0.125, pad_low[1] + 0.2)
    node_x[96] = (unit_x[96], bottom_pad_y)

    def string_pin(m, net):
        x, y = node_x[m]
        d.stack(x, y)
        channel[net].append((x, y))

    for k in range(8):
        string_pin(16 + k, f"vj{k}")
    for k in range(7):
        string_pin(40 + 8 * k, f"tap{k}")
    string_pin(96, "tap7")
    d.label(MET3, *node_x[96], "vref")

    x, y = string_left + 0.25, tap_y
    d.stack(x, y)
    channel["vss"].append((x, y))

    # ------------------------------------------------------------------------
    # Coarse MUX
    # ------------------------------------------------------------------------
    nmos, pmos = devices["switch_n"], devices["switch_p"]
    gates_n, gates_p = [], []
    for k in range(8):
        x = TG_X + k * TG_PITCH
        n = place(d, nmos, x, -3.0)
        p = place(d, pmos, x, 3.0)
        for index, net in ((0, f"tap{k}"), (1, "vref1")):
            d.stack(n.strip_x(index), n.y)
            d.stack(p.strip_x(index), p.y)
            channel[net].append((n.strip_x(index), n.y))
        d.label(MET1, *n.pad_centre(-1), f"selc{k}")
        d.label(MET1, *p.pad_centre(+1), f"selcb{k}")
        gates_n.append(n)
        gates_p.append(p)
    for row in (gates_n, gates_p):
        for left, right in zip(row, row[1:]):
            d.rect(MET1, left.rail_x(1), left.y - 0.2, right.rail_x(0), left.y + 0.2)
    x = gates_n[0].rail_x(0) - 2.0
    d.rect(MET1, x, gates_n[0].y - 0.2, gates_n[0].rail_x(0), gates_n[0].y + 0.2)
    d.stack(x, gates_n[0].y)
    channel["vss"].append((x, gates_n[0].y))
    x = gates_p[-1].rail_x(1) + 2.0
    d.rect(MET1, gates_p[-1].rail_x(1), gates_p[-1].y - 0.2, x, gates_p[-1].y + 0.2)
    d.stack(x, gates_p[-1].y)
    channel["vdd"].append((x, gates_p[-1].y))

    # ------------------------------------------------------------------------
    # Subtractor array in one deep n-well
    # ------------------------------------------------------------------------
    m1_top, m1_bottom = devices["m1_top"], devices["m1_bottom"]
    m2_top, m2_bottom = devices["m2_top"], devices["m2_bottom"]
    half = m1_top.box[3]
    dnw_bottom = track_y(TRACKS[-1]) + 6.0
    hole_bottom = dnw_bottom + DNW_MARGIN
    row_bottom = hole_bottom + HOLE_MARGIN + half
    row_top = row_bottom + 2 * half + ROW_GAP
    hole_top = row_top + half + HOLE_MARGIN
    dnw_top = hole_top + DNW_MARGIN
    gap_vref1 = row_bottom + half + 1.2
    gap_vj = gap_vref1 + 1.6

    holes, array_right = [], 8 * SLICE_PITCH + 2.0
    for k in range(8):
        x0 = k * SLICE_PITCH
        for centre, device in ((COLUMN_M2A, m2_bottom), (COLUMN_M1, m1_top), (COLUMN_M2B, m2_bottom)):
            pair = (m1_top, m1_bottom) if device is m1_top else (m2_top, m2_bottom)
            width = max(abs(one.box[0]) for one in pair)
            holes.append((x0 + centre - width - HOLE_MARGIN, x0 + centre + width + HOLE_MARGIN))
    d.rect(DNWELL, 0.0, dnw_bottom, array_right, dnw_top)
    well = gdstk.rectangle((-0.4, dnw_bottom - 0.4), (array_right + 0.4, dnw_top + 0.4))
    cuts = [gdstk.rectangle((x0, hole_bottom), (x1, hole_top)) for x0, x1 in holes]
    for polygon in gdstk.boolean(well, cuts, "not", layer=NWELL[0], datatype=NWELL[1]):
        top.add(polygon)
    ntap_y = hole_top + 1.2
    d.tap_strip(holes[0][0], holes[-1][1], ntap_y, NSDM)

    # Magic wants a tap in every strip of n-well between the p-wells
    edges = [-0.4, *[edge for hole in holes for edge in hole], array_right + 0.4]
    for left, right in zip(edges[::2], edges[1::2]):
        d.tap_strip(hole_bottom, ntap_y, (left + right) / 2, NSDM, vertical=True)

    # The deep n-well and its taps sit on vref, not vdd. Each M1 p-well (vsub,
    # at most 0.5 V) faces the deep n-well across about 0.5 pF, which carried
    # VDD ripple into vsub and VFVS. VREF sits above every p-well inside, and
    # no PMOS may be placed in this well.
    d.hline(MET1, SPINE_WELL, holes[0][0], ntap_y, 0.5)
    d.stack(SPINE_WELL, ntap_y)
    d.vertical(SPINE_WELL, ntap_y, track_y("tap7"), "tap7")
    d.via2(SPINE_WELL, track_y("tap7"))
    channel["tap7"].append((SPINE_WELL, None))

    vss_low = row_bottom - 45.0
    vss_high = row_top + 45.0
    vsub_line = row_top + 30.0
    d.hline(MET2, SPINE_VSS, array_right, vss_low)
    d.hline(MET2, SPINE_VSS, array_right, vss_high)
    d.hline(MET2, SPINE_VREF1, array_right, gap_vref1, 0.4)
    exits = []
    for k in range(8):
        x0 = k * SLICE_PITCH

        # M2 halves, vss wells
        for centre in (COLUMN_M2A, COLUMN_M2B):
            cx = x0 + centre
            low = place(d, m2_bottom, cx, row_bottom)
            high = place(d, m2_top, cx, row_top)
            low.strap(vss_low - row_bottom, strips=(0, 1, 3, 4), rails=True)
            n2_low = low.strap(-30.0, strips=(2,), x0=x0 + COLUMN_M2A - 3.0, x1=x0 + COLUMN_M2B + 3.0)
            high.strap(vss_high - row_top, rails=True)
            n2_high = high.strap(15.0, strips=(0, 1, 3, 5, 7, 9, 10))
            high.strap(vsub_line - row_top, strips=(2, 4, 6, 8))
            low.dummy_ties(+1)
            high.dummy_ties(-1)
            bar_low = low.gate_bar(+1, 1, 2)
            bar_high = high.gate_bar(-1, 1, 8)
            d.rect(MET1, cx - 0.5, bar_low, cx + 0.5, bar_high)
            d.vertical(cx + 2.0, n2_low, n2_high, f"n2_{k}")
            d.via2(cx + 2.0, n2_low)
            d.via2(cx + 2.0, n2_high)
            d.stack(cx, gap_vj)
            d.vertical(cx, gap_vj, track_y(f"vj{k}"), f"vj{k}")
            d.via2(cx, track_y(f"vj{k}"))
            channel[f"vj{k}"].append((cx, None))

        # M1, isolated well tied to vsub
        cx = x0 + COLUMN_M1
        low = place(d, m1_bottom, cx, row_bottom)
        high = place(d, m1_top, cx, row_top)
        vsub_low = low.strap(-15.0, strips=(0, 1, 3, 5, 6), rails=True)
        n1_low = low.strap(-22.0, strips=(2, 4))
        n1_high = high.strap(15.0, strips=(0, 1, *range(3, 18, 2), 18))
        drain1 = high.strap(0.0, strips=tuple(range(2, 17, 2)))
        high.strap(vsub_line - row_top, rails=True, x0=x0 + COLUMN_M2A, x1=x0 + COLUMN_M2B)
        low.dummy_ties(+1)
        high.dummy_ties(-1)
        bar_low = low.gate_bar(+1, 1, 4)
        bar_high = high.gate_bar(-1, 1, 16)
        d.rect(MET1, cx - 1.0, bar_low, cx + 1.0, bar_high)
        d.via1(cx, gap_vref1)
        d.vertical(cx - 3.0, n1_low, n1_high, f"n1_{k}")
        d.via2(cx - 3.0, n1_low)
        d.via2(cx - 3.0, n1_high)
        exits.append((cx, drain1, vsub_low))

    d.vertical(SPINE_VREF1, gap_vref1, track_y("vref1"), "vref1")
    d.via2(SPINE_VREF1, gap_vref1)
    d.via2(SPINE_VREF1, track_y("vref1"))
    channel["vref1"].append((SPINE_VREF1, None))

    # ------------------------------------------------------------------------
    # Cascodes, power gates and the fine MUX above the deep n-well
    # ------------------------------------------------------------------------
    m3, m4, switch = devices["m3"], devices["m4"], devices["switch_n"]
    m3_y = dnw_top + 0.4 + 3.0 + m3.box[3]
    switch_y = m3_y + m3.box[3] + 3.5
    vfvs_y, vdd_y = switch_y + 3.0, switch_y + 4.5
    d.hline(MET2, SPINE_VSS, array_right, m3_y)
    d.hline(MET2, SPINE_VDD, array_right, vdd_y, 0.4)
    d.hline(MET2, SPINE_VDD, array_right, vfvs_y, 0.4)
    d.label(MET2, array_right - 0.5, vfvs_y, "vfvs")
    vcas_y = None
    for k, (cx, drain1, vsub_low) in enumerate(exits):
        cascode = place(d, m3, cx, m3_y)
        power = place(d, m4, cx - 3.5, switch_y)
        fine = place(d, switch, cx + 3.0 - switch.strips[0][0] - 0.115, switch_y)

        source = cascode.strap(-8.0, strips=(0, 2, 4))
        drain3 = cascode.strap(8.0, strips=(1, 3), x0=power.strip_x(0) - 0.2)
        cascode.strap(0.0, rails=True)
        vcas_y = cascode.gate_bar(+1, 0, 3)
        d.via1(cx, vcas_y + 0.05)
        d.vertical(cx, drain1, source, f"drain1_{k}")
        d.via2(cx, drain1)
        d.via2(cx, source)

        d.stack(power.strip_x(0), power.y)
        d.vertical(power.strip_x(0), drain3, power.y, f"drain3_{k}")
        d.via2(power.strip_x(0), drain3)
        d.stack(power.strip_x(1), power.y)
        d.vertical(power.strip_x(1), power.y, vdd_y, "vdd")
        d.via2(power.strip_x(1), vdd_y)
        strip = m4.strips[1]
        d.rect(MET1, power.x + strip[0], power.y - 0.2, power.rail_x(1) + 0.115, power.y + 0.2)
        d.label(MET1, *power.pad_centre(+1), f"selfb{k}")

        d.stack(fine.strip_x(0), fine.y)
        d.vertical(fine.strip_x(0), vsub_low, fine.y, f"vsub{k}")
        d.via2(fine.strip_x(0), vsub_low)
        d.via2(fine.strip_x(0), vsub_line)
        d.stack(fine.strip_x(1), fine.y)
        d.vertical(fine.strip_x(1), fine.y, vfvs_y, "vfvs")
        d.via2(fine.strip_x(1), vfvs_y)
        d.label(MET1, *fine.pad_centre(+1), f"self{k}")
    d.hline(MET2, SPINE_VDD, array_right, vcas_y + 0.05)
    d.label(MET2, array_right - 0.5, vcas_y + 0.05, "vcas")

    # ------------------------------------------------------------------------
    # Supply spines and the channel under the array
    # ------------------------------------------------------------------------
    d.vertical(SPINE_VSS, m3_y, track_y("vss"), "vss")
    for y in (m3_y, vss_high, vss_low, track_y("vss")):
        d.via2(SPINE_VSS, y)
    d.label(MET3, SPINE_VSS, m3_y, "vss")
    d.vertical(SPINE_VDD, vdd_y, track_y("vdd"), "vdd")
    for y in (vdd_y, track_y("vdd")):
        d.via2(SPINE_VDD, y)
    d.label(MET3, SPINE_VDD, vdd_y, "vdd")
    channel["vss"].append((SPINE_VSS, None))
    channel["vdd"].append((SPINE_VDD, None))

    for net, pins in channel.items():
        y = track_y(net)
        xs = [x for x, _ in pins]
        d.hline(MET2, min(xs) - 0.2, max(xs) + 0.2, y, 0.4)
        for x, pin_y in pins:
            if pin_y is not None:
                d.vertical(x, pin_y, y, net)
                d.via2(x, y)

    # no PMOS in the deep n-well
    for reference in top.references:
        if "pfet" in reference.cell.name:
            (x0, y0), (x1, y1) = reference.bounding_box()
            if x0 < array_right and x1 > 0.0 and y0 < dnw_top and y1 > dnw_bottom:
                raise SystemExit(f"{reference.cell.name} at {reference.origin} lies in the deep n-well")

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    library.write_gds(output)
    return top


# ============================================================================
# Picture
# ============================================================================

PICTURE_SCRIPT = """\
import pya
view = pya.LayoutView()
view.load_layout({gds!r}, 0)
view.load_layer_props({lyp!r})
view.max_hier()
view.zoom_fit()
view.save_image({png!r}, 1200, 1080)
"""


def picture(gds, png):
    """Writes a PNG of the layout through KLayout in batch mode."""
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    scratch = os.path.join(os.path.dirname(os.path.abspath(gds)), "render.py")
    with open(scratch, "w") as handle:
        handle.write(PICTURE_SCRIPT.format(gds=os.path.abspath(gds), lyp=lyp, png=os.path.abspath(png)))
    subprocess.run(["klayout", "-zz", "-r", scratch], check=True, stdin=subprocess.DEVNULL)
    note(png, "Software", "layout/fvs_core.py with KLayout")


def note(png, key, text):
    """Adds a tEXt chunk after the PNG header chunk."""
    with open(png, "rb") as handle:
        data = handle.read()
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    header_end = 8 + 4 + 4 + 13 + 4
    with open(png, "wb") as handle:
        handle.write(data[:header_end] + chunk + data[header_end:])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the FVS core layout.")
    parser.add_argument("--build", default="build/fvs_core", help="folder for the device cells")
    parser.add_argument("-o", "--output", default="build/gds/fvs_core.gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    options = parser.parse_args(argv)

    generate(options.build)
    build(options.build, options.output)
    if options.png:
        picture(options.output, options.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())

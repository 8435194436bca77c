#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fvs_core.py    Drawn FVS core: string, MUXes and subtractors
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import gdstk

from drawing import (DNWELL, MET1, MET2, MET3, NSDM, NWELL, PSDM, Device, Drawing, generate,
                     picture, place)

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
    devices = {name: Device(folder, "fvs_core", name, resistor=(name == "unit"))
               for name in DEVICES}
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
        if net == "vj7":
            d.label(MET2, max(xs), y, "vj7")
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the FVS core layout.")
    parser.add_argument("--build", default="build/fvs_core", help="folder for the device cells")
    parser.add_argument("-o", "--output", default="build/gds/fvs_core.gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    options = parser.parse_args(argv)

    generate(options.build, "fvs_core", DEVICES)
    build(options.build, options.output)
    if options.png:
        picture(options.output, options.png, "layout/fvs_core.py")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# divider.py    Drawn VBAT divider and its range switches
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import gdstk

from drawing import MET1, MET2, MET3, PSDM, Device, Drawing, generate, picture, place

# ============================================================================
# Devices from the kit's Magic generators
# ============================================================================

DEVICES = {
    "segment": ("res_xhigh_po_0p35", "w 0.35 l 407.5 guard 0"),
    "switch":  ("nfet_01v8",         "w 0.42 l 2 nf 1"),
}

# ============================================================================
# Floorplan
# ============================================================================

SEGMENTS = 36
PITCH = 0.83
ROW_X = 0.0
TRACK_GAP, TRACK_PITCH, TAP_GAP = 1.0, 0.8, 1.2
SWITCH_GAP = 4.0

# Unit u takes the mirror pairs at distances k + 0.5 pitches from the row's
# centre, so every centroid is the row's. Units 0 and 1 set the taps, so they
# take pairs whose mean square distance (108.25 and 106.25 pitches squared)
# is near the row's (107.9), which also holds the ratios against a bowed
# gradient.
UNIT_PAIRS = [(2, 14), (5, 13), (0, 17), (1, 16), (3, 15), (4, 12), (6, 11), (7, 10), (8, 9)]

# string nodes, n0 = vss and n36 = vbat, odd ones above the row
TOP_TRACKS = [f"n{k}" for k in range(1, SEGMENTS, 2)]

# The tap tracks lie five track pitches apart, so each switch sits on its own track.
BOTTOM_TRACKS = ["n4", "n2", "n6", "n10", "n12", "n8",
                 *[f"n{k}" for k in range(14, SEGMENTS, 2)], "vbat"]

# drawn device of each segment, 1 at the vss end
SEGMENT_CELLS = {segment: "segment" for segment in range(1, SEGMENTS + 1)}


def positions():
    """Row position (0 to 35, left to right) of segments 1 to 36."""
    order = []
    for pairs in UNIT_PAIRS:
        order += sorted(index for k in pairs for index in (17 - k, 18 + k))
    if sorted(order) != list(range(SEGMENTS)):
        raise SystemExit("unit pairs do not fill the row exactly once")
    return order


def build(folder, output):
    devices = {name: Device(folder, "divider", name, resistor=generator.startswith("res"))
               for name, (generator, _) in DEVICES.items()}
    library = gdstk.Library("divider", unit=1e-6, precision=5e-9)
    top = library.new_cell("divider")
    for device in devices.values():
        library.add(device.cell)
    d = Drawing(top)

    # ------------------------------------------------------------------------
    # Row of segments with a dummy at each end
    # ------------------------------------------------------------------------
    segment = devices["segment"]
    column_x = [ROW_X + (index + 1) * PITCH for index in range(SEGMENTS)]
    dummy_x = (ROW_X, ROW_X + (SEGMENTS + 1) * PITCH)
    for x in dummy_x:
        top.add(gdstk.Reference(segment.cell, (x, 0)))
    segment_x, segment_ends = {}, {}
    for number, index in enumerate(positions(), start=1):
        device = devices[SEGMENT_CELLS[number]]
        x = column_x[index]
        top.add(gdstk.Reference(device.cell, (x, 0)))
        segment_x[number] = x
        segment_ends[number] = (device.ends[0][1], device.ends[1][3])

    # one implant over the row, because the segments' own leave gaps under 0.38 um
    implant = next(polygon for polygon in segment.cell.polygons
                   if (polygon.layer, polygon.datatype) == PSDM).bounding_box()
    d.rect(PSDM, dummy_x[0] + implant[0][0], implant[0][1], dummy_x[1] + implant[1][0], implant[1][1])

    # ------------------------------------------------------------------------
    # Channels and substrate taps
    # ------------------------------------------------------------------------
    row_top, row_bottom = segment.ends[1][3], segment.ends[0][1]
    track_y = {}
    for index, net in enumerate(TOP_TRACKS):
        track_y[net] = row_top + TRACK_GAP + index * TRACK_PITCH
    for index, net in enumerate(BOTTOM_TRACKS):
        track_y[net] = row_bottom - TRACK_GAP - index * TRACK_PITCH
    tap_top = track_y[TOP_TRACKS[-1]] + TAP_GAP
    tap_bottom = track_y[BOTTOM_TRACKS[-1]] - TAP_GAP

    switch_x = dummy_x[1] + SWITCH_GAP
    left, right = dummy_x[0] - 2.0, switch_x + 3.0
    d.tap_strip(left, right, tap_top, PSDM)
    d.tap_strip(left, right, tap_bottom, PSDM)

    # dummies tied to both tap strips
    for x in dummy_x:
        d.rect(MET1, x - 0.125, tap_bottom, x + 0.125, tap_top)

    # ------------------------------------------------------------------------
    # Series joins
    # ------------------------------------------------------------------------
    # Segment m runs from node m-1 to node m. Odd nodes are joined above the
    # row and even ones below, on metal-2 tracks fed by metal-1 risers.
    pins = {net: [] for net in track_y}
    for number in range(1, SEGMENTS + 1):
        x = segment_x[number]
        low, high = segment_ends[number]
        for node in (number - 1, number):
            above = node % 2 == 1
            net = "vbat" if node == SEGMENTS else f"n{node}"
            if node == 0:
                d.rect(MET1, x - 0.125, tap_bottom, x + 0.125, low)
                continue
            y = track_y[net]
            if above:
                d.rect(MET1, x - 0.125, high, x + 0.125, y + 0.16)
            else:
                d.rect(MET1, x - 0.125, y - 0.16, x + 0.125, low)
            d.via1(x, y)
            pins[net].append(x)

    # vbat leaves at the row's left end
    pins["vbat"].append(left)
    d.label(MET2, left + 0.2, track_y["vbat"], "vbat")

    # ------------------------------------------------------------------------
    # Range switches on the tap tracks
    # ------------------------------------------------------------------------
    switch = devices["switch"]
    high_range = place(d, switch, switch_x, track_y["n4"])
    low_range = place(d, switch, switch_x, track_y["n8"])
    for placed, net, gate in ((high_range, "n4", "rng"), (low_range, "n8", "rngb")):
        d.via1(placed.strip_x(0), placed.y)
        pins[net].append(placed.strip_x(0))
        d.stack(placed.strip_x(1), placed.y)
        d.label(MET1, *placed.pad_centre(+1), gate)
    d.vertical(high_range.strip_x(1), high_range.y, low_range.y, "vtap")
    d.label(MET3, high_range.strip_x(1), (high_range.y + low_range.y) / 2, "vtap")

    # switch rings to the lower tap strip
    for side in (0, 1):
        x = high_range.rail_x(side)
        d.rect(MET1, x - 0.115, tap_bottom, x + 0.115, high_range.y)

    for net, xs in pins.items():
        d.hline(MET2, min(xs) - 0.2, max(xs) + 0.2, track_y[net])
    d.label(MET1, left + 0.5, tap_bottom, "vss")

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    library.write_gds(output)
    return top


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the VBAT divider layout.")
    parser.add_argument("--build", default="build/divider", help="folder for the device cells")
    parser.add_argument("-o", "--output", default="build/gds/divider.gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    options = parser.parse_args(argv)

    generate(options.build, "divider", DEVICES)
    build(options.build, options.output)
    if options.png:
        picture(options.output, options.png, "layout/divider.py")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# comparator.py    Drawn comparator with hysteresis
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import gdstk

from drawing import MET1, MET2, MET3, NWELL, Device, Drawing, generate, picture, place

# ============================================================================
# Devices from the kit's Magic generators
# ============================================================================
# Dummy fingers are the outer poly stripes of the pair, load and tail arrays.
# The small devices use their guard ring as their only tap. The load has gate
# contacts on one edge only, because its long poly over the field loads dio.

DEVICES = {
    "pair":     ("pfet_01v8", "w 25 l 2 nf 10"),
    "load":     ("nfet_01v8", "w 2.5 l 20 nf 6 botc 0"),
    "tail":     ("pfet_01v8", "w 2 l 4 nf 6"),
    "mirror":   ("pfet_01v8", "w 1 l 20 nf 2"),
    "stage":    ("nfet_01v8", "w 1 l 2 nf 1"),
    "sink":     ("nfet_01v8", "w 1 l 20 nf 1"),
    "switch_n": ("nfet_01v8", "w 0.42 l 1 nf 1"),
    "switch_p": ("pfet_01v8", "w 0.42 l 1 nf 1"),
}

# ============================================================================
# Floorplan
# ============================================================================

PAIR_Y = 24.5
LOAD_A_Y, LOAD_B_Y = 0.0, -5.5
SMALL_N_Y = -11.0
MIRROR_X = 41.4
MIRROR_ROWS = (PAIR_Y - 8.5, PAIR_Y - 4.5, PAIR_Y - 0.5)
WELL_GAP = 2.5

CHANNEL_Y, TRACK_PITCH = 4.0, 1.0
TRACKS = ["vdd", "vss", "hg", "outb", "out", "hys"]

# pair straps, risers and the small devices
TAIL_STRAP, OUT1_STRAP, DIO_STRAP = 8.0, 0.0, -6.0
DIO_X = 5.0
VSS_X = 50.0
RISER_GAP = 0.7
INVERTER_X, SINK_X = -17.0, 30.0


def track_y(net):
    return CHANNEL_Y + TRACKS.index(net) * TRACK_PITCH


class Channel:
    """Metal-2 tracks under the pair, reached by metal-3 risers."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.pins = {net: [] for net in TRACKS}

    def riser(self, net, x, y, stack=False):
        """Joins a pin at (x, y), on metal 2 or, with STACK, on metal 1, to its track."""
        d = self.drawing
        if stack:
            d.stack(x, y)
        else:
            d.via2(x, y)
        d.vertical(x, y, track_y(net), net)
        d.via2(x, track_y(net))
        self.pins[net].append(x)

    def draw(self):
        for net, xs in self.pins.items():
            if xs:
                self.drawing.hline(MET2, min(xs) - 0.2, max(xs) + 0.2, track_y(net))


def side_pin(placed, index, direction):
    """Runs strip INDEX out of the device on metal 2; returns the riser's x."""
    d = placed.drawing
    x = placed.strip_x(index)
    rail = placed.rail_x(0 if direction < 0 else 1)
    end = rail + direction * RISER_GAP
    d.via1(x, placed.y)
    d.rect(MET2, x, placed.y - 0.2, end, placed.y + 0.2)
    return end


def source_to_rail(placed, index, side):
    """Ties strip INDEX to the guard-ring rail on SIDE with metal 1."""
    strip = placed.device.strips[index]
    rail = placed.rail_x(side)
    x0 = placed.x + (strip[0] if side else strip[2])
    placed.drawing.rect(MET1, x0, placed.y - 0.2, rail, placed.y + 0.2)


def tie_to_pad(placed, edge, strip_index, pad_index):
    """Joins a strip to a gate pad on metal 1, as a diode connection."""
    d, strip = placed.drawing, placed.device.strips[strip_index]
    pad = placed.pads(edge)[pad_index]
    x, y = placed.x, placed.y
    if edge > 0:
        d.rect(MET1, x + strip[0], y + strip[3], x + strip[2], y + pad[3])
    else:
        d.rect(MET1, x + strip[0], y + pad[1], x + strip[2], y + strip[1])
    d.rect(MET1, x + min(strip[0], pad[0]), y + pad[1], x + max(strip[2], pad[2]), y + pad[3])


def gate_up(placed, rise=1.8):
    """Takes the top gate pad up out of the guard ring on metal 1 to a stack."""
    x, y = placed.pad_centre(+1)
    top = placed.y + rise
    placed.drawing.rect(MET1, x - 0.16, y, x + 0.16, top + 0.16)
    placed.drawing.stack(x, top)
    return x, top


def chain(drawing, row, y):
    """Joins the guard-ring rails of neighbouring small devices on metal 1."""
    for left, right in zip(row, row[1:]):
        drawing.rect(MET1, left.rail_x(1), y - 0.2, right.rail_x(0), y + 0.2)


def build(folder, output):
    devices = {name: Device(folder, "comparator", name) for name in DEVICES}
    library = gdstk.Library("comparator", unit=1e-6, precision=5e-9)
    top = library.new_cell("comparator")
    for device in devices.values():
        library.add(device.cell)
    d = Drawing(top)
    channel = Channel(d)

    # ------------------------------------------------------------------------
    # Input pair, ABBA with a dummy at each end, in its own well on tail
    # ------------------------------------------------------------------------
    # strips 0 1 3 5 7 9 10 tail, 2 8 out1 (inp fingers 1 2 7 8),
    # 4 6 dio (inn fingers 3 4 5 6)
    pair = place(d, devices["pair"], 0.0, PAIR_Y)
    tail_device, switch_p = devices["tail"], devices["switch_p"]
    tail_x = -(pair.device.box[2] + WELL_GAP + tail_device.box[2])
    tail = place(d, tail_device, tail_x, PAIR_Y + TAIL_STRAP)
    pair.strap(TAIL_STRAP, strips=(0, 1, 3, 5, 7, 9, 10), rails=True, x0=tail.strip_x(2) - 0.16)
    for index in (2, 4):
        d.via1(tail.strip_x(index), tail.y)
    pair.dummy_ties(+1)

    inp_pads = [pair.pad_centre(+1, index) for index in (1, 2, 7, 8)]
    inn_pads = [pair.pad_centre(-1, index) for index in (3, 4, 5, 6)]
    for pads, name in ((inp_pads, "inp"), (inn_pads, "inn")):
        for x, y in pads:
            d.via1(x, y)
        y = pads[0][1]
        d.hline(MET2, pads[0][0] - 0.16, pads[-1][0] + 0.16, y, 0.32)
        d.label(MET2, (pads[0][0] + pads[-1][0]) / 2, y, name)

    # ------------------------------------------------------------------------
    # Steering switches on the pair's drain straps
    # ------------------------------------------------------------------------
    # Each femtofarad of wiring on out1 added about a microsecond to the
    # response at tt (design runs, extracted comparator), so out1 has no
    # track and runs straight to its switch and the load.
    beside = pair.device.box[2] + WELL_GAP + switch_p.box[2]
    out1_switch = place(d, switch_p, -beside, PAIR_Y + OUT1_STRAP)
    dio_switch = place(d, switch_p, beside, PAIR_Y + DIO_STRAP)

    # out1 switch strips: hys, out1; dio switch: dio, hys
    out1_y = PAIR_Y + OUT1_STRAP
    for x in (out1_switch.strip_x(1), pair.strip_x(2), pair.strip_x(8)):
        d.via1(x, out1_y)
    d.hline(MET2, out1_switch.strip_x(1), pair.strip_x(8), out1_y, 0.2)
    dio_y = pair.strap(DIO_STRAP, strips=(4, 6), x0=pair.strip_x(4) - 0.2,
                       x1=dio_switch.strip_x(0) + 0.2)
    d.via1(dio_switch.strip_x(0), dio_y)
    channel.riser("hys", side_pin(out1_switch, 0, -1), out1_switch.y)
    channel.riser("hys", side_pin(dio_switch, 1, +1), dio_switch.y)
    channel.riser("out", *out1_switch.pad_centre(+1), stack=True)
    channel.riser("outb", *dio_switch.pad_centre(+1), stack=True)

    # ------------------------------------------------------------------------
    # Load pair, each row ABBA with dummies
    # ------------------------------------------------------------------------
    # strips 0 1 5 6 dio, 2 4 vss, 3 out1 (fingers 1 4 diode, 2 3 out1);
    # the dummies at the ends are shorted on dio. The rows sit under the
    # pair's strip 2, so the out1 riser runs over its own strip and crosses
    # no dio or inn wire.
    load = devices["load"]
    out1_x = pair.strip_x(2)
    rows = []
    for row_y in (LOAD_A_Y, LOAD_B_Y):
        row = place(d, load, out1_x, row_y)
        vss_y = row.strap(-0.8, strips=(2, 4), rails=True)
        row.dummy_ties(+1)
        bar = row.gate_bar(+1, 0, 5)
        for index in (1, 5):
            tie_to_pad(row, +1, index, index)
        d.stack(DIO_X, bar)
        d.stack(out1_x, row.y)
        d.via2(VSS_X, vss_y)
        rows.append((row, vss_y, bar))

    d.via2(DIO_X, dio_y)
    d.vertical(DIO_X, dio_y, rows[-1][2], "dio")

    # ------------------------------------------------------------------------
    # Tail units and the second-stage pull-up, one array on vbp
    # ------------------------------------------------------------------------
    # strips 0 1 3 5 vdd, 2 4 tail, 6 out; finger 5, the pull-up, has no
    # dummy, so that no shorted device sits on out
    tail_vdd = tail.strap(-0.6, strips=(0, 1, 3, 5), rails=True)
    tail_out = tail.strap(0.6, strips=(6,), x0=tail.strip_x(6) - 0.16, x1=tail.strip_x(6) + 1.2)
    tie_to_pad(tail, +1, 0, 0)
    vbp_y = tail.gate_bar(+1, 1, 5)
    d.label(MET1, tail.x, vbp_y, "vbp")
    channel.riser("out", tail.strip_x(6) + 1.0, tail_out)
    vdd_x = tail.strip_x(0) + 1.0
    channel.riser("vdd", vdd_x, tail_vdd)

    # out1 switch ring on vdd
    d.rect(MET1, vdd_x, out1_switch.y - 0.2, out1_switch.rail_x(0), out1_switch.y + 0.2)
    d.stack(vdd_x, out1_switch.y)

    # ------------------------------------------------------------------------
    # Hysteresis mirror, 5:1, three rows in one well on vdd
    # ------------------------------------------------------------------------
    # lower row: strip 0 hys, 1 vdd, 2 hg; upper rows: 0 2 vdd, 1 hg
    mirror = devices["mirror"]
    mirror_rows = [place(d, mirror, MIRROR_X, y) for y in MIRROR_ROWS]
    vdd_x, hg_x = MIRROR_X - 10.0, MIRROR_X + 10.0
    for index, row in enumerate(mirror_rows):
        bar = row.gate_bar(+1, 0, 1)
        d.stack(hg_x, bar)
        if index == 0:
            tie_to_pad(row, +1, 2, 1)
            vdd_y = row.strap(0.0, strips=(1,), x0=row.strip_x(0) + 0.6)
            d.via1(row.rail_x(1), vdd_y)
            channel.riser("hys", row.strip_x(0), row.y, stack=True)
        else:
            tie_to_pad(row, +1, 1, 0)
            vdd_y = row.strap(0.0, strips=(0, 2), rails=True)
        d.via2(vdd_x, vdd_y)
    low, high = mirror_rows[0], mirror_rows[-1]
    d.rect(NWELL, MIRROR_X + mirror.box[0], low.y + mirror.box[1],
           MIRROR_X + mirror.box[2], high.y + mirror.box[3])
    d.vertical(vdd_x, high.y, track_y("vdd"), "vdd")
    d.via2(vdd_x, track_y("vdd"))
    channel.pins["vdd"].append(vdd_x)
    d.vertical(hg_x, high.y + 0.82, track_y("hg"), "hg")
    d.via2(hg_x, track_y("hg"))
    channel.pins["hg"].append(hg_x)

    # dio switch ring on vdd, from the middle row
    link_y = dio_switch.y + 0.5
    d.rect(MET1, dio_switch.rail_x(1), link_y - 0.2, MIRROR_X + mirror.rails[0][2], link_y + 0.2)

    # ------------------------------------------------------------------------
    # Second stage, inverter and hysteresis sink
    # ------------------------------------------------------------------------
    stage, switch_n = devices["stage"], devices["switch_n"]
    second = place(d, stage, out1_x, SMALL_N_Y)
    pull_down = place(d, switch_n, INVERTER_X + 3.0, SMALL_N_Y)
    pull_up = place(d, switch_p, INVERTER_X - 3.0, SMALL_N_Y)
    sink = place(d, devices["sink"], SINK_X, SMALL_N_Y)

    # out1 riser from the pair through both load rows to the second stage
    gate_x, gate_y = second.pad_centre(+1)
    d.stack(gate_x, gate_y)
    d.via2(out1_x, out1_y)
    d.vertical(out1_x, out1_y, gate_y, "out1")

    # strips: second stage out, vss; pull-down outb, vss; pull-up vdd, outb;
    # sink hg, vss
    out_x = side_pin(second, 0, -1)
    channel.riser("out", out_x, second.y)
    for placed, index, side in ((second, 1, 1), (pull_down, 1, 1), (pull_up, 0, 0), (sink, 1, 1)):
        source_to_rail(placed, index, side)
    outb_x = pull_up.rail_x(0) - RISER_GAP
    d.via1(pull_down.strip_x(0), pull_down.y)
    d.via1(pull_up.strip_x(1), pull_up.y)
    d.rect(MET2, outb_x, pull_down.y - 0.2, pull_down.strip_x(0), pull_down.y + 0.2)
    channel.riser("outb", outb_x, pull_down.y)

    # inverter gates joined to out on metal 3 above the pair of devices
    left, rise = gate_up(pull_up)
    gate_up(pull_down)
    d.hline(MET3, left - 0.2, out_x + 0.2, rise)

    channel.riser("hg", side_pin(sink, 0, -1), sink.y)
    d.label(MET1, *sink.pad_centre(+1), "vbn")

    # pull-up ring on vdd, NMOS rings on vss
    vdd_x = pull_up.rail_x(0) - 3.0
    d.rect(MET1, vdd_x, pull_up.y - 0.2, pull_up.rail_x(0), pull_up.y + 0.2)
    channel.riser("vdd", vdd_x, pull_up.y, stack=True)
    chain(d, [pull_down, second, sink], SMALL_N_Y)
    d.rect(MET1, sink.rail_x(1), SMALL_N_Y - 0.2, VSS_X, SMALL_N_Y + 0.2)
    channel.riser("vss", VSS_X, SMALL_N_Y, stack=True)
    d.vertical(VSS_X, SMALL_N_Y, rows[0][1], "vss")

    # ------------------------------------------------------------------------
    # Tracks and supply ports
    # ------------------------------------------------------------------------
    channel.draw()
    for net in ("out", "vdd", "vss"):
        xs = channel.pins[net]
        d.label(MET2, (min(xs) + max(xs)) / 2, track_y(net), net)

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    library.write_gds(output)
    return top


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the comparator layout.")
    parser.add_argument("--build", default="build/comparator", help="folder for the device cells")
    parser.add_argument("-o", "--output", default="build/gds/comparator.gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    options = parser.parse_args(argv)

    generate(options.build, "comparator", DEVICES)
    build(options.build, options.output)
    if options.png:
        picture(options.output, options.png, "layout/comparator.py")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# drawing.py    Kit layers, device cells and drawing helpers
# ----------------------------------------------------------------------------

import os
import struct
import subprocess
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


def generate(folder, block, devices):
    """Draws each device of DEVICES as cell BLOCK_NAME with the kit's Magic
    generators, into FOLDER as GDS."""
    os.makedirs(folder, exist_ok=True)
    lines = [MAGIC_SCRIPT]
    for name, (generator, parameters) in devices.items():
        rails = "" if generator.startswith("res") else " viagl 100 viagr 100"
        lines.append(f"device {block}_{name} {generator} {{{parameters}{rails}}}")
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

    def __init__(self, folder, block, name, resistor=False):
        library = gdstk.read_gds(os.path.join(folder, f"{block}_{name}.gds"))
        self.cell = next(cell for cell in library.cells if cell.name == f"{block}_{name}")
        self.cell.filter([PRBOUNDARY])
        boxes = sorted((tuple(map(float, polygon.bounding_box()[0] + polygon.bounding_box()[1]))
                        for polygon in self.cell.polygons if (polygon.layer, polygon.datatype) == MET1))
        self.box = tuple(map(float, self.cell.bounding_box()[0] + self.cell.bounding_box()[1]))
        if resistor:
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


def picture(gds, png, generator):
    """Writes a PNG of the layout through KLayout in batch mode, noting GENERATOR in it."""
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    scratch = os.path.join(os.path.dirname(os.path.abspath(gds)), "render.py")
    with open(scratch, "w") as handle:
        handle.write(PICTURE_SCRIPT.format(gds=os.path.abspath(gds), lyp=lyp, png=os.path.abspath(png)))
    subprocess.run(["klayout", "-zz", "-r", scratch], check=True, stdin=subprocess.DEVNULL)
    note(png, "Software", f"{generator} with KLayout")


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
